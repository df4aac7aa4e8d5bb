# Monitor bench: skew from a capacitor on one leg of Q

## Seen
A cap_cmim on qp alone could not move Q by 8 degrees. In the monitor bench's XOR run at tt, with no capacitor on I, the skew of Q (mean of rising and falling edges) was:

| Side on qp (um) | Capacitance (fF, nominal) | Skew (deg) | Rising (deg) | Falling (deg) |
|---|---|---|---|---|
| 0 | 0 | +0.03 | +0.02 | +0.05 |
| 8 | 96 | +3.93 | +3.34 | +4.51 |
| 16 | 384 | +7.05 | +6.02 | +8.07 |
| 24 | 864 | +4.91 | +4.51 | +5.31 |

The first build of the bench also carried a fixed 181 fF on ip and swept qp from 0 to 370 fF, which reached only -5.84 to +1.06 degrees. One loaded leg slows its own edge, but the crossing of qp with qn is then set mostly by the unloaded leg, and a large capacitor upsets the slave latch, so the skew falls again.

## Fix
Each point of the sweep now loads both legs of Q, or both legs of I, with equal capacitors. With 12 um sides (216 fF) this gave +21.08 and -21.12 degrees at tt, and the bench's sides of 3.8, 5.6 and 7.6 um cover about 9 degrees either way. Equal capacitors on the two legs also leave the duty cycle alone (rising and falling errors within 0.05 degree of each other).

The same sides moved Q by much more at slow (15.8 degrees at 7.6 um) and much less at fast (4.27 degrees at 7.6 um, 2.33 at 5.6 um, in a fast run stopped after three points), because the tank's swing is 0.25 V at slow and 0.95 V at fast. The fast corner therefore takes sides of 5.5, 8.2 and 11.0 um.

## Runs
XOR runs of the bench's deck at tt, on the netlists of a `signoff sim signoff/aegquadclock.toml monitor --corner tt` run, 2026-12-21.
