# Loop: tracking bandwidth below its limit at slow

## Seen
After calibration the model's tracking bandwidth is 2.04 MHz at fast, 1.66 MHz at tt and 1.22 MHz at slow, against 1.4 to 2.6 MHz. The gear ratio falls to 3.39 at slow against 3.6 to 4.4 (blocks bench at each corner, schematic and model).

## Cause
Calibration removes the spread of the fine-bank gain, but the bang-bang gain also falls as the detector's input jitter rises. That jitter is estimated at 0.34 ps at fast, 0.41 ps at tt and 0.56 ps at slow. Most of the spread is bbpd's own estimate, 0.16, 0.27 and 0.46 ps an edge, against the 0.1 ps in the architecture's budget.

## Fix
The targets Kp x Kf and Ki x Kf were both raised by 20 % (kp_kf 42778, ki_kf 46048), which centres the bandwidth on the estimated jitter at tt. The margin at slow stays thin, and the lasting fix is a quieter bbpd (the fault with a narrow latch pair shows that the cross-coupled NMOS pair sets much of its noise).

| Attempt on the slow fit (model only) | Bandwidth | Peaking | Gear ratio |
|---|---|---|---|
| Targets as calibrated now | 1.22 MHz | 0.91 dB | 3.39 |
| Kp x Kf and Ki x Kf both 20 % higher | 1.48 MHz | 0.77 dB | 3.63 |
| Kp x Kf 20 % and Ki x Kf 44 % higher | 1.51 MHz | 0.97 dB | 3.57 |
| Both 20 % higher, with the oscillator's present banks (blocks bench in the signoff run of .ci/run, 2026-12-20) | 1.37 MHz | 0.83 dB | 3.51 |

With both targets 20 % higher, the blocks bench at slow (`signoff sim signoff/aegquadclock.toml blocks --corner slow`, 2026-12-20, schematic and model) gave 1.47 MHz, 0.77 dB and a gear ratio of 3.64.

With the oscillator's present banks the estimated oscillator noise at slow rose (its share of the jitter of I from 0.32 to 1.04 ps) and the detector's input jitter from 0.56 to 0.59 ps, so the bandwidth at slow fell below its limit again. The row stays open after these three attempts on the gain targets. The next step is a quieter bbpd and a look at the new banks' noise at slow, not a further rise of the targets, which would push the fast corner toward 2.6 MHz.
