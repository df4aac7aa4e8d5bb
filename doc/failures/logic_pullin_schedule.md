# Pull-in circles around lock

## Seen
With the pull-in stages at Kp x 16 and Ki x 256, then Kp x 8 and Ki x 64, then Kp x 4 and Ki x 16, the integral swung about 120 LSB either side of the lock code for thousands of cycles, with runs of 100 to 400 equal decisions.

## Cause
fb starts anywhere within half a reference period (4 ns, about 36000 LSB cycles of phase). With the integral at 0.75 LSB a cycle the phase is pulled back like a mass on a spring, and the loop crosses lock with about 120 LSB of frequency error. Each crossing removes only twice the proportional step (11 LSB), so the swing decays over some ten half periods of 600 cycles.

## Attempts
All runs are tests/cases/logic_plant_tb.sv at scale 1.0 (behavioural oscillator from the first-cut formula, sigma 0.35 ps), with fb started at eight phases 4 oscillator cycles apart, 7000 to 12000 cycles each.

| Schedule (Kp, Ki factors per stage) | Rule to step down | Result |
|---|---|---|
| (16, 256), (8, 64), (4, 16) | 64-decision window with no run over 8 and the imbalance within the gear's step, else 16 windows | 2 of 8 phases locked within 12000 cycles |
| (128, 1), (32, 128), (8, 32) | the same | 8 of 8 locked, at 3756 to 4652 cycles from reset |
| (256, 0), (64, 256), (16, 64), (4, 16) | no run over 8 in a window, imbalance only in the last stage | 8 of 8 locked, at 3822 to 4334 cycles |
| (256, 1024), (128, 256), (64, 64), (32, 16), (16, 8), (8, 8) | 64 decisions in a row with no run over 6, else 1024 cycles | 8 of 8 locked, at 3826 to 4325 cycles |

## Fix
A first stage with a large proportional step pulls the phase in before the integral is raised. The last schedule is the one the sampled model chose for a 1 MHz residual at several detector sigmas, and the logic keeps it so that the model and the RTL run the same rule. Its pull-in took 460 to 960 cycles here. Later changes to the start check and to calibration move the cycle at which pull-in starts, and so its fb phase, and the same eight runs then took 475 to 1130 cycles.
