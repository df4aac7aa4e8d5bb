# Transistor runs started 6.7 ps from the settling run's phase

## Seen
With the flip point taken behind div8, the transistor runs at tt started with fb 6.66 ps early of the flip point, against -0.51 ps at the end of the settling run that they should copy.

## Cause
The reference is placed from the fb edges of the anchor run, which runs the whole loop at the sweep's lock code (fine 1040). The transistor runs hold the settling run's code (fine 1027) from time zero. 13 LSB of 55.6 kHz is 1.8e-4 of the frequency, or 6.9 ps by the last preset edge at 38 ns.

## Fix
The anchor's fb edges are scaled by the ratio of its frequency to the preset code's before the reference is placed. The next run at tt started at -0.44 ps.
