# Closing the loop, block by block

The loop was first closed on behavioural blocks, and the transistor blocks were then brought in. The loop bench (`benches/loop.py`) now judges the whole transistor loop with the specification's two-run form at every corner. A settling run on a fitted behavioural oscillator shows that the loop reaches and holds lock, and two closed transistor runs from the same start in lock show that every block together corrects a reference step in the right direction and by the amount the model predicts. At slow a third transistor run from the same start, with no reference step, can be added for the deterministic jitter of I. All gains are the tracking gear's, set from the fine gain that the bench measures (Kp x Kf = 4.98e-6, Ki x Kf = 4.188e-8; the figures below were taken at the earlier 4.15e-6 and 3.49e-8).

You run one corner with `signoff sim signoff/aegquadclock.toml loop --corner tt` (`make loop` does this at tt). The bench prints its progress, the CPU time and time points of every ngspice run and the wall time of the corner on stderr, and its figures on stdout.

## Steps

| Step | Transistors | Result at tt | Run |
|---|---|---|---|
| 0 | none: d_osc oscillator, d_dff dividers and detector | locked, 583 cycles to within 1 ps | `benches/decks/loop_behavioural.sp` |
| 1 | refbuf and bbpd, with the oscillator and divide-by-32 behavioural and fitted to the corner | locked | settling run of the loop bench |
| 2 | every block, two closed runs stepped +20 and -20 ps apart | see below | transistor runs of the loop bench |

## How the bench runs a corner

Every deck the bench runs is a file in `benches/decks/` (`loop_oscillator.sp`, `loop_anchor.sp`, `loop_detector.sp`, `loop_detector_divider.sp`, `loop_settling.sp`, `loop_pair.sp` and `loop_lock.sp`). The bench writes each into its run folder with its own `.param` values, d_cosim arguments and corner includes, and you can run any of them by hand in ngspice on the header and netlists of a loop run at tt (the first lines of each file say how). Every deck prints `lead_in`, the simulated time before the window that the bench judges, and the bench prints it beside the run's CPU time. The transistor decks run trap with KLU (the bench fails a run whose log does not say KLU was used). The settling run keeps the default solver, because KLU saved nothing there (89 s against 87 s of CPU at tt).

1. The band is searched at fine 1024 on runs of 4 ns, fitted from 1.5 ns, because neighbouring bands lie about 0.5 % apart. Bands 0 and 31 must straddle 4.0 GHz. Each following round runs the two bands around the place where a line in 1/f² through the bracket's ends puts 4.0 GHz, until the bracket's ends are neighbours, and the nearer end is the band. A quadratic through fine 512, 1024 and 1536 then gives the fine curve, from runs of 20 ns fitted from 6 ns.
2. Every oscillator and whole-loop deck starts near its steady state, from the run before, through `start_state.oscillator_start` (`doc/failures/loop_start_near_steady_state.md`). The tank starts at the coil's voltages at its peak current and the fine bank's inner nodes at fvb plus their share of the tank's offset. vbn, vbb, the bias cell's filter node, the tail's collector and every HBT's self-heating node start at their settled values, extrapolated by Aitken's rule from three windows of the run before, since a mean over a window still drifting leaves the tank drifting. The band runs start from the deck's typical values, the fine curve's middle from the chosen band's run, its ends from a 12 ns settle run at their own code, and the anchor run and the transistor runs from the fine-curve run at fine 1024.
   Every sweep, anchor, pair and jitter deck prints its tank's drift at a fixed code, in ppm a reference cycle, and whether it holds 0.05 ppm a cycle (sweep_drift_ppm, anchor_drift_ppm, transistor_drift_ppm and dj_drift_ppm). In the closed decks the fine code's own steps are divided out by the fine curve.
3. The whole loop runs with static codes for 18 ns (the anchor run). Its frequency from 4 ns on rescales the fine curve. Its fb edges, scaled to the preset code's frequency and shifted by the detector's kickback at the flip point, place the transistor runs' reference.
   Four more oscillator runs of 20 ns, two at a time, measure the codes from one below the anchored lock code to two above it, each fitted from 6 ns and all from the fine-curve run's start at fine 1024, so that they differ only in their code. The modulator holds the pair's fine code between floor(integral - kp) and floor(integral + kp) + 1, and kp is under one LSB, so these four codes hold every code that the pair reaches (the bench fails a pair that leaves them). A code switches its own units, the LSB alone or a carry through several bits, and its step may differ from the quadratic's slope: at fast the steps read 51 to 57 kHz against the quadratic's 59.4 kHz (`doc/failures/loop_model_agreement_fast.md`, Local steps of the bank).
