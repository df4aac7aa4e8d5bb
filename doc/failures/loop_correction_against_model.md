# Transistor correction against the model

## Seen
In the transistor run of the loop bench the loop's own correction of fb, taken against the held twin over 12 cycles after the 20 ps step, was 3.3 ps at tt and 4.2 ps at slow. The model, with the same preset, gains and measured fine gain, predicts 0.33 and 0.31 ps, so the bench prints a model agreement of 96 to 97 %. An earlier version of the bench, which placed the step from the ref_clk crossing, gave 0.21 and 0.04 ps.

## Cause
The held twin runs with the reference at its first placement, about 2.8 ns away from fb, while the closed-loop run moves the reference to within 20 ps of the detector's aperture. The detector's kickback on fb and fbb then falls on the fb edge in one run and not in the other, so the difference of the two fb trains holds more than the loop's correction. The oscillator's fine bank also shares one inner bias node per side that settles in about 150 ns, which the model does not have.

## Fix
The held twin is gone. Two closed transistor runs start from the same point in lock, are identical up to one reference edge, and there take reference steps of +20 and -20 ps. Half the difference of their tank zero crossings is the loop's response, with no kickback offset and no drift of a held code in it, and the model is compared on the same difference of two runs. After 12 cycles the response is 0.301 ps against 0.278 ps in the model at tt (model_error_pct 12.3 %) 0.340 ps against 0.308 ps at slow (10.6 %) and 0.299 ps against 0.299 ps at fast (11.5 %), from the loop bench on the schematics.
