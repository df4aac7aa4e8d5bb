# Acquisition gear and pull-in

## Seen
With Kp x 4 and Ki x 16 the acquisition gear's -3 dB bandwidth is 12.0 MHz with 2.2 dB of peaking, six times the tracking gear's 2.0 MHz instead of four (`model.gear_ratio`, sigma 0.35 ps, typical band). A pull-in of Kp x 16 and Ki x 256 alone circles around lock from a random fb phase, with swings of about 2.5 ns, and reaches the lock rule after 60 to 80 us.

## Cause
The loop's latency of two reference cycles raises the bandwidth and the peaking more than a linear scaling predicts. In the pull-in, the integral at Ki x 256 builds a frequency error of some 3e-3 before the phase crosses zero, while Kp x 16 flips the frequency by only 1.3e-4 at each crossing, so every crossing overshoots.

## Fix
The gear register's reset value is Kp x 22/8 and Ki x 40/8 (16'h2816), which the model puts at 3.99 times the tracking bandwidth with 0.66 dB of peaking at sigma 0.35 ps (4.04 at 0.30 ps, 3.79 at 0.40 ps). The pull-in starts at Kp x 256 and Ki x 1024 and steps down through six stages (`model.PullIn`). A stage ends when 64 decisions in a row hold no run longer than 6, or after 1024 cycles.

| Attempt | Pull-in stages (Kp, Ki shifts) | Rule | Gear reached, worst of 20 phases at 1 MHz |
|---|---|---|---|
| 1 | (4, 8), (3, 6), (2, 4) | 64 cycles, runs up to 4 | never left the first stage, 60 to 80 us to the model's lock rule |
| 2 | (7, 8), (6, 6), (5, 4), (4, 2) | 64 cycles, runs up to 4 | never |
| 3 | (7, 8), (6, 6), (5, 4), (4, 2) | 64 cycles, runs up to 6 | 11.5 us, runs up to 40 in the gear afterwards |
| 4 | (8, 10), (7, 8), (6, 6), (5, 4), (4, 3), (3, 3) | 64 cycles, runs up to 6 | 9.3 us over 240 runs, no slip, runs up to 14 afterwards |

The last row covers 20 random fb phases, residuals of +1, -1, +0.5 and 0 MHz and sigma of 0.25, 0.35 and 0.5 ps, all in the model.