4. The settling run starts 20 ps from the detector's flip point, taken with ideal complementary fb and fbb at the settling run's 50 ps step beside step 1. It runs 800 reference cycles and is judged by the lock rule below. Its decisions are replayed through the filter's arithmetic, and the replay must give the fine code that the logic drove in every cycle. The replay's final integral and the run's final phase are the start of the transistor runs. When the settling run misses lock the bench stops here.
5. The flip point for the transistor runs is then found by bisection on refbuf and bbpd behind the real div8 at the bench's time step, because div8's fbb leads its fb by about 32 ps. div8 starts two clocks before its first fb edge, and the reference edge is placed at that edge. The search is then refined on the next fb edge, one reference period later at the same lead, because bbpd's first decision after the operating point flips about 2 ps later than the decisions it makes in the loop (`doc/failures/loop_detector_first_edge.md`). Every phase error below is fb less ref_clk less the flip point, with fb timed where fb - fbb rises through zero.
6. The two transistor runs start from the settling run's integral. The first reference edge comes 0.5 to 8.5 ns after the start, the logic loads the preset at the second (the first judged edge) and the loop then runs closed for 4 cycles. At edge 5 one run takes a reference step of +20 ps and the other of -20 ps, and both run 12 more cycles. Each deck also carries the other's stepped edges on a source that drives nothing, so that both hold the same breakpoints (`doc/failures/loop_pair_breakpoints.md`). They run side by side as two ngspice processes with one thread each, and every node is saved.
7. The model runs the same start twice, with the same two steps at the same cycle, on the anchored fine curve with the measured steps in place around the lock code. The same model on the quadratic curve alone is printed beside it as model_error_quadratic_pct. The logic's gains (from the quadratic's slope at the lock code), the settling run's behavioural oscillator, the jitter run's start and the model's wander keep the quadratic.
8. At slow a held run and then the jitter run go beside the pair, from the same start state. The held run is the jitter run's deck with the logic holding a code four below the preset through every edge and the reference running, for twelve cycles. Its tank runs about 50 ppm fast, so fb walks early of the reference by about 0.4 ps a cycle, from 1.6 ps late of the flip point behind div8 to 2.8 ps early of it. Half a cycle's walk is the resolution of the flip point: with a walk of 0.8 ps a cycle the jitter run at slow started 0.6 ps from the loop's own flip point and spent 20 cycles of its window walking there at the proportional path's 0.04 ps a cycle (`doc/failures/loop_jitter_run_drift.md`). Where the detector turns from late to early is the closed loop's own flip point, and the tank's frequency over the last three cycles, against the anchor's at that code, is the reference's pull on the tank (about +10 ppm at slow, more than the proportional path's 5 ppm). The jitter run then starts from the settling run's integral moved by the pull, with fb at the settling run's end phase from that flip point. It holds the preset for the first edge and then runs closed for 82 cycles with no reference step, of which the first 16 walk to the loop's own flip point and the last 64 are judged, saving only the nodes that its figures read (`doc/failures/loop_jitter_run_drift.md`).

### Lock rule

The settling run is locked when, over its last 64 reference cycles:

| Condition | Limit |
|---|---|
| Mean fb period against the reference's | within 2 ppm |
| Longest run of equal decisions | at most 16 |
| Phase error from the flip point, every cycle | within 3 ps |

The mean period is the slope of a straight line through the edges. The first and last edges alone would read the limit cycle as a frequency error of several ppm.

### Transistor runs

The two runs must hold the same codes (the inputs of pll_core, saved in the raw file) in every cycle before the step. Half the difference of their tank zero crossings, taken at the crossing nearest each reference edge, is the loop's response to the step. The delta-sigma dither that both runs share cancels in it, and no held code drifts against the loop.

`locked` is 1 when all of these hold:

- the settling run meets the lock rule,
- every fb period of both transistor runs holds 32 tank cycles,
- both runs hold the same codes until the step,
- the codes part after the step, with the run stepped later holding the higher fine codes on average,
- the response ends positive (the tank moves toward each step) and at least three times larger than any difference in the first 3 cycles, before a code change can reach the tank (at least 10 fs).

model_error_pct is the RMS difference between the transistors' and the model's response over the 12 cycles from the step, as a percentage of the transistors' RMS. power_mw is the mean power from vcc and vdd over the 4 locked cycles before the step. The logic runs in d_cosim and is not in it. ip_rating_margin_v is the least margin of any device under xpll below its rating, in both runs from the last preset edge on.

### Time step

Every transistor deck, the oscillator sweep, the anchor run and the search behind div8 take one time step, 5 ps at every corner, unless the environment variable LOOP_STEP (seconds) sets another. Trap reads the tank low by about (2 pi / N)^2 / 12 at N steps a cycle, so lock codes taken at one step walk off lock at another (design review G3). The settling run keeps its own 50 ps step, since its oscillator is the fit to the sweep.

`make loop-halving` runs the bench at one corner at 5 ps and 2.5 ps side by side (HALVING_CORNER, slow unless you set it, and HALVING_STEPS), on the header and netlists of an earlier `signoff sim` loop run at that corner, and judges the transistor runs' own outputs. The pair's per-cycle response must move by less than 10 % of its RMS, and dj_pp_ps (at slow) and power_mw by less than 10 % of their values at the finer step. model_error_pct is a residual, so it passes when its value at the coarser step plus its move on halving stays within the specification's 20 %. The lock code's move is printed beside trap's prediction, (2 pi / N)^2 / 12, and is not judged.

### Deterministic jitter

dj_pp_ps is the peak-to-peak time-interval error of I in lock, from the jitter run at slow with the drawn divider's extraction. The run is judged by the lock rule over its last 64 decided cycles, and every fb period there must hold 32 tank cycles. I is timed at the rising crossings of clk_ip - clk_in, starting at the first reference edge of those 64 cycles. The 1024 crossings are compared with an ideal grid at their own mean period (first to last crossing), placed so that the errors average to zero, and dj_pp_ps is the peak to peak of the errors. Only rising crossings are timed, because the falling ones add I's duty-cycle error, which the iq bench reports on its own. A jitter run that misses lock prints no dj_pp_ps, so the row reads as not measured.

The figure holds every deterministic source that the transistors carry: the loop's bang-bang limit cycle, the switching of the fine code by the delta-sigma dither and the banks' settling after each switch, and the reference's coupling through the detector and the supplies into the oscillator and the dividers. It is not random jitter. ngspice's devices are silent in transient, so no device noise is in the run, and the random jitter of I is the blocks bench's estimate (the datasheet's Jitter section).

