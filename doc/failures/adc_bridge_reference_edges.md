# Reference edges late through adc_bridge

## Seen
In the first d_cosim trial the digital reference (ref_d) switched up to 10 ps after the analog crossing, with a 10 ps maximum step (28.036 ns against 28.026 ns). A 1 ps maximum step bounds the error at 1 ps but cost 23 s of CPU for 200 ns, so 6 us of loop would have taken about 12 minutes.

## Cause
adc_bridge compares its input with the threshold at accepted time points only. It queues its output at the first time point past the threshold and does not interpolate, so the error is as large as the local time step.

## Fix
The reference in benches/decks/loop_behavioural.sp is a PWL whose every edge has a breakpoint exactly on the vdd/2 crossing and another 0.1 ps after it. The node is left unloaded, so the crossing stays on the breakpoint. ref_d now lands within 0.01 ps of the crossing plus the bridge's 1 ps delay, with a 50 ps maximum step.
