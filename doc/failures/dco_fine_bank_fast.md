# Fine bank over its limits at the fast corner

## Seen
The tuning bench at fast and -40 C, run outside signoff at a 2.5 ps step, gave a largest fine step of 106.9 kHz (limit 100 kHz) and a rating margin of -6 mV on the gate-body pair of a fine MOS capacitor (schematic). At tt and slow both rows hold.

## Cause
The coupling cmim went from 1.14 x 1.8 um to 2.6 x 4.0 um to cut the fine tail. It passes more of the MOS capacitor's change to the tank, and the minimum MOS width (0.15 um) did not take all of it back, so the LSB grew at the top band. fvb went from 0.65 to 0.71 vdd for a flatter inverted state, and at 1.26 V with the fast corner's swing the inner node now peaks at 1.33 V.

## Status
Not fixed. Both limits point to a smaller coupling ratio or a lower fvb, which both raise the fine tail at slow, where it is already at 1.0 to 1.05 %.
