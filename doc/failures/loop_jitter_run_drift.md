# Jitter run out of lock from the oscillator's drift

## Attempt 1: 66 closed cycles from the pair's start, 5 ps steps

The loop bench's jitter run was run at slow beside the pair, from the same start in lock (coarse 8, integral 819.325 from the settling run, start phase -0.10 ps from the flip point behind div8). It ran 4 preset edges and 66 closed cycles with no reference step, on the schematics with the drawn divider's extraction.

Run: `signoff sim signoff/aegquadclock.toml loop --corner slow` with LOOP_STEP=5e-12, on 2026-12-21, in a copy of the tree at the commit that added the jitter run (before LOOP_JITTER existed, so the run was made at slow without it), with the copy's loop time-out raised to 400 minutes.

| Figure | Value |
|---|---|
| dj_locked | 0 |
| Period error over the last 64 cycles | 2.97 ppm (limit 2) |
| Longest run of equal decisions | 64 (limit 16) |
| Worst phase error from the flip point | 1.10 ps (limit 3) |
| Fine codes in the window | 818 and 819 |
| TIE of I over the 1024 crossings, peak to peak | 1.43 ps, not given as dj_pp_ps because the run is out of lock |
| CPU, wall time, time points | 4515 s, 4681 s, 112966 |

The detector read late in every one of the 66 closed cycles. The phase went from -0.1 ps to -0.9 ps by cycle 21 and then rose steadily to +1.1 ps at the end. The pair's minus run also read late, at +19.7 ps after its step, and the plus run turned early only after its own step, so the detector itself works.

The cause is the tank, which falls in frequency at a fixed code. Measured from the tank crossings in each reference cycle at code 819, it went from +7 ppm at the end of the hold to -17 ppm at cycle 66, about -0.37 ppm a cycle and still falling at the same rate. A code of 818 lifts it by 12.5 ppm, so the loop's occasional 818 only slows the fall, and the tracking gear's integral does not catch a ramp of that rate within 66 cycles. The drift is the oscillator's own. The oscillator with its loads alone (the bench's sweep deck at band 8 and fine 819, run to 300 ns at 5 ps, outside the bench, 2026-12-21) falls from 4.000011 GHz at 56 ns to 3.999959 GHz at 280 ns, about -0.46 ppm a reference cycle, at the same steady rate. The self-heating nodes (`.t`) of its npn13G2 devices, which move most in the pair's first cycles, are flat from about 70 ns on in that run, so they do not cause it. In the pair's raw files (every node saved), the fine bank's gate bias (xdco.fxh and fxl) rises by 1.35 mV between the fifth and the eighth reference cycle. That node settling through its bias resistors after the start from the operating point is the likely cause, but no run has confirmed it yet.

The pair is not held back by this drift, because both runs carry it and their difference is the response. The jitter run needs the oscillator at its steady state before its 64 cycles start. The next attempt is to find the drifting node and its settling time from a longer oscillator run, then start the transistor runs with it set from that run (.ic), or run the jitter run long enough for the drift to end before its window, judged by the same lock rule.

## Attempt 2: the same run at 2.5 ps

The halving study's jitter run at 2.5 ps (`loop_swaps.md`, Time-step halving at slow) missed the lock rule in the same way: 8.1 ppm, a run of 64 equal decisions, fine codes 897 and 898, TIE of I 1.52 ps peak to peak out of lock.

## The drifting node

The oscillator with its loads alone (the bench's sweep deck at band 8 and fine 819, slow, 400 ns at 5 ps, every node saved, run outside the bench on 2026-12-21 with the header and netlists of the clean-clone CI of f6847f1) fell from +19 ppm at 20 ns to +0.5 ppm at 372 ns, against its own frequency at the end. Over that run only two groups of nodes moved by more than 0.2 mV between 100 and 400 ns: the fine bank's inner nodes on the positive side (fxh and fxl, from 0.761 to 0.773 V) and on the negative side (fyh and fyl, from 0.847 to 0.836 V), both toward fvb (0.805 V), with a time constant of about 845 ns. That is the bank's own settling through its 20 kOhm bias resistors, the same time constant that the blocks bench fits to the fine tail (fine_tail_tau_ns, 1.19 us at tt).

The start puts them there. Every loop deck starts the tank from `.ic` at vcc + 0.05 V and vcc - 0.05 V, and the operating point leaves the inner nodes at fvb. When the tank is released its two sides return to vcc within a nanosecond, and the large coupling capacitors carry that step onto the inner nodes: in the pair's raw file at slow (the clean-clone CI of f6847f1) fxh fell from 0.806 to 0.753 V and fyh rose from 0.806 to 0.855 V within the first nanosecond. So the tank starts about 50 mV off on both inner nodes of the bank, and it takes microseconds to settle, far longer than any run.

The pair's response is not affected, because both runs carry the same start. The lock codes are: the sweep and anchor runs measure the tank while it drifts, so at slow they read it about 19 ppm above its frequency at 372 ns, which was still falling.

## Attempt 3, not finished

A copy of the jitter run's deck at slow was made from the pair of the clean-clone CI of commit c73c3fa, with one change: the `.ic` line also set the fine bank's inner nodes to where the tank's release should leave them at fvb, fxh and fxl at 0.858 V and fyh and fyl at 0.756 V (fvb 0.805 V, less the kicks of -53.0 and +48.7 mV seen in that CI's pair). It was started outside the bench on 2026-12-21 at the lowest priority beside the CI run, and stopped after 12 minutes of CPU, about a quarter of the run, to give the cores back to the CI run. It gave no figure, so it is not counted as an attempt.

