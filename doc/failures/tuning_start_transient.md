# Tank frequency moves for 2 ns after the start of every tuning run

## Seen
Every tuning run starts from its operating point with a 21 ps charge kick across the tank. Run for 5 ns at tt and 125 C, the frequency fitted over 1.2 ns from 0.4 ns read +284 ppm at coarse 7 and -103 ppm at coarse 8 against the same run's last 1.2 ns, and +166 and -22 ppm from 0.8 ns (fine 0). The previous bench's band edges, fitted from 0.8 ns, carried errors of this size, of alternating sign from band to band.

## Cause
The kick was sized from a swing blended linearly along the coarse code between bands 0 and 31. The settled swing does not follow the code: it steps with the tail's unit count (30, 38 with c3, 45 with c4) and falls with the frequency, from 0.298 V at coarse 7 to 0.364 V at coarse 8. A swing 1 % off its settled value moves the tank by about 45 ppm 0.4 ns after the kick, and the error decays with the swing's own time constant of about 1 ns.

The slow bias nodes are not the cause. Holding vbn, fvb, fxh, fyh, fxl, fyl, vbb and iqdiv's clock bias by .ic at their settled averages changed no window by more than 1 ppm at tt and 125 C, slow and -40 C or fast and -40 C, because each settles within a few millivolts of its operating point. A mean of fxh and fyh over a part of the last nanosecond read them 11 mV apart in opposite directions, because they carry nearly the tank's own swing. Over whole cycles they agree with fvb.

## Fix
The kick now takes the swing as the tail's unit count times a conductance that goes as a power of the frequency, fitted to bands 0 and 31 at each fine end, and takes 1/f^2 as linear along the coarse code. Its charge is 0.94 of the swing times the tank capacitance, the best share at band 0 and fine 0 at tt and 125 C (0.97 at slow and -40 C, 0.99 at fast and -40 C). The predicted swing is then within +0.2 to +2.7 % of the settled one, and the error from 0.8 ns is at most 42 ppm (0.008 coarse step), from 0.4 ns at most 68 ppm (tt and 125 C, coarse 7, 8, 15 and 16 at both fine ends). At band 0 the error from 0.8 ns was -20 ppm at slow and -40 C and -49 ppm at fast and -40 C. The frequency windows keep their 0.8 ns before the window, and the slow nodes are set by .ic from the corner runs' averages over whole cycles.

An .ic on vbn as well stopped the operating point of coarse 23 at fine 0 (tt, 125 C): dynamic gmin, true gmin and source stepping all failed, while the same run converged without it. vbn is held by the fixture's diode and settles within picoseconds, so it is left free.
