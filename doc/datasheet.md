# aegquadclock datasheet

aegquadclock multiplies a 125 MHz reference by 32 in an npn13G2 LC oscillator and divides the 4.0 GHz tank by two in CML, which gives 2.0 GHz I and Q clocks on four 0.3 pF pins. The loop is an integer-N bang-bang digital PLL. A sense-amplifier flip-flop compares the divided clock with the reference, and the logic (pll_logic, SystemVerilog at the reference clock) moves an 11-bit MOS-capacitor fine bank through a first-order delta-sigma modulator and sets the 5-bit cap_cmim coarse bank. The logic starts the oscillator, finds the band, measures the fine bank's gain, rescales its own loop gains from it, and pulls the loop into lock without help. A self-test monitor compares I with Q and gives their skew as a 6-bit code to the logic.

The quadrature divider (iqdiv with the feedback div2 on I and the dummy's div2 on Q) is drawn, and every bench that holds it simulates its extraction in place of the schematics, with each coupling under 0.1 fF replaced by the same capacitance from each of its nets to ground (`doc/failures/extraction_solver_cost.md`). The other blocks are simulated from their schematics with the kit's junction areas and estimated wire loads (cparasitic). Most figures below are from the clean-clone CI of commit f6847f1 (2026-12-21). That run also merged the extraction's parallel fingers into one instance each, which is the same circuit with nominal devices, so its tuning, blocks, div8 and monitor figures and its loop figures at tt and slow stand for the present design. Its loop run at fast does not, because it ran at 5 ps steps, and the closed loop's fast column is from the loop bench's run at 2.5 ps on the same commit. The I/Q figures are from earlier iq runs on Magic's extracted netlist as written. Every figure names the run that made it and whether it comes from the model, the schematics or the extracted divider. Loop dynamics and cold start are model figures, and jitter and phase noise are estimates from simulated sensitivities and device noise. "signoff sim" below means `signoff sim signoff/aegquadclock.toml BENCH --corner CORNER`.

Some runs below name commits that are not in the repository's history: c771ae3, 876936d, ff234d3, d156c1e, af55a80, 7a4b087, 4789528, 9101b4d and 160a63f. They were made on 2026-12-21 in a working tree whose commits did not land, and their work arrived as one commit, b925ecd. The sources of those runs are therefore not kept apart.

## Operating conditions

| Parameter | Value |
|---|---|
| vcc (HBT and CML blocks) | 2.5 V within 5 % |
| vdd (CMOS blocks and logic) | 1.2 V within 5 % |
| Junction temperature | -40 to 125 C |
| Reference | 121.9 to 128.1 MHz CMOS, taken as 0.3 ps rms white jitter |
| Oscillator | 3.90 to 4.10 GHz, 32 times the reference |
| Output load | 0.3 pF on each of clk_ip, clk_in, clk_qp, clk_qn |

The corners are tt (typical models, 1.2 and 2.5 V, 25 C), slow (ss, wcs resistors, capacitors and HBTs, 1.14 and 2.375 V, 125 C) and fast (ff, bcs, 1.26 and 2.625 V, -40 C). The tuning rows are also taken at both temperature ends of each corner.

## Ports

The analog blocks are joined in `pll_core` (`spice/pll_core.spice`) and the logic is `pll_logic` (`rtl/pll_logic.sv`). The IP's top level joins the two: early, fb's state bits, the codes and pd pass between them.

| Port | Direction | Block | Description |
|---|---|---|---|
| vcc, vdd, gnd | supply | both | 2.5 V and 1.2 V |
| ref_in | input | pll_core | 125 MHz CMOS reference (ref_clk clocks the logic) |
| rst_n | input | pll_logic | asynchronous reset, released on the second ref_clk edge |
| clk_ip, clk_in, clk_qp, clk_qn | output | pll_core | 2 GHz CML I and Q |
| reg_addr[3:0], reg_wdata[15:0], reg_we, reg_rdata[15:0] | register bus | pll_logic | synchronous to ref_clk, read combinational |
| locked | output | pll_logic | lock status |
| early, s0 to s3 | pll_core to pll_logic | | detector decision (1 when fb leads), div8's state bits |
| c0_in to c4_in, f0_in to f10_in, pd | pll_logic to pll_core | | coarse and fine codes, bias power-down (osc_pd) |
| mon_en, mon_tap[5:0] | pll_logic to the monitor | | monitor enable and tap code (vdd level) |
| mon_decision | monitor to pll_logic | | comparator decision, 1 when Q's skew is above the tap's |

The quadrature monitor is not yet part of pll_core, so its three ports join the logic to the monitor's own cell. The section on the quadrature monitor gives the reason.

## Registers

Writes take effect at the ref_clk edge with reg_we high, except in the two edges after reset is released.

| Addr | Name | Access | Reset | Contents |
|---|---|---|---|---|
| 0 | control | RW | 0x0001 | [0] run, [1] manual, [2] restart (reads 0) |
| 1 | status | RO | | [0] locked, [1] cal_fail, [2] fine_end, [3] osc_fail, [7:4] sequencer state, [9:8] gear (0 tracking, 1 acquisition, 2 pull-in) |
| 2 | coarse | RW | | read: coarse code. Write in manual: loads coarse |
| 3 | fine | RW | | read: fine code. Write in manual: loads the integral from [10:0] and register 4 |
| 4 | fraction | RW | 0 | fractional part of a manual integral |
| 5 | kp | RW | 23602 | tracking Kp in fine LSB with 16 fractional bits, written by calibration |
| 6 | ki | RW | 198 | tracking Ki, same format |
| 7 | count | RO | 0 | last 512-cycle count (frequency monitor, target 4096) |
| 8 | kf | RO | 0 | count at fine 512 less count at fine 1536, M = 512 |
| 9 | kp_kf | RW | 42778 | target Kp x Kf x 2^33 (4.98e-6) |
| 10 | ki_kf | RW | 46048 | target Ki x Kf x 2^40 (4.188e-8) |
| 11 | gear | RW | 0x2816 | acquisition factors, [7:0] Kp and [15:8] Ki, 3 fractional bits |
| 12 | monitor | RW | 0x0040 | [7:0] settling time of a search step in reference cycles. Write [15] = 1 to start a search. Read [15] busy (mon_en), [14] done |
| 13 | lock_cycles | RO | 0 | reference cycles from reset release to the first lock |
| 14 | losses | RO | 0 | loss-of-lock events |
| 15 | monitor_code | RO | 0x2000 | [5:0] code of the last search, (code - 32) x 0.5 degrees of Q's skew, [13:8] mon_tap, [15] comparator decision through two flip-flops |

In manual mode (control[1]) the sequencer is bypassed, the filter tracks with the kp and ki registers, and writes to coarse and fine load the filter. The loop bench runs the logic this way.

## Start-up and calibration

After reset the logic runs the sequence below on its own. You can follow it in status[7:4] and read the lock time in register 13. Cycle counts are reference cycles (8 ns). The logic's page, `doc/logic.md`, gives each step in full.

| Step | What it does | Time at typical |
|---|---|---|
| Oscillator start | releases pd, counts 128-cycle gates at both ends of the range until two lie within 25 % of the target and apart, retried up to 16 gates, else osc_fail and cal_fail | 2.9 us |
| Band search | five binary compares over coarse at M = 128, then one M = 512 count to keep the nearer of the found band and the next, 32 cycles of wait after every coarse change | 11.0 us |
| Calibration and preset | counts at fine 512 and 1536 with M = 512, kf = their difference, kp and ki divided out of kf, fine preset from the counts | 9.2 us |
| Pull-in | six stages from Kp << 8 and Ki << 10 down to Kp << 3 and Ki << 3, each ending after 64 quiet decisions or 1024 cycles | 3.8 to 9.0 us |
| Acquisition | 384 cycles at the acquisition gear (Kp x 2.75, Ki x 5.0) with the 64-decision loss test | 3.1 us |
| Lock detection | tracking gear until 256 cycles balance within 40/60 with no run over 16 and a 512-cycle count within 2 | 2.1 us |

The times are from `tests/cases/logic_plant_tb.sv`. Calibration divides kp = (kp_kf x 32 + kf / 2) / kf and ki = (ki_kf + 2 kf) / (4 kf), so Kp x Kf and Ki x Kf hold at every corner. A calibration that cannot succeed sets cal_fail and leaves the codes at coarse 16 and fine 1024. A run of more than 512 equal decisions in tracking, or 64 in acquisition, sends the loop back through pull-in with the integral kept. A 512-cycle count more than 5 off its target, or the fine code at an end for 64 cycles, sends it back to band search. Locked is asserted only in tracking, so any band change deasserts it.

| Cold start to lock, worst of 20 random phases and targets at the band edges (lock_time_us, model with the logic in Icarus) | tt | slow | fast |
|---|---|---|---|
| Blocks bench, clean-clone CI of f6847f1 (2026-12-21, model fitted on the extracted divider) | 36.0 us | 36.3 us | 37.3 us |

The logic bench (`benches/logic.py`, the logic in Icarus under cocotb around the typical model plant) locks from cold in 31.5 to 35.8 us at references of 121.9, 125 and 128.1 MHz and at six targets across one band. All 28 of its cases pass, the monitor search cases among them, and the reset test finds no unknown output (signoff sim of the logic bench, 2026-12-21). `doc/model.md` lists the cases.

The plot follows one cold start through every step of the sequence. It is a model run: the logic in Icarus around the plant, with the plant built from the figures that the blocks bench printed at tt in the clean-clone CI of f6847f1 (2026-12-21, extracted divider) and seed 1, whose target is 3.9292 GHz. Because the bench prints only its two end bands, the plot's plant spreads the bands between them by the tank's capacitance law, so this start locks after 34.0 us where the bench's own start of seed 1 locked after 35.1 us. The phase error is taken from the detector's flip point and folded into one reference period.

![Cold start at tt: codes and phase error](plots/lock.png)

## Results

The table holds every row of the specification and the project's own rows, with the worst figure at each corner and its margin to the limit. A negative margin is a miss. Rows that are not met or not yet measured stand in `signoff/pending` with their reasons, and CI prints them. Each row's run is given in the section named in the last column.

| Row | Limit | tt | slow | fast | Least margin | Source | Section |
|---|---|---|---|---|---|---|---|
| Lowest frequency (range_low) | at most 3.90 GHz | 3.662 GHz | 3.522 GHz | 3.823 GHz | 0.077 GHz (fast, -40 C) | extracted divider | Oscillator tuning |
| Highest frequency (range_high) | at least 4.10 GHz | 4.424 GHz | 4.259 GHz | 4.611 GHz | 0.159 GHz (slow, 125 C) | extracted divider | Oscillator tuning |
| Band overlap (band_overlap) | at least 0.25 step | 4.11 | 3.17 | 4.84 | 2.92 steps (slow, 125 C) | extracted divider | Oscillator tuning |
| Fine span (fine_span) | at least 2.0 steps | 5.12 | 4.20 | 6.05 | 2.20 steps (slow, 125 C) | extracted divider | Oscillator tuning |
| Largest fine step (fine_step) | at most 100 kHz | 86.2 kHz | 70.5 kHz | 106.5 kHz | -6.5 kHz (fast, -40 C), pending | extracted divider | Oscillator tuning |
| Tank rating margin (tank_rating) | at least 0 V | 0.087 V | 0.089 V | -0.006 V | -0.006 V (fast, -40 C), pending | extracted divider | Oscillator tuning |
| Fine headroom (project) | at least 0 steps | 0.46 | 0.10 | 0.82 | 0.10 step (slow, 125 C) | extracted divider | Oscillator tuning |
| Fine tail (project) | at most 1 % | 0.778 % | 1.054 % | 0.716 % | -0.054 % (slow, -40 C), pending | extracted divider | Oscillator tuning |
| Coarse settling (project) | at most 100 ns | 20.3 ns | 23.3 ns | 17.8 ns | 76.7 ns (slow, 125 C) | extracted divider | Oscillator tuning |
| Swing at iqdiv (project) | at least 0.3 V | 0.398 V | 0.371 V | 0.418 V | 0.071 V (slow, -40 C) | extracted divider | Oscillator tuning |
| div8 join from 16 start states (project) | at most 5 clocks | 5 | 5 | 5 | 0 | schematics | Closed loop on transistors |
| Lock at typical (lock_tt) | locked | 1 | | | met | extracted divider, two-run form | Closed loop on transistors |
| Lock at every corner (lock_corners) | locked | 1 | 1 | 1 | met | extracted divider, 2.5 ps steps at fast | Closed loop on transistors |
| Model agreement (model_agreement) | at most 20 % | 18.3 % | 6.8 % | 16.2 % | 1.7 % (tt) | the same, against the model | Closed loop on transistors |
| Device ratings of the IP (project) | at least 0 V | -0.099 V | -0.010 V | -0.182 V | -0.182 V (fast), pending | the same | Ratings |
| Deterministic jitter at slow (dj_slow) | at most 6 ps | | not measured | | pending | extracted divider, jitter run out of lock (`doc/failures/loop_jitter_run_drift.md`) | Closed loop on transistors |
| Power at typical (power) | at most 50 mW | 40.7 mW | 34.6 mW | 52.2 mW | 9.3 mW (tt), logic not included | extracted divider | Power |
| Power of the logic (project) | at most 1 mW | 10.65 mW | | | -9.65 mW (tt), pending | routed and extracted logic, inputs held | Power |
| Cold start to lock (lock_time) | at most 60 us | 36.0 us | 36.3 us | 37.3 us | 22.7 us (fast) | model, fitted on the extracted divider | Start-up and calibration |
| Tracking bandwidth (bandwidth) | 1.4 to 2.6 MHz | 2.01 MHz | 1.34 MHz | 2.49 MHz | -0.06 MHz (slow), pending | model, fitted on the extracted divider | Loop dynamics |
| Bandwidth within 15 % (stretch) | 1.7 to 2.3 MHz | 2.01 MHz | 1.34 MHz | 2.49 MHz | -0.36 MHz (slow), gates nothing | model, fitted on the extracted divider | Loop dynamics |
| Jitter peaking (peaking, and peaking_tt) | at most 1.0 dB | 0.70 dB | 0.83 dB | 0.63 dB | 0.17 dB (slow) | model, fitted on the extracted divider | Loop dynamics |
| Acquisition over tracking bandwidth (project) | 3.6 to 4.4 | 4.01 | 3.49 | 4.04 | -0.11 (slow), pending | model, fitted on the extracted divider | Loop dynamics |
| Integrated jitter of I (jitter) | at most 2.0 ps rms at tt | 0.181 ps | | | 1.819 ps | estimate, extracted divider and model | Jitter |
| Jitter of 1.5 ps (stretch) | at most 1.5 ps rms at tt | 0.181 ps | | | 1.319 ps | estimate, extracted divider and model | Jitter |
| I-to-Q error (iq_error) | at most 2.0 deg | 1.071 deg | 1.958 deg | 0.417 deg | 0.042 deg (slow) | extracted divider, ten samples | Quadrature outputs |
| Least duty cycle (duty_low) | at least 48 % | 49.933 % | 49.878 % | 49.969 % | 1.878 % (slow) | extracted divider, ten samples | Quadrature outputs |
| Greatest duty cycle (duty_high) | at most 52 % | 50.018 % | 50.043 % | 50.046 % | 1.954 % (fast) | extracted divider, ten samples | Quadrature outputs |
| Quadrature monitor (monitor) | at most 2.5 deg | 1.130 deg | 3.218 deg | 1.329 deg | -0.718 deg (slow), pending | schematic monitor on the extracted divider, nominal devices | Quadrature monitor |
| Monitor in pll_core (project) | built | | | | pending | not yet joined | Quadrature monitor |
| Logic bench (logic_bench) | no failed case | 0 of 28 | | | met | model with the logic in Icarus | Logic |
| Reset test (logic_reset) | no unknown output | 0 | | | met | Icarus | Logic |
| Setup slack of the routed logic (flow_setup) | at least 0 ns | | 0.149 ns | 0.378 ns | 0.149 ns (slow) | routed and extracted logic | Logic |
| Hold slack of the routed logic (flow_hold) | at least 0 ns | | 0.299 ns | 0.117 ns | 0.117 ns (fast) | routed and extracted logic | Logic |
| Routing and DRC violations (flow_violations) | none | 0 | | | met | routed logic with metal and Activ fill | Logic |

The tuning figures are the worse of the two temperature ends at each corner. The flow's rows are timed at the flow's own slow and fast Liberty corners with a 5 % derate, and signoff files them under tt. The I/Q rows are met at every corner on the extracted divider, and the quadrature section keeps the schematic divider's figures as a record. The tuning, div8, loop, blocks and monitor rows are from the clean-clone CI of f6847f1, except the closed loop's fast column, which is from the loop bench at 2.5 ps on the same commit. dj_slow, the monitor at slow, the monitor's place in pll_core, the logic's power and the halving study of the loop bench's time step are pending.

## Oscillator tuning

The coarse bank switches 2^k units of cap_cmim through thick-oxide switches whose gates and inner nodes are driven actively from vcc. The fine bank has 11 bits of minimum lv nmos capacitors behind cap_cmim, with separate inner nodes for the dithered bits f0 to f2 and the static bits f3 to f10. `doc/oscillator.md` describes both banks and the tuning bench.

| Corner, temperature | fmin GHz | fmax GHz | Overlap (steps) | Fine span (steps) | Largest fine step kHz | Rating margin V | Drift (steps) | Headroom (steps) | Fine tail % | Coarse settling ns | Swing at iqdiv V |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, -40 C | 3.662 | 4.457 | 4.25 | 5.25 | 86.2 | 0.087 | 1.52 | 0.50 | 0.77 | 18.8 | 0.398 |
| tt, 125 C | 3.633 | 4.424 | 4.11 | 5.12 | 84.2 | 0.119 | 1.50 | 0.46 | 0.78 | 20.3 | 0.599 |
| slow, -40 C | 3.522 | 4.294 | 3.30 | 4.30 | 70.5 | 0.089 | 1.40 | 0.15 | 1.054 | 22.3 | 0.371 |
| slow, 125 C | 3.492 | 4.259 | 3.17 | 4.20 | 69.0 | 0.158 | 1.40 | 0.10 | 0.999 | 23.3 | 0.545 |
| fast, -40 C | 3.823 | 4.643 | 4.84 | 6.05 | 106.5 | -0.006 | 1.61 | 0.82 | 0.70 | 16.3 | 0.418 |
| fast, 125 C | 3.795 | 4.611 | 5.20 | 6.23 | 102.4 | 0.059 | 1.60 | 0.92 | 0.72 | 17.8 | 0.647 |

These figures are from the tuning bench in the clean-clone CI of commit f6847f1 (2026-12-21, extracted divider). The fast corner ran at 4.5 ps steps, because at 5 ps ngspice stops at 125 C. The bench loads the tank with the extracted divider, both outbufs with 0.3 pF on each pin, and the c2c converters on I and on the dummy, with div8 behind the one on I. Overlap is taken at every coarse transition and the fine step at every kind of carry. Drift is the move from -40 to 125 C at fixed codes, and the headroom is half the fine span less the band-search residual of 0.6 step and the drift. The fine tail is the share of a step still to come one reference cycle after the change, from a fine-bank transient. Coarse settling is the time until the tank stays within 0.05 step after the MSB transition.

Three figures miss their limits: the fine tail at slow and -40 C, the fine step at fast, and the rating margin at fast and -40 C. The larger coupling capacitor that holds the tail raised the fine step, and fvb at 0.71 vdd with the fast corner's swing puts 1.33 V on a fine capacitor's gate, so the three pull against each other (`doc/failures/dco_fine_tail.md`).

The tuning bench also prints every band's frequency at fine 0 and 2047 and band 0's frequency at each fine carry. The plot draws them from the same CI run at every corner and both temperature ends. Each band is a straight line between its two measured ends, so a band's curvature shows only in the band-0 dots.

![Coarse bands over the fine code at every corner](plots/tuning.png)

## Loop dynamics

The calibration targets give 2.0 MHz at the detector input jitter that the blocks bench estimates at tt (0.41 ps rms, with the 0.3 ps reference). The acquisition gear's factors were chosen with the sampled model for four times the tracking bandwidth, because the loop's latency of two reference cycles makes Kp x 4 and Ki x 16 six times as wide.

| Figure (model fitted to each corner's block benches) | tt | slow | fast | Limit |
|---|---|---|---|---|
| Tracking bandwidth (bandwidth_mhz) | 2.01 MHz | 1.34 MHz | 2.49 MHz | 1.4 to 2.6 MHz |
| Jitter peaking (peaking_db) | 0.70 dB | 0.83 dB | 0.63 dB | 1.0 dB |
| Acquisition over tracking bandwidth (gear_ratio) | 4.01 | 3.49 | 4.04 | 3.6 to 4.4 |
| Detector input jitter, estimate | 0.42 ps | 0.61 ps | 0.35 ps | |

These are from the blocks bench in the clean-clone CI of commit f6847f1 (2026-12-21, extracted divider and model). The bandwidth and the gear ratio miss their limits at slow, where bbpd's estimated noise (0.46 ps an edge) and the oscillator's raise the detector's input jitter. Three attempts on the gain targets are recorded in `doc/failures/loop_bandwidth_slow_detector_noise.md`. The first targets gave 1.22 MHz at slow and 1.66 MHz at tt, and 20 % higher targets gave 1.47 MHz at slow with the first banks and 1.37 MHz with the present ones on the schematic divider. The extracted divider gives 1.34 MHz. `doc/blocks.md` describes the fit.

## Jitter

ngspice's devices are silent in transient, so the jitter of I is an estimate. The oscillator's impulse sensitivity comes from 24 small charge kicks in one transient, its noise from .noise at eight bias points of the cycle, and refbuf, bbpd and the dividers from .noise. The reference is 0.3 ps rms white, and the bang-bang and delta-sigma share comes from the model.

| Integrated jitter of I, 10 kHz to 62.5 MHz (ps rms, estimate) | tt | slow | fast |
|---|---|---|---|
| Reference | 0.067 | 0.056 | 0.073 |
| refbuf | 0.004 | 0.005 | 0.004 |
| bbpd | 0.071 | 0.104 | 0.047 |
| Dividers | 0.019 | 0.025 | 0.011 |
| Oscillator, high-passed by the loop | 0.131 | 1.125 | 0.065 |
| Bang-bang and delta-sigma (model) | 0.076 | 0.086 | 0.077 |
| Total (jitter_rms_ps) | 0.181 | 1.135 | 0.134 |

These figures are from the blocks bench in the clean-clone CI of commit f6847f1 (2026-12-21, extracted divider and model). The limit of 2.0 ps applies at tt. The oscillator's share at slow rose from 0.32 to 1.04 ps with the present banks on the schematic divider, and it is 1.125 ps on the extracted divider. Its cause is not yet found.

The plot gives the phase noise of I by source at tt from the blocks bench's log and the phase noise table that it leaves beside the log, in the same CI run at tt (extracted divider and model). It gives 0.181 ps in all, with 0.131 ps from the oscillator. The legend gives each source's integrated jitter.

![Phase noise of I by source at tt](plots/phase_noise.png)

## Closed loop on transistors

The whole transistor loop cannot settle from a phase step in CI time (one time step costs about 20 ms of CPU, `doc/loop_swaps.md`), so the loop bench uses the specification's two-run form. The settling run has a behavioural oscillator and divide-by-32 fitted to the corner, with refbuf, bbpd and the logic as built and joined as pll_core joins them, and runs 800 reference cycles from a 20 ps step. When it misses lock the bench prints locked = 0 and stops, because the transistor runs start from its lock state. It is locked when over its last 64 cycles the mean fb period lies within 2 ppm of the reference's, no run of equal decisions is longer than 16, and the phase error from the detector's flip point stays within 3 ps. Two closed transistor runs then start from the settling run's end in lock and differ only in a reference step of +20 or -20 ps at the same edge. Half the difference of their tank crossings is the loop's response, and the model is compared on the same difference.

| Figure | tt | slow | fast | Run |
|---|---|---|---|---|
| Divider simulated | extracted | extracted | extracted | |
| Locked | 1 | 1 | 1 | settling run and both transistor runs |
| Time step | 5 ps | 5 ps | 2.5 ps | every run of the bench |
| Lock codes, coarse and fine | 15, 1059.2 | 8, 821.5 | 24, 1117.6 | settling run's end |
| Detector flip point behind div8 | 47.4 ps | 71.6 ps | 33.5 ps | detector bisection at the bench's time step |
| Settling: longest run in the last 64 cycles | 8 | 6 | 6 | settling run |
| Settling: worst phase error in the last 64 cycles | 0.75 ps | 0.80 ps | 1.44 ps | settling run |
| Settling: mean fb period error | -0.04 ppm | 0.06 ppm | 0.05 ppm | settling run |
| Tank cycles in every fb period | 32 | 32 | 32 | both transistor runs |
| Response to the 20 ps step after 12 cycles | 0.346 ps | 0.407 ps | 0.391 ps | transistor runs |
| Model's response | 0.386 ps | 0.402 ps | 0.354 ps | model, same start and steps |
| Model agreement (model_error_pct) | 18.3 % | 6.8 % | 16.2 % | transistor runs against the model |
| Least rating margin of any device of the IP | -0.099 V | -0.010 V | -0.182 V | both transistor runs, in bbpd's kit latch at tt and fast and its input device m2 at slow |
| CPU time of the two transistor runs | 2078 s | 2108 s | 4027 s | |
| Wall time of the bench | 2266 s | 2322 s | 3824 s | |

Every column is from the loop bench in the clean-clone CI of commit c73c3fa (2026-12-21, extracted divider). The wall time includes the sweep for the lock codes. The agreement moves by several points between netlists that are the same circuit: the CI of commit f6847f1, whose netlist merged the parallel fingers, gave 12.8 % at tt and 13.5 % at slow, and `LOOP_STEP=2.5e-12 signoff sim` at fast on that commit gave 16.2 %. The first runs on the extraction, with Magic's netlist as written, gave 15.5 % at tt (commit c771ae3), 11.25 % at slow (commit ff234d3) and 266 % at fast (commit 876936d). At slow on the schematics it was 17.1 % (response 0.369 ps against 0.351 ps, 2026-12-20). The figure is the RMS of the per-cycle difference over the first 12 cycles, where each step of the bang-bang staircase is about 0.05 ps, so one decision that falls a cycle earlier or later moves it by several points.

At fast the loop bench runs at 2.5 ps in every run of the corner's chain (the sweep, the anchor, the flip point and the pair), and tt and slow stay at 5 ps (`benches/loop.py`). The 5 ps step was the cause of the misses at fast. In the CI of f6847f1 the two transistor runs at fast took different time points after the reference step (32385 against 32338), and because trap reads the tank low by an amount that depends on the step, their tanks drew apart by about 9 fs at each fb edge before the codes parted. The response fell to 0.024 ps against the model's 0.354 ps, the sign test failed, and that run gave locked 0 and a model error of 449 %. At 2.5 ps the pair took 64247 and 64253 points, the quiet response was -0.002 ps, and the response rose in the bang-bang staircase that the model predicts, one cycle ahead of it. That one-cycle advance is not explained, and it makes most of the 16.2 %. The six runs at fast are recorded in `doc/failures/loop_model_agreement_fast.md`.

| Figure on the schematic divider (record) | tt | fast |
|---|---|---|
| Lock codes, coarse and fine | 15, 1075 | 24, 1078 |
| Response to the 20 ps step after 12 cycles | 0.367 ps | 0.417 ps |
| Model's response | 0.385 ps | 0.353 ps |
| Model agreement (model_error_pct) | 11.5 % | 20.8 % |
| Least rating margin of any device of the IP | -0.098 V | -0.182 V |
| Wall time of the bench on 2 cores | 929 s | 1044 s |

These records are from the loop bench at each corner (`signoff sim`, 2026-12-20, schematics) with the present banks, gain targets and div8. With the first banks the model agreement at fast was 11.5 %.

The extraction moved the tank. In the first runs on the extraction the lock code at tt went from fine 1075 on the schematics to 1057.5, and at fast from 1078 to 1051 in the same band, both at 5 ps. At equal codes the extracted tank therefore runs about 0.96 MHz (240 ppm) lower at tt and 1.6 MHz (400 ppm) lower at fast, because the drawn wiring carries more capacitance than the schematics' estimated loads (`doc/layout.md`). The time step moves the code as well. In the CI of f6847f1 the fast corner locked at fine 1052.3 at 5 ps, and at 2.5 ps it locks at 1117.6, because trap at 5 ps reads the tank about 0.1 % slower (`doc/loop_swaps.md`).

The halving study of the time step is pending. At slow on the first extraction runs, halving the step from 5 to 2.5 ps moved the response by 0.3 % (0.398 to 0.397 ps) but the model agreement from 11.25 % to 18.4 % (`doc/loop_swaps.md`), so it is not shown that 5 ps moves every figure at tt and slow by less than 10 %. The 2.5 ps step at fast has not been halved again.

With the loop's sign reversed (tests/faults/reversed_sign.patch, `signoff sim` at tt on a patched copy, 2026-12-20) the settling run misses lock, with a worst phase error of 158.4 ps, a period error of -37 ppm and a run of 64 equal decisions over its last 64 cycles, and locked is 0. The bench then stops, after 13 minutes in place of 25.

div8 joins the count of 8 within 5 clocks from every one of its 16 start states at tt, slow and fast (div8 bench in the clean-clone CI of f6847f1, 2026-12-21, schematics, `doc/div8.md`). The bench holds div8, the code buffers and bbpd and no part of the divider.

## Quadrature outputs

The iq bench drives the divider from the oscillator's own tank at the loop bench's lock codes, with every load of the loop on I and Q. It takes the phase and duty cycle at the crossings of the differential signals over 16 or more settled cycles of I, untrimmed, at ten mismatch samples a corner. `doc/iq.md` describes the bench.

| Figure over ten samples, extracted divider | tt | slow | fast | Limit |
|---|---|---|---|---|
| I-to-Q error (iq_error_deg) | 0.140 to 1.071 deg | 0.292 to 1.958 deg | 0.096 to 0.417 deg | at most 2.0 deg |
| Duty cycle of I and Q | 49.933 to 50.018 % | 49.878 to 50.043 % | 49.969 to 50.046 % | 48 to 52 % |
| Tank frequency | 3.9968 to 4.0090 GHz | 3.9982 to 4.0062 GHz | 3.9953 to 4.0070 GHz | |
| Lock codes of the run, coarse and fine | 15, 1058 | 8, 819 | 24, 1051 | |
| CPU time a sample | 51 to 65 s | 52 to 64 s | 76 to 92 s | |

These figures are from the iq bench in the clean-clone CI of commit c73c3fa (2026-12-21). The I-to-Q error is met at every corner, and sample 9 is the worst at each, with 0.042 degrees to spare at slow. The same samples on Magic's netlist before its couplings under 0.1 fF were grounded gave 0.151 to 1.064, 0.317 to 1.950 and 0.091 to 0.415 degrees (`signoff sim` at each corner, 2026-12-21). The CI of commit f6847f1, whose netlist also merged the parallel fingers, gave 2.029 degrees at slow in sample 3, because the kit draws mismatch once an instance (`doc/failures/extraction_solver_cost.md`). The extracted cell is better matched than the schematics with their estimated wire loads, which gave a worst sample of 1.44 deg at tt, 2.92 deg at slow (three of ten samples over 2.0 deg) and 0.54 deg at fast.

The bench takes its lock codes from the loop bench on the extraction: 15 and 1058 at tt (55.13 kHz a code), 8 and 819 at slow (50.30 kHz a code) and 24 and 1051 at fast (58.95 kHz a code). At the schematic loop's codes (15 and 1075 at tt, 8 and 822 at slow, run of commit c771ae3) the extraction gave 0.152 to 1.070 deg at tt and 0.315 to 1.951 deg at slow.

| Figure on the schematic divider (record) | tt | slow | fast | Limit |
|---|---|---|---|---|
| I-to-Q error, worst sample | 1.44 deg | 2.92 deg | 0.54 deg | at most 2.0 deg |
| Least duty cycle (duty_min_pct) | 49.92 % | 49.82 % | 49.97 % | at least 48 % |
| Greatest duty cycle (duty_max_pct) | 50.05 % | 50.19 % | 50.02 % | at most 52 % |

The schematic rows are from `signoff sim` of the iq bench at tt, slow and fast before commit c771ae3 (2026-12-21). On the schematics the I-to-Q error missed its limit at slow in three of ten samples, where the tank's swing is lowest (0.50 V peak to peak against 0.90 V at tt). With nominal devices the schematic error is 0.016 deg at tt.

Deterministic jitter of I at slow (dj_slow) is pending. The loop bench's 64-cycle jitter run in lock at slow is made only with LOOP_JITTER=1, outside CI. Its runs at 5 ps and at 2.5 ps on the extracted divider missed the lock rule, because the tank drifts by about -0.37 ppm a cycle at a fixed code, and gave no figure (`doc/failures/loop_jitter_run_drift.md`).

## Quadrature monitor

The monitor reads the skew of Q against I at iqdiv's outputs as a 6-bit code, so that you can check a part's quadrature in the field. Two CML XOR cells of I and Q feed a 750 ohm rppd load, whose level falls by about 3.6 mV a degree of skew, and an emitter follower with an rppd and cap_cmim low-pass filters it. A 64-tap rppd string between two replicas of the filtered load sets the threshold, a transmission-gate tree picks the tap, and a sense amplifier clocked by ref_clk compares the two. `doc/monitor.md` describes the cells and the bench.

You start a search by writing 1 to bit 15 of the monitor register (address 12), whose bits [7:0] set the wait for each step in reference cycles. The logic then finds the code bit by bit from bit 5 down, with mon_en high, and you read the result in register 15. The code reads (code - 32) x 0.5 degrees of Q's skew, late positive, from -16 to +15.5 degrees. The filter needs about 200 ns after mon_en rises, and a wait of 64 cycles a step is suggested, because the tap line's settling was estimated and not simulated. With mon_en low no tail of the monitor carries current, and I and Q see the same load in both states.

| Figure (untrimmed, nominal devices) | tt | slow | fast | Limit |
|---|---|---|---|---|
| Skew swept | -9.06 to +9.08 deg | -15.81 to +15.66 deg | -9.30 to +9.33 deg | at least 8 deg either way |
| Worst error of the code (error_deg) | 1.130 deg | 3.218 deg | 1.329 deg | at most 2.5 deg |

The figures are from the monitor bench in the clean-clone CI of commit f6847f1 (2026-12-21), with the schematic monitor on the extracted divider. The code reads low by about 1 degree at tt and by about 2.5 degrees at slow, so the row is met at tt and fast and missed at slow. Three attempts on the offset are recorded in `doc/failures/monitor_offset.md`, and its cause at 125 C is not found. Enabling the monitor moved the divider's I-to-Q error by less than 0.004 degree at tt.

The monitor is not yet in pll_core nor among the oscillator's loads in the other benches, because the operating point of the whole cell does not converge (`doc/failures/monitor_operating_point.md`). That place is pending, and the figures of every other bench are without the monitor.

## Power

| Block | vcc mA | vdd mA |
|---|---|---|
| dco, at its own pins | 0.21 | 0.03 |
| dco core through the coil's centre tap, the rest of the total | about 3.7 | |
| Quadrature divider cell (iqdiv, div2 and the dummy's div2) | 6.11 | |
| outbuf, each | 2.80 | |
| c2c on I and the dummy's c2c, each | 0.10 | 0.14 |
| div8 | | 0.09 |
| bias | 0.29 | |
| refbuf, bbpd, code buffers | | 0.02 |

The total is 40.7 mW at tt and 34.6 mW at slow, from the loop bench's transistor runs in the clean-clone CI of f6847f1 (2026-12-21), and 52.2 mW at fast, from the loop bench's run at 2.5 ps on the same commit, all on the extracted divider with 0.3 pF on every output pin. The block currents in the table are from the run at tt. The limit of 50 mW applies at tt.

The logic is not in these figures. OpenSTA on the routed and extracted logic gives 10.65 mW at 125 MHz and typical with every input held, of which the clock tree takes 5.29 mW and the clock pins of 817 flip-flops 5.36 mW, and 23.9 mW with inputs toggling in 10 % of cycles (`doc/flow.md`). That is pending against the architecture's budget of 1 mW for the logic. Gating the clocks of the parts that idle in tracking saved 1.7 mW at the clock-tree stage (`doc/failures/logic_power_clock_gating.md`), so the budget also needs fewer flip-flops clocked in tracking. With the 10.65 mW of held inputs added, the total at tt would be 51.4 mW, over the power row's limit.

## Ratings

No device on the tank may exceed its rated voltage (the tuning bench's rating_margin_v). The loop bench checks every device of the IP in its transistor runs (ip_rating_margin_v) against the process specification's ratings: npn13G2 Vce 1.4 V, Vcb 3.8 V and reverse Vbe 1.0 V, thin-oxide MOS 1.32 V and thick-oxide MOS 3.63 V on every terminal pair, cap_cmim 15 V. outbuf, div2 and c2c carry collector resistors in their current sinks to hold Vce under 1.4 V at fast. div8 is drawn from pass-gate flip-flops with no floating stack node, because the kit's flip-flops pushed an inner node 0.22 V past the rails. div8's margin at fast is only 2 to 5 mV (`benches/div8_rating.py`).

The least margin of the IP is in bbpd, whose kit NOR latch has a floating stack node that the sense amplifier's edges push to 1.42 V at tt (loop bench in the clean-clone CI of f6847f1) and 1.50 V at fast (loop bench at 2.5 ps on the same commit), both on the extracted divider. At slow the worst device is bbpd's input device m2, at 1.33 V from drain to bulk. A latch without a series stack was tried and not kept. Its worst device became the input device's drain, which fb's edge lifts 0.2 V above vdd, and the model error at fast doubled (`doc/failures/bbpd_latch_rating.md`).

## Logic

The logic bench runs pll_logic in Icarus under cocotb around the typical model plant. None of its 28 cases fails, the calibration failure and monitor search cases among them, and the reset test finds no unknown output (signoff sim of the logic bench, 2026-12-21). The logic is placed and routed by the kit's stock OpenROAD flow, which fills every metal to the kit's density rules, and a KLayout script then fills Activ (`doc/flow.md`). The figures below are from the flow's run at commit 160a63f with its steps after the final report run again on the filled copy (2026-12-21), routed and extracted, read by the flow bench.

| Figure | slow (1.08 V, 125 C) | fast (1.32 V, -40 C) | Limit |
|---|---|---|---|
| Setup slack (flow_setup) | 0.149 ns | 0.378 ns | at least 0 |
| Hold slack (flow_hold) | 0.299 ns | 0.117 ns | at least 0 |
| Routing and antenna violations | 0 | | none |
| KLayout DRC items of the filled layout | 0 | | none |

| Size of the routed logic | Value |
|---|---|
| Standard cells without fill | 9348 |
| Flip-flops | 817 |
| Cell area | 130435 um^2 |
| Utilisation | 48 % |

Before the fill the layout broke 13 density rules. The worst setup path is the register read, from reg_addr through the read multiplexer to reg_rdata.

## Layout

The quadrature divider (iqdiv with the feedback div2 on I and the dummy's div2 on Q) is drawn as one 111 by 114 um cell, mirrored about the I/Q axis, by `layout/quadrature_divider.py`. `signoff run signoff/quadrature_divider.toml` gives zero DRC errors and an LVS match (SIGNOFF PASS, 2026-12-21). The extracted cell driven from a tank replica gives 0.041, 0.042 and 0.027 deg of I-to-Q error at tt, slow and fast with nominal devices. The extraction adds 13.7 to 15.4 fF of wiring to each of I and Q against the schematics' 8 fF estimate. Since commit c771ae3 the models configuration, pll_core and every bench simulate this extraction through the configuration's cell entry, with the dummy's converter outside the cell. Since commit f6847f1 each coupling under 0.1 fF in it is replaced by the same capacitance from each of its nets to ground. `doc/layout.md` has the floorplan, the matching and the wiring of every net.

![Layout of the quadrature divider](plots/layout.png)

## Plots

`doc/plots/plots.py` (`make plots`) draws the tuning, cold-start and phase-noise plots from the logs of a signoff run, and `doc/plots/layout.py` draws the layout. The PNGs are generated files committed beside their generators, and `doc/plots/README.md` names the run behind each one.

## Corner crossings

Every block's shortest bench was also run at slow and cold, fast and hot at low supply, and with the passives against the transistors (`make crossings`, outside CI, schematics). Every block works at every crossing and holds its rows. `doc/crossings.md` gives the tables.

## Bench cost

Every bench runs its independent decks side by side, each ngspice process on one thread. In a whole signoff run the ngspice processes of all benches share one slot a core (`python/aegquadclock/cores.py`), and a bench that lowers its priority waits for its slots behind the others. The loop bench keeps the normal priority, because each of its runs waits for the one before. The blocks and iq benches run at niceness 10 and the tuning bench at 19. `.ci/run` starts twelve bench runs at once, so that the loop bench starts at every corner together with the tuning runs.

| Bench | Runs in CI | Processes a run | Wall time a run | CPU time a run | Run |
|---|---|---|---|---|---|
| tuning | every corner, both temperature ends | up to 4 | 82 to 103 min | 39 to 47 min | clean-clone CI of c73c3fa, 2026-12-21 |
| loop | every corner | up to 3 | 38 min at tt and 39 min at slow (5 ps), 64 min at fast (2.5 ps) | the transistor pair alone 35 min at tt and slow, 67 min at fast | the same |
| blocks | every corner | up to 4 | 54 to 57 min | 37 to 42 min | the same |
| iq | ten samples at every corner | 1 | | 51 to 92 s a sample, 33 min in all | the same |
| monitor | every corner | 1 at a time | | 11 to 12.5 min a corner | the same |
| flow | once | 2 threads | about 45 min, started before the tests | | the same |
| div8 | every corner | 1 | under 2 min | under 2 min | signoff sim at tt |
| logic | once | 1 | 3.5 min | the same | clean-clone CI of cde89dc |

The clean-clone CI of commit cde89dc (2026-12-21, nothing else on the machine) passed in 79 min. It gave SIGNOFF OPEN for aegquadclock, whose benches took 67 min and whose faults took 10 min, and SIGNOFF PASS for the drawn divider beside it. The loop runs ended after 28 to 32 min, so the tuning decks, which wait behind everything else, set the end of the run. No clean-clone CI has run since every bench moved to the extracted divider and the monitor bench was added, so the whole run's time on the present benches is not known.

An earlier clean-clone CI of 2026-12-21 (commit a756535, before the core slots and the iq bench) passed with SIGNOFF OPEN in 99 min, of which signoff took 96 min (86 min of benches and 11 min of faults). Other work shared the machine during that run, so its times are long. It ran the benches at the priorities above but without the core slots, and up to 45 processes shared the 8 cores. The CPU time of a deck then rose by 35 to 45 % over a run on a quieter machine (the tuning decks took 6.2 to 6.8 s of CPU a simulated ns against 4.5), which is why the slots hold the ngspice processes to one a core.

In the run of cde89dc the benches' CPU time added up to some 510 core-minutes (tuning 196, loop 132, blocks 85, flow 69, iq 22, div8 and logic 9). The faults then rerun the loop bench at tt up to its settling run, the blocks bench at tt and the logic bench. On 8 cores that sum alone takes over 60 minutes, so CI stays over the 40-minute aim with the present benches. A 10 ps step, which would have halved the tuning bench, stops the oscillator's decks at tt and at fast (`doc/failures/tuning_fast_hot_timestep.md`).

The clean-clone CI of commit d156c1e (2026-12-21), the first with the drawn divider's extraction in every bench, did not pass. The loop bench took 78, 80 and 100 CPU minutes at tt, slow and fast, and its transistor runs held six core slots for over 45 minutes, so the blocks bench stopped at its 60-minute time-out at every corner and the tuning runs at tt and at fast and -40 C were still in their first stage after 81 minutes. The time-outs were raised to cover that wait (`doc/failures/ci_bench_timeouts.md`), and the runs below followed.

The clean-clone CI of commit c73c3fa (2026-12-21) ran every bench on the present design. aegquadclock gave SIGNOFF OPEN: its benches took 103 min and its three faults 16 min, and every row that failed stands in `signoff/pending`. The drawn divider's run beside it failed, because the layout fault's rebuild (`make layout`) also ran the extraction, which refuses a layout that fails LVS, so the fault never reached the LVS check. The extraction is now its own target (`make extracted`), and `signoff run signoff/quadrature_divider.toml` then gave SIGNOFF PASS with the fault caught (2026-12-21, on the next commit). The whole CI run took 120 min, at the 120-minute limit, with one scratch ngspice run at the lowest priority beside it for 37 minutes (12 minutes of CPU). Its benches used some 750 core-minutes (tuning 259, loop about 205 with 67 minutes for the pair at fast at 2.5 ps, blocks 117, flow about 90, monitor 35, iq 33), so the 8 cores were busy for nearly all of the run. Keeping every finger of the extraction, for the sake of its mismatch, and the 2.5 ps step at fast added some 150 core-minutes to the CI of f6847f1, and the bench time must come down by at least a fifth before CI has a safe margin. No whole CI has run on the commit with the separate extraction target.