The jitter run is made at slow only, where its row is judged, because at any other corner its CPU time would buy no judged figure. It runs in every loop run at slow, CI included. Its CPU and wall time are printed as dj_cpu_s and dj_wall_s, the held run's CPU as dj_held_cpu_s, and the pull, the closed loop's flip point and the start as dj_pull_ppm, dj_flip_ps and dj_start_fine. At slow at 5 ps on 2026-12-22 the held run took 161 s of CPU and the jitter run 951 s, 18.5 core-minutes together, and the jitter run locked with dj_pp_ps 0.514 ps (`make loop-halving HALVING_CORNER=slow`, commit 19f5c30).

A window of 64 cycles sees little of a wander slower than itself, so the bench prints beside the jitter run the noiseless model's peak-to-peak phase wander of I over 5000 cycles in lock from the pair's start (model_wander_pp_ps). It holds the bang-bang limit cycle and the delta-sigma dither of the model's fine code and nothing of the transistors.

## Results of the present bench

The figures below are from `signoff sim signoff/aegquadclock.toml loop --corner CORNER` on 2026-12-22, with the drawn divider's extraction, on a machine shared with other work. The column "before" is the bench as it stood before the decks moved into `benches/decks/`, run at tt on the same design the same day.

| Figure | tt before | tt | fast (2.5 ps) | slow | Run |
|---|---|---|---|---|---|
| locked | 1 | 1 | 1 | 1 | settling run and both transistor runs |
| Lock codes, coarse and fine | 15, 1059.19 | 15, 1056.00 | 24, 1113.37 | 8, 817.73 | settling run's end |
| Detector flip point behind div8, kickback | 47.42 ps, -2.35 ps | 44.50 ps, -2.30 ps | 31.53 ps, -1.67 ps | 67.39 ps, -3.17 ps | detector bisection |
| Settling: cycles to settle, longest run, worst phase | 436, 8, 0.75 ps | 425, 7, 0.81 ps | 230, 8, 1.53 ps | 490, 5, 0.85 ps | settling run |
| Start phase of the transistor runs (worst before the step) | -1.13 ps (1.38 ps) | -0.82 ps (1.43 ps) | -1.36 ps (1.74 ps) | 0.46 ps (0.74 ps) | transistor runs |
| Response after 12 cycles, transistors and model | 0.346 ps, 0.386 ps | 0.406 ps, 0.387 ps | 0.406 ps, 0.414 ps | 0.358 ps, 0.351 ps | transistor runs, model |
| model_error_pct | 18.3 % | 5.7 % | 2.3 % | 10.2 % | transistor runs against the model |
| power_mw (logic not included) | 40.72 mW | 40.71 mW | 52.23 mW | 34.64 mW | transistor runs |
| ip_rating_margin_v | -0.0993 V | -0.1015 V | -0.1837 V | -0.0089 V (bbpd's m2, drain to bulk) | both transistor runs, in bbpd's kit latch |
| Time points of the pair, plus and minus | 32292, 32280 | 27601, 27595 | 54747, 54735 | 27725, 27734 | transistor runs |

At tt the start phase and the response moved by less than the bang-bang step of the staircase (about 0.05 ps), and the model now starts on the same side of the flip point as the transistors, which decided early in every locked cycle before the step. ip_rating_margin_v moved by 2 mV, about the difference between the two runs of one pair (-0.101 V and -0.097 V). Before, the pair decided late in every locked cycle while the model, started from the first-edge flip point, decided early.

At slow the present figures were from the CI of commit c73c3fa: response 0.407 ps against 0.402 ps, model_error_pct 6.8 %, power_mw 34.6 mW and ip_rating_margin_v -0.010 V. At slow the corner took 687 s of ngspice CPU (701 s for the whole process tree). At fast the present figures were from the bench at 2.5 ps in the CI of commit f6847f1: locked 1, response 0.391 ps against the model's 0.354 ps, model_error_pct 16.2 %, power_mw 52.24 mW and ip_rating_margin_v -0.182 V. The transistors now follow the model's staircase step by step.

With `tests/faults/reversed_sign.patch` applied to a copy of the tree, the bench at tt gave locked = 0. The settling run missed lock with a worst phase error of 158.7 ps, a period error of -37.1 ppm and a run of 64 equal decisions, and the bench stopped there after 215 s of CPU (3.6 core-minutes for the whole process tree) and 268 s of wall time.

## Results

Figures are from `signoff sim signoff/aegquadclock.toml loop --corner CORNER` on the schematics with estimated wire loads.

| Figure | tt | slow | fast | Run |
|---|---|---|---|---|
| locked | 1 | 1 | 1 | settling run and both transistor runs |
| Detector flip point, ideal fb and fbb, 50 ps steps | 41.1 ps | 54.6 ps | 31.8 ps | detector bisection |
| Detector flip point behind div8, 5 ps steps | 65.4 ps | 90.9 ps | 46.7 ps | detector bisection |
| Settling: longest run, worst phase, period error | 8, 0.75 ps, 0.13 ppm | 5, 0.77 ps, -0.01 ppm | 6, 1.42 ps, 0.01 ppm | settling run |
| Start phase of the transistor runs (target) | -0.44 ps (-0.51 ps) | 0.59 ps (0.34 ps) | -3.76 ps (-1.24 ps) | transistor runs |
| Response after 12 cycles, transistors and model | 0.301 ps, 0.278 ps | 0.340 ps, 0.308 ps | 0.299 ps, 0.299 ps | transistor runs, model |
| model_error_pct | 12.3 % | 10.6 % | 11.5 % | transistor runs against the model |
| power_mw (logic not included) | 40.02 mW | 33.23 mW | 48.82 mW | transistor runs |
| ip_rating_margin_v | -0.152 V (xpll.xc2c.xq3, Vce 1.552 V) | -0.112 V (xpll.xc2c.xq3, Vce 1.512 V) | -0.223 V (xpll.xc2c.xq3, Vce 1.623 V) | both transistor runs |

The same bench on a copy of the project with `tests/faults/reversed_sign.patch` applied gave locked = 0 at tt. Both runs held the same codes until the step, and then the run stepped later took the lower fine codes. The response after 12 cycles was -0.206 ps against 0.278 ps in the model (model_error_pct 236 %), so the sign test failed and lock_tt with it.

## Results on the extracted divider

Since commit c771ae3 the bench simulates the drawn quadrature divider's extraction in place of the iqdiv, div2 and dummy schematics. The figures below are from `signoff sim signoff/aegquadclock.toml loop --corner CORNER` at tt on commit c771ae3 and at fast on commit 876936d (2026-12-21). The bench has not yet run at slow on the extraction.

| Figure | tt | fast | Run |
|---|---|---|---|
| locked | 1 | 1 | settling run and both transistor runs |
| Detector flip point behind div8, 5 ps steps | 47.4 ps | 33.5 ps | detector bisection |
| lock_coarse, lock_fine, fine_gain_khz | 15, 1057.5, 55.13 | 24, 1051.0, 58.95 | settling run |
| Settling: cycles to settle, longest run, worst phase, period error | 427, 6, 0.78 ps, 0.06 ppm | 232, 6, 1.49 ps, 0.02 ppm | settling run |
| Start phase of the transistor runs | -0.98 ps | -1.43 ps | transistor runs |
| Response after 12 cycles, transistors and model | 0.298 ps, 0.331 ps | 0.153 ps, 0.354 ps | transistor runs, model |
| model_error_pct | 15.5 % | 266 % | transistor runs against the model |
| power_mw (logic not included) | 40.72 mW | 52.24 mW | transistor runs |
| ip_rating_margin_v | -0.099 V (xpll.xbbpd.x1.xp1, 1.419 V) | -0.182 V (xpll.xbbpd.x2.xp1, 1.502 V) | both transistor runs |
| CPU of the two transistor runs, wall time of the corner | 2743 s, 2937 s | 3601 s, 3437 s | |

At fast the difference of the two runs moved by -0.031 and -0.050 ps in the first two cycles after the step, before the codes parted after six cycles, and it ended at less than half the model's response. The cause is not found (`doc/failures/loop_model_agreement_fast.md`). The lock codes moved from fine 1075 to 1057.5 at tt and from 1078 to 1051 at fast against the schematic runs, because the drawn wiring adds capacitance to the tank.

## Results on the present design

The clean-clone CI of commit ba0b645 (2026-12-24) ran the bench at every corner at 5 ps, with the dco's tail on vbd, four units a clock transistor in the drawn divider and the model on the bank's measured steps. The CI of 6117922, with two units, gave model_error_pct 15.1, 4.4 and 11.1 % (24.1 % at fast on the quadratic alone) and dj_pp_ps 0.300 ps.

| Figure | tt | slow | fast | Run |
|---|---|---|---|---|
| locked | 1 | 1 | 1 | settling run and both transistor runs |
| lock_coarse, lock_fine, fine_gain_khz | 15, 840.11, 55.22 | 7, 1015.75, 50.35 | 23, 1170.58, 59.76 | settling run |
| Measured fine steps around the lock code | 54.9 to 60.5 kHz | 49.5 to 55.2 kHz | 54.6 to 58.6 kHz | four oscillator runs |
| Settling: cycles to settle, longest run, worst phase, period error | 429, 7, 0.72 ps, -0.03 ppm | 486, 5, 0.72 ps, 0.02 ppm | 231, 8, 1.50 ps, -0.06 ppm | settling run |
| Response after 12 cycles, transistors and model | 0.360 ps, 0.341 ps | 0.446 ps, 0.381 ps | 0.425 ps, 0.410 ps | transistor runs, model |
| model_error_pct, and on the quadratic alone | 5.8 %, 8.5 % | 15.1 %, 18.6 % | 6.4 %, 4.8 % | transistor runs against the model |
| dj_pp_ps, longest run, worst phase | | 0.308 ps, 7, 1.34 ps | | jitter run |
| power_mw (logic not included) | 42.95 mW | 36.95 mW | 50.25 mW | transistor runs |
| ip_rating_margin_v | -0.101 V | -0.008 V | -0.183 V | both transistor runs |
| Wall time of the corner | 836 s | 1969 s | 925 s | |

## Cost

A corner runs in five stages, one after another: the band search and the fine curve, the anchor run, the settling run, the search behind div8, and the two transistor runs side by side. The search with ideal fb and fbb runs beside the first stage, so a corner uses at most three ngspice processes, each with one thread. Each deck's progress line gives its CPU time, wall time, time points and the simulated time before its window. When the settling run misses lock (the reversed-sign fault) the bench stops before the search behind div8.

The table compares the two runs at tt of the section above (ngspice CPU seconds, summed from the progress lines; the whole process tree, Python included, took 763 s after the change).

| Stage | Before | After |
|---|---|---|
| Band search | 4 runs of 20 ns, 107 s | 4 runs of 4 ns, 23 s |
| Fine curve | 2 more runs of 20 ns (fine 1024 from the band search), 52 s | 3 runs of 20 ns, 72 s |
| Anchor run | 43 ns, 87 s | 18 ns, 31 s |
| Flip points | 17 decks on div8's first fb edge at 3.76 ns, 47 s | 17 decks on its first edge at 1.76 ns and 8 on its second, 72 s |
| Settling run | 90 s | 86 s |
| Transistor pair | 2 runs of 163 ns, 35.5 ns before the first judged edge, 593 s | 2 runs of 137 ns, 11.5 ns before it, 468 s |
| Whole corner | 976 s, 607 s of wall time | 752 s, 504 s of wall time |
| Reversed-sign fault at tt, up to the settling run | about 383 s | 205 s (215 s for the whole process tree) |

The pair's CPU per simulated nanosecond fell from 1.82 s to 1.71 s with KLU (both versions save every node). On a 20 ns oscillator deck at tt KLU took 22 s against 26 s. KLU saved nothing on the settling run (89 s against 87 s), which keeps the default solver. Saving every node costs nothing measurable on the oscillator deck (49.2 s against 49.4 s for 13 nodes, at fast and 2.5 ps), so the oscillator and anchor decks save every node and the next deck takes its start from them.

At fast, at 2.5 ps, the corner took 1399 s of ngspice CPU (1424 s for the whole process tree, 921 s of wall time), of which the pair took 953 s. The bench as it stood before was not run at fast on this machine. In the clean-clone CI of commit c73c3fa its pair took 4027 s at fast against 2078 s at tt, and 593 s at tt here.

### Earlier changes

The figures below are from two runs of `signoff sim signoff/aegquadclock.toml loop --corner tt` on 2026-12-20, both on the same design, on a machine shared with other work. The first is the bench before the changes of this section, the second the present bench. The anchor run, the same deck in both, took 155 s of CPU in the first and 219 s in the second, which shows how far the load moved every CPU time. The present bench counts the user and system time of each ngspice process, the earlier one user time alone. Scaled to the first run's load by the anchor, sweep and transistor runs, the present stages add up to about 1330 s, against 1665 s, and the CPU saved is about 210 s of sweep and detector runs.

| Stage | Before | Now |
|---|---|---|
| Oscillator sweep | 9 runs of 20 ns one after another, 28 to 37 s of CPU each | 6 runs of 20 ns in 3 rounds of two, 38 to 41 s each, 120 s of wall time |
| Flip point, ideal fb and fbb | 15 runs of about 1 s | the same, beside the sweep |
| Flip point behind div8 | 17 runs to about 15 ns, 11 to 20 s each | 17 runs to about 7 ns, 7 to 9 s each, beside the sweep (both searches 130 s of wall time) |
| Anchor run | 155 s | 219 s, 221 s of wall time |
| Settling run | 262 s | 262 s, 281 s of wall time |
| Transistor runs | 656 s and 673 s | 749 s and 760 s, 893 s of wall time |
| Whole corner | 1665 s of wall time, 38.7 min of CPU | 1515 s of wall time, 40.0 min of CPU |

The band search and the shorter detector decks were each checked alone at tt before the whole run. The band search ran the same six decks that bisection ends with and gave the same frequencies. The detector search behind div8, with the reference at div8's first fb edge, gave a flip point of 47.419 ps against 47.437 ps and a kickback of -2.352 ps against -2.354 ps. The difference is far below the search's resolution of 0.24 ps.

These were tried and left out:

- Sweep runs of 12 ns fitted from 5 ns. At tt the fine gain moved by 0.003 %, which changed Kp from 23715 to 23716, and with it the settling run's path. Runs of band 15 at slow and fast moved it by up to 0.01 %. The sweep stays at 20 ns, fitted from 6 ns.
- ngspice's KLU solver for the anchor and transistor runs. The anchor run's frequency moved by 1e-10, so the settling run's oscillator coefficients moved in their twelfth digit. That run then started 0.1 ps away (-20.14 ps against -20.04 ps), settled after 441 cycles instead of 446, and model_error_pct came out at 11.83 % against 11.47 %. The transistor runs, which with KLU alone gave the same response to 1e-6 ps, took no less CPU at the time. In a profile of the anchor deck the PSP model's evaluation alone took about half of the CPU. KLU was later taken up for every transistor deck (see above).
- A shorter settling run. It settled after 446 of its 800 cycles at tt, but its end starts the transistor runs, so any change of length moves them, and no settling count at slow or fast was on record. It stays at 800 cycles.

| Figure at tt | Before | Now |
|---|---|---|
| locked | 1 | 1 |
| detector_offset_ps, detector_kickback_ps | 47.4371, -2.35394 | 47.4187, -2.35234 |
| settling_detector_offset_ps | 41.0773 | 41.0773 |
| lock_coarse, lock_fine, fine_gain_khz | 15, 1074.67, 55.0485 | 15, 1074.67, 55.0485 |
| Settling: step, cycles to settle, longest run, worst phase, period error | -20.035 ps, 446, 8, 0.717525 ps, 0.0578842 ppm | the same |
| model_error_settling_pct | 3.53716 | 3.53716 |
| transistor_start_phase_ps, transistor_worst_start_phase_ps | -0.984669, 1.23688 | -0.966265, 1.21848 |
| transistor_response_ps, model_response_ps | 0.367118, 0.385335 | 0.367118, 0.385336 |
| model_error_pct | 11.4708 | 11.4708 |
| power_mw | 40.7157 | 40.7157 |
| ip_rating_margin_v | -0.0994109 | -0.0994109 |

The transistor decks were the same in both runs, because the changes in the flip point, the kickback and ref_clk's delay cancel where the reference is placed. The start phases are taken from the flip point, so they moved by its 0.018 ps, and the model's response, which starts from that phase, moved in its sixth digit. Every other figure, the 16 block currents among them, printed the same digits in both runs.

## Time-step halving

`make loop-halving` was run on 2026-12-22 at tt, slow and fast at 5 ps and 2.5 ps, each corner on the header and netlists of a `signoff sim signoff/aegquadclock.toml loop --corner tt,slow,fast` run of commit 655ddff, on one machine with the two steps of each corner side by side. At fast the 2.5 ps run was then compared with a run at 1.25 ps (`make loop-halving HALVING_CORNER=fast HALVING_STEPS=1.25e-12`, judged by `python -m aegquadclock.halving` on the two logs). The bench at that commit still ran fast at 2.5 ps, and the jitter run started from the pair's start.

| Corner and steps | Response RMS, coarse and finer (its move) | power_mw (move) | model_error_pct, coarse and finer (coarse plus move) | Lock code, coarse and finer (trap's prediction) | Verdict |
|---|---|---|---|---|---|
| tt, 5 and 2.5 ps | 0.2041 and 0.1880 ps (11.3 %, fail) | 40.73 (0.04 %) | 14.53 and 12.66 (16.4, pass) | 1055.95 and 1126.67, +70.7 codes (+71.4) | fail |
| slow, 5 and 2.5 ps | 0.2095 and 0.2635 ps (25.5 %, fail) | 34.65 (0.08 %) | 2.02 and 27.77 (27.8, fail) | 817.55 and 895.64, +78.1 codes (+78.2) | fail |
| fast, 5 and 2.5 ps | 0.2040 and 0.1948 ps (21.3 %, fail) | 52.24 (0.00 %) | 8.40 and 2.25 (14.6, pass) | 1047.61 and 1113.38, +65.8 codes (+66.8) | fail |
| fast, 2.5 and 1.25 ps | not given: at 1.25 ps the pair's plus run stopped at 59.7 ns with a time step too small in xbufi's xq1 | | | | not judged |

The power and the lock code's move follow the step as expected: power moves by less than 0.1 % and the lock code by trap's (2 pi / N)^2 / 12 within a code. The response trace does not settle, because it is a staircase of decisions. Each step of the trace is one proportional kick of about 0.05 ps, so one decision that differs between the plus and minus runs moves its RMS by a quarter. A different step moves the lock code by 66 to 78 codes, which changes the fraction of the integral that the delta-sigma dithers and the settling run's end phase (-0.47 and -0.42 ps at tt, +0.35 and +0.75 ps at slow), so the two runs of a corner make different decisions whatever their accuracy. At slow the 2.5 ps pair turned one decision against the model in its second cycle after the step (0.061 and 0.039 ps against 0.050 and 0.101 ps), and model_error_pct rose to 27.8 %. No corner shows a step at which the rule passes, so every corner runs at 5 ps, the step whose figures the earlier records hold at tt and slow, and loop_halving stays in `signoff/pending`. A comparison that judges the step alone would have to hold the decisions of both runs the same, for example by driving the finer run's logic with the coarser run's decisions.

The jitter run of these runs missed lock at both steps at slow (a run of 50 equal decisions at both, worst phase 3.15 and 1.79 ps), so no dj_pp_ps was judged. With the held run before it (commit 19f5c30), slow was run again at both steps on the same header and netlists. The pair's figures came out the same as above, and the jitter run locked at both steps: dj_pp_ps 0.514 ps at 5 ps (longest run 12, worst phase 1.32 ps, period -0.59 ppm) and 1.707 ps at 2.5 ps (longest run 16, worst phase 1.75 ps, period -1.33 ppm), a move of 70 %, so the jitter row fails the study too. The held run read a pull of +9.97 ppm at 5 ps and +5.85 ppm at 2.5 ps. Both figures lie far inside the specification's 6 ps, but the figure at 5 ps is not shown to be converged in the step, and the 2.5 ps run sat at the edge of the run limit, so its wander over 64 cycles was larger.

### Earlier halving runs

On 2026-12-21 the bench at slow, before the shared start state, gave a response of 0.398 and 0.397 ps and model_error_pct of 11.25 % and 18.4 % at 5 and 2.5 ps, and at fast on 2026-12-22 0.439 and 0.406 ps and 6.7 % and 2.3 %. Under the earlier rule, which asked every figure to move by less than 10 % of its value, model_error_pct held fast at 2.5 ps.

## Runs at tt

| Run | What changed | Result |
|---|---|---|
| 1 | Two closed transistor runs replace the held twin, flip point from ideal fb and fbb | codes never parted, the detector said early in every cycle of both runs, the sign test passed on 0.058 ps of coupling |
| 2 | Flip point taken behind div8, fb timed at fb - fbb, sign test needs the codes to part | stopped by a bench error in the new detector deck |
| 3 | Run 2 with the deck mended | locked, model_error_pct 11.9 %, but the runs started 6.7 ps early of the flip point |
| 4 | Anchor's fb edges scaled to the preset's frequency | locked, model_error_pct 12.3 %, start 0.44 ps early |
| fault | Run 4's code with the reversed-sign patch | locked = 0, response -0.206 ps |

## What the steps found

- The detector decides at an aperture after the ref_clk crossing, so the lock point lies there. Every phase error is taken from the flip point that the bench measures at each corner.
- d_cosim gives code 0 at the operating point, and the banks then settled for tens of nanoseconds. A source in series with each code bridge holds the preset level at the operating point.
- A held twin of the transistor run saw the reference at another placement, so most of its "correction" was the detector's kickback on fb. Even with the same placement it drifts with the integer code it holds. The two runs stepped +20 and -20 ps apart replace it.
- The first pair of runs at tt never parted. The flip point taken with ideal fb and fbb lay about 20 ps before the loop's own, so the detector said early in every cycle of both runs. The tank still moved 0.058 ps with the right sign from the reference step's own coupling, which the sign test of that version passed. The flip point is now taken behind div8, and the sign test needs the codes to part toward the step.
- The anchor run holds the sweep's lock code, 13 LSB from the settling run's at tt, so fb edges placed from it started the transistor runs 6.7 ps early. Its edges are now scaled to the preset code's frequency.
- At fast the runs started 3.8 ps early of the flip point against the settling run's -1.2 ps, and the phase before the step reached 5.3 ps. The placement from the anchor run is good to a few picoseconds only, because the reference's own coupling into fb is not in it. The response is taken on the difference of the two runs, so this start error moves it little, but the runs are not within the 3 ps lock window before the step at every corner.
