# Loop bench: text for the README, datasheet and pending list

## Datasheet, "Closed loop" (replaces the table and the paragraph below it)

| Figure | tt | Run |
|---|---|---|
| Locked | 1 | settling run and both transistor runs |
| Detector flip point, ideal fb and fbb, 50 ps steps | 41.1 ps | detector bisection |
| Detector flip point behind div8, 5 ps steps | 65.4 ps | detector bisection |
| Settling: longest run in the last 64 cycles | 8 | settling run |
| Settling: worst phase error in the last 64 cycles | 0.75 ps | settling run |
| Settling: mean fb period error | 0.13 ppm | settling run |
| Tank cycles in every fb period | 32 | both transistor runs |
| Response to the 20 ps step after 12 cycles | TT_RESPONSE | transistor runs |
| Model's response | TT_MODEL | model, same start and steps |
| Model agreement over the 12 cycles | TT_AGREEMENT | transistor runs against the model |
| Least rating margin of any device of the IP | -0.152 V (c2c tail npn13G2, Vce) | both transistor runs |

The loop bench (`benches/loop.py`) uses the specification's two-run form, described in `doc/loop_swaps.md`. The settling run has a behavioural oscillator and divide-by-32 fitted to the corner and runs 800 reference cycles from a 20 ps step. It is judged by the lock rule (64 cycles, 2 ppm, runs of at most 16, 3 ps from the flip point). The two transistor runs start from the settling run's final integral and phase, are identical up to reference edge 8, and there take reference steps of +20 and -20 ps. Half the difference of their tank crossings is the loop's response.

## Datasheet, "Power"

The total power is measured over the 4 locked cycles before the step in the transistor runs, with 0.3 pF on every output pin. The logic runs in d_cosim and is not in this figure (its budget is 1 mW).

## Pending list

```
aegquadclock:spec:ip_rating_margin  c2c tail npn13G2 at Vce 1.55 V over its 1.4 V rating at tt
loop_halving  the halving study of the transistor runs' time step is not run yet
```
