# Transistor correction smaller than the model's

## Seen
In the transistor run of the loop bench the loop's own correction of fb, taken against the held twin over 12 cycles after the 20 ps step, was 0.21 ps at tt and 0.04 ps at slow. The model, with the same preset, gains and measured fine gain, predicts 0.33 and 0.31 ps. These runs placed the step from the ref_clk crossing, before the aperture was measured.

## Cause
Not found yet. The oscillator's fine bank shares one inner bias node per side that settles with a time constant of about 150 ns, so part of each capacitance step may appear only after the 12 cycles. The model has no such memory. The settling run, whose oscillator is behavioural, agrees with the model within 25 %.

## Fix
None yet. The loop bench prints the agreement over these cycles as model_error_pct, and the model_agreement row stays pending until the model and the transistors agree.