The bench's own fix is to start its decks so that the inner nodes begin at their steady level, either with these nodes in the `.ic` line at every corner or with the tank started from a charge kick at vcc on both sides instead of a 50 mV offset. Both move the sweep's and the anchor's frequencies, so every loop figure would be taken again.

## Attempt 4: the shared start state, in CI

Every loop deck now starts from the shared start state (`python/aegquadclock/start_state.py`): the tank at the coil's peak current, the fine bank's inner nodes about fvb with their share of the tank's offset, and the bias and self-heating nodes at the settled values extrapolated from the run before. The band and both ends of the fine curve settle at their own codes before their measured runs. The jitter run runs in every loop run at slow. Run: the clean-clone CI of commit 2a90915, 2026-12-22 (its three transistor decks at slow ran on the default solver after KLU's operating point failed).

| Figure | Value |
|---|---|
| Drift at a fixed code over the last 64 cycles (dj_drift_ppm) | -0.002 ppm a reference cycle |
| Drift of the anchor run and of the pair | +0.001 and +0.33 ppm a reference cycle |
| dj_locked | 0 |
| Period error over the last 64 cycles | -6.28 ppm (limit 2) |
| Longest run of equal decisions | 50 (limit 16) |
| Worst phase error from the flip point | 3.15 ps (limit 3) |
| Fine codes in the window | 817 and 818 |
| TIE of I, out of lock | 1.105 ps peak to peak |
| The model's wander of I over 5000 cycles, no detector noise | 0.30 ps peak to peak |
| CPU, wall time, time points | 1028 s, 1055 s, 108187 |

