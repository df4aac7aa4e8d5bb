# Loop: tracking bandwidth below its limit at slow

## Seen
After calibration the model's tracking bandwidth is 2.04 MHz at fast, 1.66 MHz at tt and 1.22 MHz at slow, against 1.4 to 2.6 MHz. The gear ratio falls to 3.39 at slow against 3.6 to 4.4 (blocks bench at each corner, schematic and model).

## Cause
Calibration removes the spread of the fine-bank gain, but the bang-bang gain also falls as the detector's input jitter rises. That jitter is estimated at 0.34 ps at fast, 0.41 ps at tt and 0.56 ps at slow. Most of the spread is bbpd's own estimate, 0.16, 0.27 and 0.46 ps an edge, against the 0.1 ps in the architecture's budget.

## Fix
Not done yet. Either bbpd's noise must fall (the fault with a narrow latch pair shows that the cross-coupled NMOS pair sets much of it), or the targets Kp x Kf and Ki x Kf must rise so that slow reaches 1.4 MHz while fast stays under 2.6 MHz.

| Attempt on the slow fit (model only) | Bandwidth | Peaking | Gear ratio |
|---|---|---|---|
| Targets as calibrated now | 1.22 MHz | 0.91 dB | 3.39 |
| Kp x Kf and Ki x Kf both 20 % higher | 1.48 MHz | 0.77 dB | 3.63 |
| Kp x Kf 20 % and Ki x Kf 44 % higher | 1.51 MHz | 0.97 dB | 3.57 |

With both targets 20 % higher, fast would scale to about 2.45 MHz, which has not been run.
