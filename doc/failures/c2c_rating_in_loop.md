# c2c transistor over its Vce rating in the loop

## Seen
The device rating check over the loop's transistor runs at tt (both runs of the first pair, from the last preset edge on) found its least margin at xpll.xc2c.xq3: Vce reaches 1.552 V against the npn13G2 rating of 1.4 V, a margin of -0.152 V. At slow the same device reaches 1.512 V (-0.112 V) and at fast 1.623 V (-0.223 V).

## Cause
xq3 is the tail current source of the converter's input pair. Its collector (the pair's common emitter node) sits about 1.55 V above its emitter, because the pair's inputs come straight from div2's outputs near the 2.5 V supply. The cause was not analysed further here.

## Fix
The converter now has a 4 kOhm rppd in its tail's collector, as the oscillator and outbuf have (doc/failures/div2_c2c_sink_rating.md), which holds xq3 at 1.20 V at fast in the cmos_c2c deck. The runs above were made on the converter before that resistor. The ip_rating_margin row is judged again at every corner in the loop bench.
