# c2c transistor over its Vce rating in the loop

## Seen
The device rating check over the loop's transistor runs at tt (both runs of the first pair, from the last preset edge on) found its least margin at xpll.xc2c.xq3: Vce reaches 1.552 V against the npn13G2 rating of 1.4 V, a margin of -0.152 V. At slow the same device reaches 1.512 V (-0.112 V) and at fast 1.623 V (-0.223 V).

## Cause
xq3 is the tail current source of the converter's input pair. Its collector (the pair's common emitter node) sits about 1.55 V above its emitter, because the pair's inputs come straight from div2's outputs near the 2.5 V supply. The cause was not analysed further here.

## Fix
Not done. A series resistance in the tail's collector, as in the oscillator and outbuf, or a lower common mode at the pair's inputs, would bring it under the rating. The ip_rating_margin row stays unmet until then.
