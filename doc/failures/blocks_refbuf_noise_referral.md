# Jitter estimate: refbuf noise read at its output

## Seen
The first jitter estimate gave refbuf 0.34 ps rms in the band and about -98 dBc/Hz at 10 kHz, which is twice the whole jitter budget of the architecture (blocks bench, tt, schematic and model).

## Cause
The .noise run holds refbuf at its threshold, where the two inverters have their full small-signal gain. Dividing that output noise by the output's slew treats the edge as if it saw the same gain, but the output edge is slew-limited far below it, so the input's noise was counted many times over.

## Fix
refbuf's noise is now referred to its input (ngspice's input-referred density), divided by the slew of ref_in at the threshold, and taken up to the frequency where the stage's gain falls 3 dB. The estimate is 0.006 ps rms an edge. The dividers keep the output form, because their CML stages are not slew-limited at 1 GHz.
