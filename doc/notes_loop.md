# Loop bench: text for the README, datasheet and pending list

## Datasheet, "Closed loop" (replaces the table and the paragraph below it)

| Figure | tt | slow | fast | Run |
|---|---|---|---|---|
| Locked | 1 | 1 | 1 | settling run and both transistor runs |
| Detector flip point behind div8 (fb - fbb after ref_clk) | 65.4 ps | 90.9 ps | 46.7 ps | detector bisection at 5 ps steps |
| Settling: longest run in the last 64 cycles | 8 | 5 | 6 | settling run |
| Settling: worst phase error in the last 64 cycles | 0.75 ps | 0.77 ps | 1.42 ps | settling run |
| Settling: mean fb period error | 0.13 ppm | -0.01 ppm | 0.01 ppm | settling run |
| Tank cycles in every fb period | 32 | 32 | 32 | both transistor runs |
| Response to the 20 ps step after 12 cycles | 0.301 ps | 0.340 ps | 0.299 ps | transistor runs |
| Model's response | 0.278 ps | 0.308 ps | 0.299 ps | model, same start and steps |
| Model agreement over the 12 cycles | 12.3 % | 10.6 % | 11.5 % | transistor runs against the model |
| Least rating margin of any device of the IP | -0.152 V | -0.112 V | -0.223 V | both transistor runs (c2c tail npn13G2, Vce) |

The loop bench (`benches/loop.py`) uses the specification's two-run form, described in `doc/loop_swaps.md`. The settling run has a behavioural oscillator and divide-by-32 fitted to the corner and runs 800 reference cycles from a 20 ps step. It is judged by the lock rule (64 cycles, 2 ppm, runs of at most 16, 3 ps from the flip point). The two transistor runs start from the settling run's final integral and phase, are identical up to reference edge 8, and there take reference steps of +20 and -20 ps. Half the difference of their tank crossings is the loop's response, and the model is compared on the same difference of two model runs. Figures are from `signoff sim signoff/aegquadclock.toml loop --corner CORNER` on the schematics.

## Datasheet, "Power"

The total power is measured over the 4 locked cycles before the step in the transistor runs, with 0.3 pF on every output pin: 40.02 mW at tt, 33.23 mW at slow and 48.82 mW at fast. The logic runs in d_cosim and is not in these figures (its budget is 1 mW).

## README, results table

| Lock at typical | locked | locked | loop bench, two-run form | met |
| Lock at every corner | locked | locked at tt, slow and fast | loop bench, two-run form | met |
| Model agreement | at most 20 % | 12.3 % (tt), 10.6 % (slow), 11.5 % (fast) | loop bench, transistor runs | met |
| Device ratings in the loop | margin at least 0 V | -0.152 V (tt), c2c tail npn13G2 | loop bench, transistor runs | not met |

## Pending list

```
aegquadclock:spec:ip_rating_margin  c2c tail npn13G2 reaches Vce 1.55 V over its 1.4 V rating
loop_halving  the halving study of the transistor runs' time step is not run yet
```

The row `aegquadclock:spec:model_agreement` can be dropped: the row is met at tt, slow and fast.