The drift that defeated the first three attempts is gone: the tank holds its frequency at a fixed code within 0.002 ppm a cycle. The run still misses the lock rule, now by its phase. It starts 0.11 ps from the flip point measured behind div8 (worst 0.37 ps before the pair's step), but its decisions run for 50 cycles one way, so the closed loop's own flip point lies away from the one that the open-loop search behind div8 finds. With a proportional step of about 0.04 ps a cycle, a start some 2 ps from the loop's real flip point takes about 50 cycles to cross it. The next attempt is to find the closed loop's flip point in the transistor loop itself (for example from the pair's runs before their step) and to place the jitter run's reference from it.

## What attempt 4's run shows

Read per reference cycle from the raw file of the same run at slow and 5 ps (`make loop-halving HALVING_CORNER=slow` on 2026-12-22, commit 655ddff, which repeats the CI's figures exactly), the tank ran at 4.000068 GHz at fine 817 and at 4.000019 GHz at 818 through the window, so both codes lie above 4.0 GHz and lock needs about 818.4. The anchor run, at the same code and start but with no reference, read 4.000028 GHz at 817. The reference's edges pull the tank up by about 10 ppm, more than the proportional path's 5 ppm (Kp x Kf = 4.98e-6), so the loop can't hold its phase, and it slews while the integral climbs by 0.04 ppm a cycle. The flip point was not the cause that attempt 4 gave.

## Attempt 5: a held run for the pull

Before the jitter run, a held run (the jitter run's deck with the logic holding the preset code 817 through every edge, the reference running, three reference cycles) times the tank, and the fine curve is rescaled by its frequency at that code against the anchor's. The jitter run starts from the settling run's integral moved by the same shift. Run: `make loop-halving HALVING_CORNER=slow` at 5 ps on 2026-12-22, commit 11c0872.

| Figure | Value |
|---|---|
| Held run at fine 817 | 4.000056 GHz, +6.92 ppm against the anchor |
| Jitter run's start | fine 818.097 in place of 817.549 |
| dj_locked | 0 |
| Period error over the last 64 cycles | -3.99 ppm (limit 2) |
| Longest run of equal decisions | 36 (limit 16) |
| Worst phase error from the flip point | 1.45 ps (limit 3) |
| Fine codes in the window | 817 to 819 |
| Drift at a fixed code | +0.013 ppm a reference cycle |
| TIE of I, out of lock | 1.242 ps peak to peak |
| CPU of the held run and of the jitter run | 75 s and 1135 s |

Two errors remained. The pull builds up over the reference's first three cycles (the tank at 817 read 4.000041, 4.000061 and 4.000070 GHz in attempt 4's first cycles), so a held run read over those cycles saw 6.9 ppm in place of about 10, and the start lay about 3.6 ppm above lock. The closed loop also turned early at fb 66.1 ps after ref_clk, 1.3 ps early of the 67.39 ps found behind div8, so the run started 1.4 ps late of its own flip point. The loop reached 4.0 GHz within 30 cycles and then held fine 818 and 819 half and half with its phase 0.1 ps from its turn, while 35 decisions in a row moved the integral by too little to cross it.

## Attempt 6: the held run sweeps fb across the detector

The held run now holds a code eight below the preset, so the tank runs about 100 ppm fast and fb walks early of the reference by about 0.8 ps a cycle, from 3.2 ps late of the flip point behind div8 at the first judged edge over nine cycles. The detector's turn from late to early gives the closed loop's own flip point, halfway between the phases of the two edges around it, and the tank's frequency over the last three of the nine cycles, after the pull has built up, gives the pull. The jitter run starts from the integral that the pull gives, with its reference placed so that fb starts at the settling run's end phase from that flip point. It is still judged by the lock rule against the flip point behind div8. Run: `make loop-halving HALVING_CORNER=slow` at 5 ps on 2026-12-22, commit 19f5c30.

| Figure | Value |
|---|---|
| Held run at fine 809 | 4.000472 GHz, +9.97 ppm against the anchor |
| Closed loop's flip point | fb 65.91 ps after ref_clk, against 67.39 ps behind div8 |
| Jitter run's start | fine 818.340 in place of 817.549 |
| dj_locked | 1 |
| Period error over the last 64 cycles | -0.59 ppm (limit 2) |
| Longest run of equal decisions | 12 (limit 16) |
| Worst phase error from the flip point behind div8 | 1.32 ps (limit 3) |
| Fine codes in the window | 817 to 819 |
| Drift at a fixed code | +0.009 ppm a reference cycle |
| dj_pp_ps, TIE of I over 1024 rising crossings | 0.514 ps peak to peak |
| The model's wander of I over 5000 cycles, no detector noise | 0.30 ps peak to peak |
| CPU of the held run and of the jitter run | 161 s and 951 s |

The jitter run holds the lock rule, and dj_pp_ps is 0.514 ps against the specification's 6 ps.

At 2.5 ps the same bench locked too (pull +5.85 ppm, flip point 66.07 ps, longest run 16, worst phase 1.75 ps, period -1.33 ppm) with dj_pp_ps 1.707 ps, so the figure moves by 70 % when the step halves, though both lie far inside 6 ps (`loop_swaps.md`, Time-step halving).

## Start from the held run's flip point
### Seen
With the dco's tail on vbd (clean-clone CI of a9f542f, and `signoff sim` of the loop bench at slow on the same circuits, 2026-12-23) the jitter run at slow, now at band 7, missed lock on its longest run: 20 equal decisions, with a period error of 1.00 ppm and a worst phase of 1.82 ps, so dj_slow had no value. Its phase walked from -0.37 to +0.22 ps of the held run's flip point at 0.04 ps a cycle, the proportional path's step, before the decisions turned, and then held a limit cycle with runs of 4 to 7.

### Cause
The held run walked 0.78 ps a cycle and turned between 66.35 and 65.57 ps, so its flip point (the midpoint, 65.96 ps) could lie up to 0.39 ps from the loop's own, which the limit cycle put near 66.2 ps. The run started at the settling run's end phase from that point and spent 20 cycles of its judged window walking to the loop's flip point.

### Fix
The held run now holds a code four below the preset for twelve cycles and walks 0.42 ps a cycle from 1.6 ps late, which halves the flip point's error, and the jitter run runs 16 cycles before its judged window of 64. With the held run alone changed, `signoff sim` of the loop bench at slow (2026-12-23) turned between 66.29 and 65.87 ps (flip point 66.08 ps), and the jitter run locked with a longest run of 15, all of it in the first 17 cycles, a period error of 0.66 ppm, a worst phase of 1.70 ps and dj_pp_ps 0.632 ps, in 777 s of CPU. After those 17 cycles no run was longer than 7, so the 16 cycles before the window hold the walk. With both changes, in the clean-clone CI of 6117922 (2026-12-23), the jitter run locked with a longest run of 6, a period error of -0.03 ppm, a worst phase of 1.32 ps and dj_pp_ps 0.300 ps, in 1162 s of CPU, and the held run took 182 s.
