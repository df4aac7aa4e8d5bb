# Closing the loop, block by block

The loop was first closed on behavioural blocks and the transistor blocks were then brought in. This page keeps the record of each step at the typical corner (tt, 25 C, 1.2 and 2.5 V) from a 20 ps phase step in tracking gear, with Kp 23042 and Ki 194 (Kp x Kf = 4.15e-6).

## Steps

| Step | Transistors | Locked | Settling | CPU | Run |
|---|---|---|---|---|---|
| 0 | none: d_osc oscillator, d_dff dividers and detector | yes | 583 cycles to within 1 ps | 10 s for 6 us | `benches/decks/loop_behavioural.sp` |
| 1 | refbuf and bbpd, with the oscillator and divide-by-32 behavioural and fitted to the corner's sweep | yes | limit cycle of 2.3 ps, longest run 9 | 221 s, 188,881 time points for 6.5 us | the settling run of `benches/loop.py` |
| 2 | every block, from the same step, 12 reference cycles | count of 32 in every fb period, correction of the right sign | 0.21 ps of correction against 0.33 ps in the model | 548 s, 27,852 time points for 138 ns | the transistor run of `benches/loop.py` |

## Cost of the whole transistor loop

One time step of the whole loop costs about 20 ms of CPU at tt, measured on a 6 ns run of the loop deck (1,254 time points in 24.7 s, 3.8 Newton iterations a point) and again on the 138 ns held run (27,852 points in 548 s). KLU gave no gain (24.3 s against 24.7 s). The PSP transistors of the CMOS blocks, the code buffers and the fine bank dominate, and the CML dividers alone cost about 2 ms a point.

Tracking from a 20 ps step needs about 650 reference cycles in the model, so a whole settling run at 50 steps an oscillator cycle is about 1.3 million time points, or some 7 hours a corner. The loop bench therefore uses the specification's two-run form at every corner:

- The settling run has the oscillator and the divide-by-32 behavioural, fitted to the corner. Its fine curve comes from the run's own transistor sweep, scaled to the whole loop's frequency from the held run. refbuf, bbpd and the logic are as built. It runs 800 reference cycles and is judged by the lock rule.
- The transistor run has every block as transistors and starts 20 ps from the detector's aperture with the codes near lock. It runs 12 reference cycles after the last preset edge, next to a held twin in which the codes never change. It must show 32 oscillator cycles in every fb period, and fb must move against the held twin in the direction that reduces the error.

`locked` is 1 only when both runs pass, and every figure of the bench names its run in its name (`settling_*`, `transistor_*`).

## What the steps found

- The detector decides at an aperture 32 to 58 ps after the ref_clk crossing, so the lock point lies there. The phase step and the lock rule are now taken from the aperture, which the bench measures at each corner.
- d_cosim gives code 0 at the operating point, and the banks then settled for tens of nanoseconds. A source in series with each code bridge holds the preset level at the operating point.
- The transistor correction over 12 cycles is smaller than the model's. The cause is not found yet.
