# Tank swing low in the lower bands at slow and 125 C

## Seen
At ss, wcs and 125 C the unit coarse switch's Q falls to about 21, and the tank swung 0.10 to 0.14 V a side (first-loop review). With the real divider load the tuning bench showed 0.188 V peak-to-peak a side in the lowest band (coarse 31, fine 2047) against 0.249 V in the highest band (coarse 0, fine 0), slow, 125 C, schematic.

## Cause
The lower bands carry most of the switched capacitance, and its loss grows with the switches' on-resistance at slow and hot. The tail steps on c3 and c4 (5 and 10 unit tails, 0.5 and 1.0 mA) did not make up for it.

## Fix
The tail steps are now 8 and 15 unit tails (0.8 and 1.5 mA), with their emitter switches widened in proportion, so the lowest band runs at 5.3 mA. The switch widths are unchanged, which keeps the coarse steps and the fine span where they were.

| Attempt | Change | Lowest band, slow 125 C | Highest band, slow 125 C | Lowest band, slow -40 C |
|---|---|---|---|---|
| 1 | tail steps 5 and 10 units | 0.188 V | 0.249 V | 0.431 V |
| 2 | tail steps 8 and 15 units | 0.230 V | 0.250 V | 0.501 V |

The figures are the least peak-to-peak swing of the two tank nodes over the last 1.5 ns of the tuning bench's corner runs (schematic). iqdiv's outputs swing 0.55 V at 125 C and 0.36 V at -40 C in both attempts, so the divider's own cold swing, not the tank, sets the least margin of tank_swing_v.

In the final tuning runs (schematic) tank_swing_v is 0.369 V at slow and -40 C, 0.561 V at slow and 125 C, 0.396 V at tt and -40 C and 0.610 V at tt and 125 C.
