# aegquadclock datasheet

aegquadclock multiplies a 125 MHz reference by 32 in an npn13G2 LC oscillator and divides the 4.0 GHz tank by two in CML, which gives 2.0 GHz I and Q clocks on four 0.3 pF pins. The loop is an integer-N bang-bang digital PLL. A sense-amplifier flip-flop compares the divided clock with the reference, and the logic (pll_logic, SystemVerilog at the reference clock) moves an 11-bit MOS-capacitor fine bank through a first-order delta-sigma modulator and sets the 5-bit cap_cmim coarse bank. The logic starts the oscillator, finds the band, measures the fine bank's gain, rescales its own loop gains from it, and pulls the loop into lock without help. A self-test monitor compares I with Q and gives their skew as a 6-bit code to the logic.

The quadrature divider (iqdiv with the feedback div2 on I and the dummy's div2 on Q) is drawn, and every bench that holds it simulates its extraction in place of the schematics, with each coupling under 0.1 fF replaced by the same capacitance from each of its nets to ground (`doc/failures/extraction_solver_cost.md`). A run that draws no mismatch simulates the extraction's identical parallel fingers as one instance with m, which is the same circuit, and every mismatch sample keeps every finger, because the kit draws mismatch once an instance (`python/aegquadclock/spicerun.py`). The other blocks are simulated from their schematics with the kit's junction areas and estimated wire loads (cparasitic). Unless another run is named, the figures below are from the clean-clone CI of commit ba0b645 (2026-12-24), whose spec stage ran every bench at every corner and both temperature ends. That CI was stopped after its spec stage, so the fault runs, div8's join and the quadrature divider's own configuration are given from the earlier runs named with them. Every figure names the run that made it and whether it comes from the model, the schematics or the extracted divider. Loop dynamics and cold start are model figures, and jitter and phase noise are estimates from simulated sensitivities and device noise. "signoff sim" below means `signoff sim signoff/aegquadclock.toml BENCH --corner CORNER`.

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
| 12 | monitor | RW | 0x0040 | [7:0] settling time of a search step in reference cycles. Write [15] = 1 to start a search. The first step uses the settling time held before the write that starts the search, so write a new settling time in a write of its own first. Read [15] busy (mon_en), [14] done |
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
| Blocks bench, clean-clone CI of ba0b645 (2026-12-24, model fitted on the extracted divider) | 36.0 us | 36.2 us | 36.8 us |

The logic bench (`benches/logic.py`, the logic in Icarus under cocotb around the typical model plant) locks from cold in 31.5 to 36.2 us at references of 121.9, 125 and 128.1 MHz and at six targets across one band. All 28 of its cases pass, the monitor search cases among them, and the reset test finds no unknown output (logic bench in the clean-clone CI of ba0b645, 2026-12-24). `doc/model.md` lists the cases.

The plot follows one cold start through every step of the sequence. It is a model run: the logic in Icarus around the plant, with the plant built from the figures that the blocks bench printed at tt in the clean-clone CI of 94275cd (2026-12-22, extracted divider) and seed 1. Because the bench prints only its two end bands, the plot's plant spreads the bands between them by the tank's capacitance law, so this start locks after 33.6 us, where the bench's own cold starts differ by a few microseconds. The phase error is taken from the detector's flip point and folded into one reference period.

![Cold start at tt: codes and phase error](plots/lock.png)

## Results

The table holds every row of the specification and the project's own rows, with the worst figure at each corner and its margin to the limit. A negative margin is a miss. Rows that are not met or not yet measured stand in `signoff/pending` with their reasons, and CI prints them. Each row's run is given in the section named in the last column.

| Row | Limit | tt | slow | fast | Least margin | Source | Section |
|---|---|---|---|---|---|---|---|
| Lowest frequency (range_low) | at most 3.90 GHz | 3.652 GHz | 3.513 GHz | 3.812 GHz | 0.088 GHz (fast, -40 C) | extracted divider | Oscillator tuning |
| Highest frequency (range_high) | at least 4.10 GHz | 4.407 GHz | 4.242 GHz | 4.594 GHz | 0.142 GHz (slow, 125 C) | extracted divider | Oscillator tuning |
| Band overlap (band_overlap) | at least 0.25 step | 4.09 | 3.18 | 5.12 | 2.93 steps (slow, 125 C) | extracted divider | Oscillator tuning |
| Fine span (fine_span) | at least 2.0 steps | 5.09 | 4.18 | 6.17 | 2.18 steps (slow, 125 C) | extracted divider | Oscillator tuning |
| Largest fine step (fine_step) | at most 100 kHz | 85.7 kHz | 69.9 kHz | 107.0 kHz | -7.0 kHz (fast, -40 C), pending | extracted divider | Oscillator tuning |
| Tank rating margin (tank_rating) | at least 0 V | 0.083 V | 0.017 V | 0.041 V | 0.017 V (slow, 125 C), met | extracted divider | Oscillator tuning |
| Fine headroom (project) | at least 0 steps | 0.54 | 0.16 | 0.92 | 0.16 step (slow, 125 C) | extracted divider | Oscillator tuning |
| Fine tail (project) | at most 1 % | 0.781 % | 1.008 % | 0.715 % | -0.008 % (slow, -40 C), pending | extracted divider | Oscillator tuning |
| Coarse settling (project) | at most 100 ns | 20.5 ns | 23.0 ns | 18.0 ns | 77.0 ns (slow, 125 C) | extracted divider | Oscillator tuning |
| Swing at iqdiv (project) | at least 0.3 V | 0.414 V | 0.392 V | 0.429 V | 0.092 V (slow, -40 C) | extracted divider | Oscillator tuning |
| div8 join from 16 start states (project) | at most 5 clocks | 5 | 5 | 5 | 0 | schematics | Closed loop on transistors |
| Lock at typical (lock_tt) | locked | 1 | | | met | extracted divider, two-run form | Closed loop on transistors |
| Lock at every corner (lock_corners) | locked | 1 | 1 | 1 | met | extracted divider, 5 ps steps | Closed loop on transistors |
| Model agreement (model_agreement) | at most 20 % | 5.8 % | 15.1 % | 6.4 % | 4.9 % (slow) | the same, against the model on the bank's measured fine steps | Closed loop on transistors |
| Device ratings of the IP (project) | at least 0 V | -0.101 V | -0.008 V | -0.183 V | -0.183 V (fast), pending | the same | Ratings |
| Deterministic jitter at slow (dj_slow) | at most 6 ps | | 0.308 ps | | 5.69 ps | extracted divider, 64-cycle jitter run in lock, 5 ps steps | Quadrature outputs |
| Power at typical (power) | at most 50 mW | 42.9 mW without the logic. With the routed logic 51.4 mW (inputs held) to 64.3 mW (10 % input activity), so the whole PLL misses 50 mW with the logic | 36.9 mW | 50.3 mW | 7.1 mW (tt) without the logic, -1.4 mW with inputs held and -14.3 mW at 10 % input activity, pending | extracted divider, and OpenSTA on the routed logic | Power |
| Power of the logic (project) | at most 2 mW | 8.41 mW | | | -6.41 mW (tt), pending | routed and extracted logic, inputs held | Power |
| Cold start to lock (lock_time) | at most 60 us | 36.0 us | 36.2 us | 36.8 us | 23.2 us (fast) | model, fitted on the extracted divider | Start-up and calibration |
| Tracking bandwidth (bandwidth) | 1.4 to 2.6 MHz | 2.01 MHz | 1.45 MHz | 2.47 MHz | 0.05 MHz (slow) | model, fitted on the extracted divider | Loop dynamics |
| Bandwidth within 15 % (stretch) | 1.7 to 2.3 MHz | 2.01 MHz | 1.45 MHz | 2.47 MHz | -0.25 MHz (slow), gates nothing | model, fitted on the extracted divider | Loop dynamics |
| Jitter peaking (peaking, and peaking_tt) | at most 1.0 dB | 0.70 dB | 0.79 dB | 0.64 dB | 0.21 dB (slow) | model, fitted on the extracted divider | Loop dynamics |
| Acquisition over tracking bandwidth (project) | 3.6 to 4.4 | 4.00 | 3.571 | 4.07 | -0.029 (slow), pending | model, fitted on the extracted divider | Loop dynamics |
| Integrated jitter of I (jitter) | at most 2.0 ps rms at tt | 0.176 ps | | | 1.824 ps | estimate, extracted divider and model | Jitter |
| Jitter of 1.5 ps (stretch) | at most 1.5 ps rms at tt | 0.176 ps | | | 1.324 ps | estimate, extracted divider and model | Jitter |
| I-to-Q error (iq_error) | at most 2.0 deg | 0.709 deg, 1.355 deg over 40 samples at 125 C | 1.200 deg, the same over 40 samples | 0.327 deg | 0.645 deg (tt and 125 C, 40 samples), met | extracted divider, ten samples, and 40 at slow and at tt and 125 C | Quadrature outputs |
| Least duty cycle (duty_low) | at least 48 % | 49.895 % | 49.847 % | 49.944 % | 1.847 % (slow) | extracted divider, ten samples | Quadrature outputs |
| Greatest duty cycle (duty_high) | at most 52 % | 50.053 % | 50.059 % | 50.050 % | 1.941 % (slow) | extracted divider, ten samples | Quadrature outputs |
| Quadrature monitor (monitor) | at most 2.5 deg | 1.627 deg | 2.277 deg | 1.228 deg | 0.223 deg (slow), met | schematic monitor on a tank replica and the extracted divider, nominal devices | Quadrature monitor |
| Monitor in pll_core (project) | built | | | | pending | not yet joined | Quadrature monitor |
| Logic bench (logic_bench) | no failed case | 0 of 28 | | | met | model with the logic in Icarus | Logic |
| Reset test (logic_reset) | no unknown output | 0 | | | met | Icarus | Logic |
| Setup slack of the routed logic (flow_setup) | at least 0 ns | | 0.193 ns | 0.378 ns | 0.193 ns (slow) | routed and extracted logic | Logic |
| Hold slack of the routed logic (flow_hold) | at least 0 ns | | 0.173 ns | 0.113 ns | 0.113 ns (fast) | routed and extracted logic | Logic |
| Routing and DRC violations (flow_violations) | none | 0 | | | met | routed logic with metal and Activ fill | Logic |

The tuning figures are the worse of the two temperature ends at each corner. The flow's rows are timed at the flow's own slow and fast Liberty corners with a 5 % derate, and signoff files them under tt. Every figure in the table is from the clean-clone CI of commit ba0b645 (2026-12-24), and the flow's slack at each of its corners is from its reports in the same run, with three exceptions. The logic's power is from the flow in the CI of 94275cd (2026-12-22). div8's join is from the div8 bench in the CI of 6117922 (2026-12-23). The I-to-Q error over 40 samples is from `signoff sim` of the iq bench with 40 samples at slow, and at tt and 125 C, on the circuits of ba0b645 (2026-12-23). The rows still pending are the fine tail at slow, the fine step at fast, the device ratings of the IP, the acquisition gear at slow, the monitor's place in pll_core, the power with the logic, the logic's power, the halving study of the loop bench's time step, the tank's drift at a fixed code in the benches' decks (deck_drift), the amplitude calibration, which is not built, and the cost of CI (ci_cost).

## Oscillator tuning

The coarse bank switches 2^k units of cap_cmim through thick-oxide switches whose gates and inner nodes are driven actively from vcc. The fine bank has 11 bits of minimum lv nmos capacitors behind cap_cmim, with separate inner nodes for the dithered bits f0 to f2 and the static bits f3 to f10. `doc/oscillator.md` describes both banks and the tuning bench.

| Corner, temperature | fmin GHz | fmax GHz | Overlap (steps) | Fine span (steps) | Largest fine step kHz | Rating margin V | Drift (steps) | Headroom (steps) | Fine tail % | Coarse settling ns | Swing at iqdiv V |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, -40 C | 3.652 | 4.439 | 4.26 | 5.27 | 85.7 | 0.095 | 1.46 | 0.58 | 0.746 | 18.5 | 0.414 |
| tt, 125 C | 3.625 | 4.407 | 4.09 | 5.09 | 82.5 | 0.083 | 1.41 | 0.54 | 0.781 | 20.5 | 0.640 |
| slow, -40 C | 3.513 | 4.277 | 3.27 | 4.27 | 69.9 | 0.085 | 1.37 | 0.17 | 1.008 | 21.5 | 0.392 |
| slow, 125 C | 3.484 | 4.242 | 3.18 | 4.18 | 67.8 | 0.017 | 1.33 | 0.16 | 1.0002 | 23.0 | 0.602 |
| fast, -40 C | 3.812 | 4.625 | 5.44 | 6.43 | 107.0 | 0.041 | 1.59 | 1.02 | 0.677 | 16.0 | 0.429 |
| fast, 125 C | 3.786 | 4.594 | 5.12 | 6.17 | 100.7 | 0.059 | 1.57 | 0.92 | 0.715 | 18.0 | 0.675 |

These figures are from the tuning bench in the clean-clone CI of commit ba0b645 (2026-12-24, extracted divider), where every corner gave its figures at both temperature ends. The bench runs the bank deck on KLU and runs it again on the default solver when KLU's operating point fails, which happened at fast and 125 C. The fast corner runs at 4.5 ps steps, because at 5 ps ngspice stops at 125 C. The bench loads the tank with the extracted divider, both outbufs with 0.3 pF on each pin, and the c2c converters on I and on the dummy, each loaded by a kit capacitor of div8's clock-pin size in place of div8. The bands come from the bank's bit capacitances: 13 coarse codes are simulated at fine 0 and 2047, and every other band is the sum of its bits in 1/f^2 within its tail group. The codes checked against their sums missed by at most 0.0046 coarse step (fast, 125 C), against the bench's limit of 0.02 (`doc/oscillator.md`). The fine step is taken at every kind of carry of the highest band, and overlap at every coarse transition. Drift is the move from -40 to 125 C at fixed codes in the bands nearest 3.9, 4.0 and 4.1 GHz, and the headroom is half the fine span less the band-search residual of 0.6 step and the drift. The fine tail is the share of a step still to come one reference cycle after the change, from a fine-bank transient driven at the swing measured at band 16. Coarse settling is the worse of the two directions of the MSB transition, each against its own run's settled end.

Since the clean-clone CI of f6847f1 (2026-12-21) some figures moved with the method and not with the design. The drift codes are now the bands nearest their targets (the earlier blend picked bands up to two steps away), so drift fell by up to 0.05 step and headroom rose. The bank transient is now driven at the measured swing (the earlier drive was 6 to 8 % low), so the fine tail at slow and -40 C fell from 1.054 % to 1.008 % in the CI of 94275cd. The largest fine step at fast and -40 C, at the carry 127 to 128, read 107.8 kHz in the CI of 94275cd against 106.5 kHz in that run.

Two figures miss their limits. The fine tail at slow reads 1.008 % at -40 C and 1.0002 % at 125 C. The largest fine step at fast reads 107.0 kHz at -40 C, at the carry 31 to 32, and 100.7 kHz at 125 C. The larger coupling capacitor that holds the tail raised the fine step, so the two pull against each other (`doc/failures/dco_fine_tail.md`). The tank's rating margin is met at every corner since the tail moved to vbd. At fast and -40 C, where a fine capacitor's gate set the margin at -0.005 V in the CI of 94275cd, it reads 0.041 V, and the least margin is now 0.017 V at slow and 125 C, on the core transistor Q1's Vce.

The tuning bench also prints every band's frequency at fine 0 and 2047 and band 0's frequency at each fine carry. The plot draws them at every corner and both temperature ends from the run that `doc/plots/README.md` names. Each band is a straight line between its two ends, so a band's curvature shows only in the band-0 dots.

![Coarse bands over the fine code at every corner](plots/tuning.png)

## Loop dynamics

The calibration targets give 2.0 MHz at the detector input jitter that the blocks bench estimates at tt (0.41 ps rms, with the 0.3 ps reference). The acquisition gear's factors were chosen with the sampled model for four times the tracking bandwidth, because the loop's latency of two reference cycles makes Kp x 4 and Ki x 16 six times as wide.

| Figure (model fitted to each corner's block benches) | tt | slow | fast | Limit |
|---|---|---|---|---|
| Tracking bandwidth (bandwidth_mhz) | 2.01 MHz | 1.45 MHz | 2.47 MHz | 1.4 to 2.6 MHz |
| Jitter peaking (peaking_db) | 0.70 dB | 0.79 dB | 0.64 dB | 1.0 dB |
| Acquisition over tracking bandwidth (gear_ratio) | 4.00 | 3.571 | 4.07 | 3.6 to 4.4 |
| Detector input jitter, estimate (detector_sigma_ps) | 0.42 ps | 0.57 ps | 0.35 ps | |

These are from the blocks bench in the clean-clone CI of commit ba0b645 (2026-12-24, extracted divider and model). The bandwidth is met at every corner, with 0.05 MHz to spare at slow. The gear ratio misses at slow, with 3.571 against its floor of 3.6, because bbpd's estimated noise (0.46 ps an edge) raises the detector's input jitter there and narrows the acquisition gear more than the tracking gear. The row is pending. It read 3.606 in the CI of 6117922, with iqdiv's clock transistors drawn as two units each, and 3.56 in the CI of 94275cd. No run has yet separated what moved it from 3.606 to 3.571. Before the CI of 94275cd the bandwidth missed at slow (1.34 MHz in the CI of f6847f1), because the 24 charge kicks of the impulse sensitivity bunched into one part of the cycle at the slow lock band and raised the oscillator's share of the detector's jitter from about 0.08 to 0.27 ps (`doc/failures/blocks_kick_phases.md`). The kicks are now spread over the cycle at tt, and slow and fast take the oscillator's sensitivity from the tank's own waveform, which moved the detector's jitter by under 0.2 % against kicks at those corners (`doc/blocks.md`). Three earlier attempts on the gain targets are recorded in `doc/failures/loop_bandwidth_slow_detector_noise.md`. `doc/blocks.md` describes the fit.

## Jitter

ngspice's devices are silent in transient, so the jitter of I is an estimate. At tt the oscillator's impulse sensitivity comes from 24 small charge kicks spread over the cycle in one transient. At slow and fast it comes from the tank's own waveform, as for an ideal LC tank, because the jitter row applies at tt alone. The oscillator's noise comes from .noise at eight bias points of the cycle, and refbuf, bbpd and the dividers from .noise. The reference is 0.3 ps rms white, and the bang-bang and delta-sigma share comes from the model.

| Integrated jitter of I, 10 kHz to 62.5 MHz (ps rms, estimate) | tt | slow | fast |
|---|---|---|---|
| Reference | 0.067 | 0.057 | 0.073 |
| refbuf | 0.004 | 0.005 | 0.004 |
| bbpd | 0.071 | 0.107 | 0.046 |
| Dividers | 0.019 | 0.026 | 0.011 |
| Oscillator, high-passed by the loop | 0.123 | 0.218 | 0.069 |
| Bang-bang and delta-sigma (model) | 0.077 | 0.075 | 0.077 |
| Total (jitter_rms_ps) | 0.176 | 0.262 | 0.135 |

These figures are from the blocks bench in the clean-clone CI of commit ba0b645 (2026-12-24, extracted divider and model). The limit of 2.0 ps applies at tt. The oscillator's share at slow was 1.125 ps in the CI of f6847f1. That figure came from kicks that bunched into one part of the cycle (`doc/failures/blocks_kick_phases.md`). The waveform's sensitivity gave 0.280 ps at slow in the CI of 94275cd, and kicks spread over the cycle gave 0.310 ps on the same design in a `signoff sim` of the blocks bench (2026-12-22), so the waveform reads the oscillator's share at slow about 10 % low.

The plot gives the phase noise of I by source at tt from the blocks bench's log and the phase noise table that it leaves beside the log, from the run that `doc/plots/README.md` names (extracted divider and model). The legend gives each source's integrated jitter.

![Phase noise of I by source at tt](plots/phase_noise.png)

## Closed loop on transistors

The whole transistor loop cannot settle from a phase step in CI time (one time step costs about 20 ms of CPU, `doc/loop_swaps.md`), so the loop bench uses the specification's two-run form. The settling run has a behavioural oscillator and divide-by-32 fitted to the corner, with refbuf, bbpd and the logic as built and joined as pll_core joins them, and runs 800 reference cycles from a 20 ps step. When it misses lock the bench prints locked = 0 and stops, because the transistor runs start from its lock state. It is locked when over its last 64 cycles the mean fb period lies within 2 ppm of the reference's, no run of equal decisions is longer than 16, and the phase error from the detector's flip point stays within 3 ps. Two closed transistor runs then start from the settling run's end in lock and differ only in a reference step of +20 or -20 ps at the same edge. Half the difference of their tank crossings is the loop's response, and the model is compared on the same difference.

| Figure | tt | slow | fast | Run |
|---|---|---|---|---|
| Divider simulated | extracted | extracted | extracted | |
| Locked | 1 | 1 | 1 | settling run and both transistor runs |
| Time step | 5 ps | 5 ps | 5 ps | every run of the bench |
| Lock codes, coarse and fine | 15, 840.1 | 7, 1015.8 | 23, 1170.6 | settling run's end |
| Fine steps between the four codes around the lock code | 54.89 to 60.53 kHz | 49.54 to 55.17 kHz | 54.59 to 58.60 kHz | four oscillator runs at the lock band |
| Detector flip point behind div8 | 44.5 ps | 67.4 ps | 31.7 ps | detector bisection on fb's second edge, at the bench's time step |
| Settling: longest run in the last 64 cycles | 7 | 5 | 8 | settling run |
| Settling: worst phase error in the last 64 cycles | 0.72 ps | 0.72 ps | 1.50 ps | settling run |
| Settling: mean fb period error | -0.03 ppm | 0.02 ppm | -0.06 ppm | settling run |
| Tank cycles in every fb period | 32 | 32 | 32 | both transistor runs |
| Worst phase error before the step | 1.32 ps | 0.93 ps | 1.57 ps | both transistor runs |
| Response to the 20 ps step after 12 cycles | 0.360 ps | 0.446 ps | 0.425 ps | transistor runs |
| Model's response | 0.341 ps | 0.381 ps | 0.410 ps | model on the measured fine steps, same start and steps |
| Model agreement (model_error_pct) | 5.8 % | 15.1 % | 6.4 % | transistor runs against the model |
| Agreement with the quadratic fine curve alone (model_error_quadratic_pct) | 8.5 % | 18.6 % | 4.8 % | transistor runs against the model, not judged |
| Least rating margin of any device of the IP | -0.101 V | -0.008 V | -0.183 V | both transistor runs, in bbpd's kit latch at tt and fast and its input device m2 at slow |
| Time points of the two transistor runs, plus less minus | 12 | -3 | -22 | both transistor runs |
| CPU time of the two transistor runs | 529 s | 565 s | 635 s | |
| Wall time of the bench | 836 s | 1969 s | 925 s | with the held and jitter runs at slow |

Every column is from the loop bench in the clean-clone CI of commit ba0b645 (2026-12-24, extracted divider, its fingers merged in these runs without mismatch). The model runs on the bank's own fine steps, which four oscillator runs measure at the codes from one below the lock code to two above it. The figure on the quadratic fine curve alone is printed beside it and judges nothing. Around the lock codes these steps differ by 7 to 11 %, and at slow the quadratic curve alone misses the transistors by 18.6 %. With the tail on vbd the lock codes moved from those of the CI of 3aa8cd2 (15 and 1055.9, 8 and 817.5, 24 and 1047.6), and slow locked in band 7. With iqdiv's clock transistors drawn as four units each they moved again from those of the CI of 6117922 (15 and 989.0, 7 and 1210.3, 24 and 982.5), and fast now locks in band 23. At slow the operating point of the anchor and of every transistor run did not converge on KLU, so the bench ran them again on the default solver. The wall time includes the sweep for the lock codes. The two transistor runs hold the same breakpoints: each deck also carries the other's reference edges on a source that drives nothing, so trap steps both runs alike until the circuits differ (`doc/failures/loop_pair_breakpoints.md`). Every deck starts near its steady state, with the tank, the fine bank's inner nodes, the bias nodes and every npn13G2's self-heating node set by .ic from the run before, so the pair holds its preset for one reference edge and spends 11.5 ns before its first judged edge, against 35.5 ns before (`doc/failures/loop_start_near_steady_state.md`). The detector's flip point behind div8 is refined on fb's second edge, because bbpd flips 2 to 4 ps earlier in the running loop than on the first edge after the operating point (`doc/failures/loop_detector_first_edge.md`).

The agreement moves by several points between netlists that are the same circuit. With every finger of the extraction as its own instance, the same bench gave 5.7 % at tt, 10.2 % at slow and 2.3 % at fast (`signoff sim`, 2026-12-22). The figure is the RMS of the per-cycle difference over the first 12 cycles, where each step of the bang-bang staircase is about 0.05 ps, so one decision that falls a cycle earlier or later moves it by several points. Before the flip point was taken on fb's second edge, the CI of c73c3fa gave 18.3 % at tt, 6.8 % at slow and 16.2 % at fast.

The loop bench runs at 5 ps at every corner. The halving study of 2026-12-22 (`doc/loop_swaps.md`, Time-step halving) ran tt, slow and fast at 5 and 2.5 ps. Power moved by less than 0.1 % and the lock code by trap's prediction within a code, but the pair's per-cycle response moved by 11.3 %, 25.5 % and 21.3 % of its RMS, more than the study's 10 %, because a different step moves the lock code by 66 to 78 codes and with it the decisions. In that study model_error_pct at slow rose from 2.0 % at 5 ps to 27.8 % at 2.5 ps on one decision in the second cycle after the step. At fast the pair stopped at 1.25 ps with a time step too small. No step passes at any corner, so the study stays pending and every corner runs at 5 ps.

| Figure on the schematic divider (record) | tt | fast |
|---|---|---|
| Lock codes, coarse and fine | 15, 1075 | 24, 1078 |
| Response to the 20 ps step after 12 cycles | 0.367 ps | 0.417 ps |
| Model's response | 0.385 ps | 0.353 ps |
| Model agreement (model_error_pct) | 11.5 % | 20.8 % |
| Least rating margin of any device of the IP | -0.098 V | -0.182 V |

These records are from the loop bench at each corner (`signoff sim`, 2026-12-20, schematics) with the banks, gain targets and div8 of that date.

The extraction moved the tank. In the first runs on the extraction the lock code at tt went from fine 1075 on the schematics to 1057.5, and at fast from 1078 to 1051 in the same band, both at 5 ps. At equal codes the extracted tank therefore runs about 0.96 MHz (240 ppm) lower at tt and 1.6 MHz (400 ppm) lower at fast, because the drawn wiring carries more capacitance than the schematics' estimated loads (`doc/layout.md`). The time step moves the code as well, because trap at 5 ps reads the tank about 0.1 % slower than at 2.5 ps (`doc/loop_swaps.md`).

With the loop's sign reversed (tests/faults/reversed_sign.patch, in the faults of the CI of 6117922) the settling run misses lock, with a worst phase error of 158.6 ps, a period error of -37.1 ppm and a run of 64 equal decisions over its last 64 cycles, and locked is 0. The bench then stops before the search behind div8 and the transistor runs, after 372 s of ngspice CPU at tt, the sweep for the lock codes included.

div8 joins the count of 8 within 5 clocks from every one of its 16 start states at tt, slow and fast (div8 bench in the clean-clone CI of 6117922, 2026-12-23, schematics, `doc/div8.md`). The bench holds div8, the code buffers and bbpd and no part of the divider.

## Quadrature outputs

The iq bench drives the divider from the oscillator's own tank at fixed lock codes taken from the loop bench, with every load of the loop on I and Q. It takes the phase and duty cycle at the crossings of the differential signals over 16 or more settled cycles of I, untrimmed, at ten mismatch samples a corner. `doc/iq.md` describes the bench.

| Figure over ten samples, extracted divider | tt | slow | fast | Limit |
|---|---|---|---|---|
| I-to-Q error (iq_error_deg) | 0.024 to 0.709 deg | 0.156 to 1.200 deg | 0.035 to 0.327 deg | at most 2.0 deg |
| Duty cycle of I and Q | 49.895 to 50.053 % | 49.847 to 50.059 % | 49.944 to 50.050 % | 48 to 52 % |
| Tank frequency | 3.9924 to 4.0018 GHz | 3.9994 to 4.0009 GHz | 3.9929 to 4.0019 GHz | |
| Lock codes of the run, coarse and fine | 15, 1058 (sample 8), the other nine retuned to 730 to 853 | 8, 819, every sample retuned to 453 to 609 | 24, 1051 (sample 8), the other nine retuned to 760 to 874 | |
| CPU time a sample | 15.8 s, 27.9 to 36.4 s retuned | 30.6 to 36.8 s, every sample retuned | 17.2 s, 34.7 to 41.8 s retuned | |

These figures are from the iq bench in the clean-clone CI of commit ba0b645 (2026-12-24). Every sample keeps every finger of the extraction, because the kit draws mismatch once an instance. Over these ten samples the I-to-Q error is met at every corner. Sample 9 is the worst at tt and sample 4 at slow and fast, with 0.800 degree to spare at slow. In the CI of 94275cd (2026-12-22), with iqdiv's clock transistors drawn as single units and the tail on vbn, sample 9 was the worst at slow with 1.969 degrees, and against the CI of c73c3fa (2026-12-21) it had moved from 1.958 degrees. c2c is now loaded by a kit capacitor of div8's clock-pin size in place of div8 (slow sample 9: 19.9 s of CPU and 1.95808 degrees with div8, 13.0 s and 1.95817 degrees with the capacitor), and the kick that starts the tank is trimmed for each corner, so that the run is 10.5 ns in place of 11.5 ns. The start state moves the slow figure by about 0.05 degree, as does the 5 ps step's beat with the tank (`doc/failures/iq_start_state.md`). Over 40 samples the row is met as well. At slow the worst of 40 is sample 4 at 1.200 degrees, none is over 2.0, and the RMS is 0.63 degree. At tt and 125 C the worst of 40, again sample 4, reads 1.355 degrees, none is over 2.0, and the RMS is 0.59 degree (`signoff sim` of the iq bench with 40 samples at slow, and at tt with temp=125, 2026-12-23, on the circuits of ba0b645). With the clock transistors drawn as two units each (circuits of 6117922), the same count at slow gave one sample over 2.0 degrees (sample 17 at 2.089 degrees, RMS 0.70), and at tt and 125 C a worst of 1.953 degrees (RMS 0.63). On the circuits before that, with single units, it gave 6 samples over 2.0 degrees at slow and a worst of 3.595 degrees (RMS 1.49), and at tt and 125 C 5 over with a worst of 2.992 degrees (`make iq-samples`, 2026-12-23). The skew came mostly from the Vbe offset of iqdiv's four single-unit clock transistors against the tank's slow edge at 125 C. Those transistors are now drawn as four units each, in two clock rows under each latch, and the tail follows absolute temperature, which leaves every one of the 40 samples within the limit at both corners (`doc/failures/iq_slow_mismatch.md`). The same samples on Magic's netlist before its couplings under 0.1 fF were grounded gave 0.151 to 1.064, 0.317 to 1.950 and 0.091 to 0.415 degrees (`signoff sim` at each corner, 2026-12-21). With the parallel fingers merged, the CI of commit f6847f1 gave 2.029 degrees at slow in sample 3 (`doc/failures/extraction_solver_cost.md`). The extracted cell is better matched than the schematics with their estimated wire loads, which gave a worst sample of 1.44 deg at tt, 2.92 deg at slow (three of ten samples over 2.0 deg) and 0.54 deg at fast.

The bench's lock codes were taken from the loop bench on the extraction while the tail was on vbn, and they are 15 and 1058 at tt (55.13 kHz a code), 8 and 819 at slow (50.30 kHz a code) and 24 and 1051 at fast (58.95 kHz a code). At the schematic loop's codes (15 and 1075 at tt, 8 and 822 at slow, run of commit c771ae3) the extraction gave 0.152 to 1.070 deg at tt and 0.315 to 1.951 deg at slow. Since commit c80faa7 the bench fails a tank more than 0.2 % from 4.0 GHz, and it runs a sample whose tank is that far off at the lock codes again at the fine code that the loop would choose (`doc/iq.md`). In the CI of 94275cd only sample 10 at tt was that far off (4.0090 GHz). In `signoff sim` at tt at c80faa7 it was retuned from fine 1058 to 1222 (4.00024 GHz) and gave 0.1427 degree against 0.1407 at 1058, for 16.0 s more of CPU (`doc/failures/iq_mismatch_tank_offset.md`). In the CI of 3aa8cd2 the thirty samples read -1172 to +2254 ppm at the lock codes, only tt's sample 10 was retuned, and every row of the bench read as in the CI of 94275cd. They were not moved with the tail on vbd nor with the four-unit clock transistors, and the loop bench now locks at 15 and 840.1, 7 and 1015.8, and 23 and 1170.6. In the CI of 6117922 the thirty samples read -2567 to +121 ppm at the bench's codes, and five were retuned. In the CI of ba0b645 they read -4597 to -1783 ppm, and every sample was retuned except sample 8 at tt and at fast, which cost about twice the CPU a sample.

| Figure on the schematic divider (record) | tt | slow | fast | Limit |
|---|---|---|---|---|
| I-to-Q error, worst sample | 1.44 deg | 2.92 deg | 0.54 deg | at most 2.0 deg |
| Least duty cycle (duty_min_pct) | 49.92 % | 49.82 % | 49.97 % | at least 48 % |
| Greatest duty cycle (duty_max_pct) | 50.05 % | 50.19 % | 50.02 % | at most 52 % |

The schematic rows are from `signoff sim` of the iq bench at tt, slow and fast before commit c771ae3 (2026-12-21). On the schematics the I-to-Q error missed its limit at slow in three of ten samples, where the tank's swing is lowest (0.50 V peak to peak against 0.90 V at tt). With nominal devices the schematic error is 0.016 deg at tt.

Deterministic jitter of I at slow (dj_slow) is 0.308 ps peak to peak over 1024 crossings, from the loop bench's 64-cycle jitter run in lock at slow in the clean-clone CI of ba0b645 (longest run 7, worst phase 1.34 ps from the flip point behind div8, period 0.042 ppm, fine codes 1015 to 1017, drift at a fixed code +0.001 ppm a reference cycle). It holds the loop's bang-bang limit cycle, the delta-sigma switching of the fine code and the reference's coupling on the transistors, and no device noise, so it is not random jitter. A held run before it sets the fine code four below the preset, so that fb walks 0.4 ps a cycle over its twelve cycles. It measures the reference's pull on the tank (+1.91 ppm) and the closed loop's own flip point (66.37 ps after ref_clk, against 67.39 ps behind div8), and the jitter run starts from them at fine 1015.906 (`doc/failures/loop_jitter_run_drift.md`). The jitter run spends 16 cycles before its 64-cycle judged window. The noiseless model's phase wander of I over 5000 cycles in lock is 0.30 ps peak to peak. In the halving study of 2026-12-22 the jitter run gave 1.707 ps at 2.5 ps, against 0.514 ps at 5 ps in the CI of 3aa8cd2, so the figure is not converged in the step, though both lie far inside 6 ps (`doc/loop_swaps.md`, Time-step halving).

## Quadrature monitor

The monitor reads the skew of Q against I at iqdiv's outputs as a 6-bit code, so that you can check a part's quadrature in the field. Two CML XOR cells of I and Q feed a 750 ohm rppd load, whose level falls by about 3.6 mV a degree of skew, and an emitter follower with an rppd and cap_cmim low-pass filters it. A 64-tap rppd string between two replicas of the filtered load sets the threshold, a transmission-gate tree picks the tap, and a sense amplifier clocked by ref_clk compares the two. `doc/monitor.md` describes the cells and the bench.

You start a search by writing 1 to bit 15 of the monitor register (address 12), whose bits [7:0] set the wait for each step in reference cycles. The first step uses the settling time held before the write that starts the search, so write a new settling time in a write of its own first. The logic then finds the code bit by bit from bit 5 down, with mon_en high, and you read the result in register 15. The code reads (code - 32) x 0.5 degrees of Q's skew, late positive, from -16 to +15.5 degrees. The filter needs about 200 ns after mon_en rises, and a wait of 64 cycles a step is suggested, because the tap line's settling was estimated and not simulated. With mon_en low no tail of the monitor carries current, and I and Q see the same load in both states.

| Figure (untrimmed, nominal devices) | tt | slow | fast | Limit |
|---|---|---|---|---|
| Skew swept | -9.09 to +9.11 deg | -14.91 to +14.79 deg | -9.71 to +9.73 deg | at least 8 deg either way |
| Worst error of the code (error_deg) | 1.627 deg | 2.277 deg | 1.228 deg | at most 2.5 deg |

The figures are from the monitor bench in the clean-clone CI of commit ba0b645 (2026-12-24), with the schematic monitor on the extracted divider, driven from a tank replica whose start states were generated for the four-unit clock transistors. The code reads low by up to 1.6 degrees at tt and 2.3 degrees at slow, so the row is met at every corner (1.627, 2.277 and 1.228 degrees at tt, slow and fast). At slow it read 2.642 degrees in the CI of 6117922, with two units a clock transistor, and 2.712 degrees in the CI of 94275cd. Against the CI of f6847f1 (3.218 degrees at slow) part of the change comes from the comparator's output latch, which started at its balance point in the operating point and so gave decisions that were not monotonic within 0.7 mV of a tap. It is now started reset by .ic (`doc/failures/monitor_decision_latch_start.md`). The replica is sized for the loaded tank's peak at each corner (0.401 V at slow), and its settled swing was not read in this run. The code still reads low, by about 2.3 degrees at slow, and the cause of that offset at 125 C is not found (`doc/failures/monitor_offset.md`). In the monitor bench's load check of 2026-12-21, enabling the monitor moved the divider's I-to-Q error by less than 0.004 degree at tt.

The monitor is not yet in pll_core nor among the oscillator's loads in the other benches, because the operating point of the whole cell does not converge (`doc/failures/monitor_operating_point.md`). That place is pending, and the figures of every other bench are without the monitor.

## Power

| Block | vcc mA | vdd mA |
|---|---|---|
| dco, at its own pins | 0.21 | 0.03 |
| dco core through the coil's centre tap, the rest of the total | about 4.4 | |
| Quadrature divider cell (iqdiv, div2 and the dummy's div2) | 6.09 | |
| outbuf, each | 2.79 | |
| c2c on I and the dummy's c2c, each | 0.10 | 0.14 |
| div8 | | 0.09 |
| bias, with the vbd branch | 0.51 | |
| refbuf, bbpd, code buffers | | 0.02 |

The total is 42.9 mW at tt, 36.9 mW at slow and 50.3 mW at fast, from the loop bench's transistor runs in the clean-clone CI of ba0b645 (2026-12-24), on the extracted divider with 0.3 pF on every output pin. The block currents in the table are from the run at tt. The limit of 50 mW applies at tt. In the CI of 94275cd, with the tail on vbn, the total was 40.7 mW at tt and 34.6 mW at slow.

The logic is not in these figures. OpenSTA on the routed and extracted logic gives 8.41 mW at 125 MHz and typical with every input held, of which the clock tree takes 3.06 mW, and 21.4 mW with inputs toggling in 10 % of cycles (flow in the clean-clone CI of 94275cd, 2026-12-22, `doc/flow.md`). That is pending against the architecture's budget of 2 mW for the logic. Gating the clocks of the parts that idle in tracking saved 1.7 mW at the clock-tree stage (`doc/failures/logic_power_clock_gating.md`), so the budget also needs fewer flip-flops clocked in tracking. The power row therefore stands at 42.9 mW without the logic, and with the routed logic at 51.4 mW (inputs held) to 64.3 mW (10 % input activity). Both are over 50 mW, so with the logic the whole PLL misses the power row, which is pending.

## Ratings

No device on the tank may exceed its rated voltage (the tuning bench's rating_margin_v). The tank's least margin is 0.017 V, on the core transistor Q1's Vce at slow and 125 C (tuning bench in the clean-clone CI of ba0b645, 2026-12-24). The loop bench checks every device of the IP in its transistor runs (ip_rating_margin_v) against the process specification's ratings: npn13G2 Vce 1.4 V, Vcb 3.8 V and reverse Vbe 1.0 V, thin-oxide MOS 1.32 V and thick-oxide MOS 3.63 V on every terminal pair, cap_cmim 15 V. outbuf, div2 and c2c carry collector resistors in their current sinks to hold Vce under 1.4 V at fast. div8 is drawn from pass-gate flip-flops with no floating stack node, because the kit's flip-flops pushed an inner node 0.22 V past the rails. div8's margin at fast is only 2 to 5 mV (`benches/div8_rating.py`).

The least margin of the IP is in bbpd, whose kit NOR latch has a floating stack node that the sense amplifier's edges push to 1.42 V at tt and 1.50 V at fast (loop bench in the clean-clone CI of ba0b645, margins -0.101 and -0.183 V), both on the extracted divider. At slow the worst device is bbpd's input device m2, at 1.33 V from drain to bulk (margin -0.008 V). A latch without a series stack was tried and not kept. Its worst device became the input device's drain, which fb's edge lifts 0.2 V above vdd, and the model error at fast doubled (`doc/failures/bbpd_latch_rating.md`).

## Logic

The logic bench runs pll_logic in Icarus under cocotb around the typical model plant. None of its 28 cases fails, the calibration failure and monitor search cases among them, and the reset test finds no unknown output (logic bench in the clean-clone CI of ba0b645, 2026-12-24). The logic is placed and routed by the kit's stock OpenROAD flow at 60 % utilisation with a clock tree of sg13g2_buf_8 and smaller buffers, which fills every metal to the kit's density rules, and a KLayout script then fills Activ (`doc/flow.md`). The figures below are from the flow in the clean-clone CI of commit 94275cd (2026-12-22), routed and extracted, read by the flow bench. The flow in the CI of ba0b645 gave the same slacks and no violation.

| Figure | slow (1.08 V, 125 C) | fast (1.32 V, -40 C) | Limit |
|---|---|---|---|
| Setup slack (flow_setup) | 0.193 ns | 0.378 ns | at least 0 |
| Hold slack (flow_hold) | 0.173 ns | 0.113 ns | at least 0 |
| Routing and antenna violations | 0 | | none |
| KLayout DRC items of the filled layout | 0 | | none |

| Size of the routed logic | Value |
|---|---|
| Standard cells without fill | 9271 |
| Flip-flops | 817 |
| Clock buffers | 198 (sg13g2_buf_8 and smaller) |
| Cell area | 125177 um^2 |
| Utilisation | 61 % |

Before the fill the layout broke 13 density rules, and at 60 % utilisation Metal2 needed upright fill shapes to reach its 35 % minimum (`doc/failures/flow_metal2_density.md`). The worst setup path at slow is a div_state bit against its 0.5 ns input bound.

## Layout

The quadrature divider (iqdiv with the feedback div2 on I and the dummy's div2 on Q) is drawn as one 111.4 by 119.9 um cell, mirrored about the I/Q axis, by `layout/quadrature_divider.py`. Each of iqdiv's four clock transistors is drawn as four units, placed in two clock rows under each latch, which grew the cell from 111.4 by 113.7 um. `signoff run signoff/quadrature_divider.toml` checks DRC, LVS, the extracted cell's own bench and a layout fault. In the clean-clone CI of 94275cd (2026-12-22), with the clock transistors drawn as single units, it gave zero DRC errors and an LVS match (SIGNOFF PASS, with its layout fault caught), and the extracted cell driven from a tank replica gave 0.042, 0.043 and 0.028 deg of I-to-Q error at tt, slow and fast with nominal devices. In that run the extraction added 13.7 to 15.4 fF of wiring to each of I and Q against the schematics' 8 fF estimate. Since commit c771ae3 the models configuration, pll_core and every bench simulate this extraction through the configuration's cell entry, with the dummy's converter outside the cell. Since commit f6847f1 each coupling under 0.1 fF in it is replaced by the same capacitance from each of its nets to ground, and since commit fb11f5e a run without mismatch merges its identical parallel fingers. `doc/layout.md` has the floorplan, the matching and the wiring of every net.

![Layout of the quadrature divider](plots/layout.png)

## Plots

`doc/plots/plots.py` (`make plots`) draws the tuning, cold-start and phase-noise plots from the logs of a signoff run, and `doc/plots/layout.py` draws the layout. The PNGs are generated files committed beside their generators, and `doc/plots/README.md` names the run behind each one.

## Corner crossings

Every block's shortest bench was also run at slow and cold, fast and hot at low supply, and with the passives against the transistors (`make crossings`, outside CI, schematics). Every block works at every crossing and holds its rows. `doc/crossings.md` gives the tables.

## Bench cost

The clean-clone CI of commit 3aa8cd2 (2026-12-22, 8 cores, beside one loop bench of the halving study for its first 25 minutes) took 172.2 core-minutes of CPU, user plus system, and 29.7 minutes of wall time from install to verdict (`/usr/bin/time` over `bash .ci/run`, which also prints its own total). That is within the 200 core-minutes that CI may spend, and by that count a machine of 2 cores would need about 90 minutes. The loop bench at slow, with its jitter run, was the longest chain (1480 s of wall time). The clean-clone CI of 81ca184, alone on the machine, gave every figure of the results table unchanged in 30.9 minutes and 182.0 core-minutes, so the run-to-run spread of the CPU count is some 6 %. The clean-clone CI of 3ab4d5d (2026-12-23, alone on the machine) ran the same circuits and gave the same figures, ip_rating_margin at -0.183 V against -0.184 V, in 37.6 minutes and 230.0 core-minutes, which is over the limit of 200. Every bench took longer than in the table below (loop 63.2, tuning 44.5, blocks 25.3, iq 10.1 and monitor 5.3 core-minutes), so the machine's speed varied by more than that spread. The clean-clone CI of aab387f a few hours later, with the same circuits, figures and the shared lock beside it, took 29.2 minutes and 176.4 core-minutes, so the cost has no margin left on a slow day. The clean-clone CI of b613715 later that day, whose circuits are those of aab387f and which gave the same figures (ip_rating_margin -0.183 V, headroom 0.139 step at slow and 125 C), took 72.5 minutes and 428.3 core-minutes, more than twice the limit. Its tuning runs took 870 to 1151 s of CPU each (2.2 to 4 times the table's 4.8 to 6.6 core-minutes), the blocks bench 960, 779 and 736 s at tt, slow and fast (about twice the table's), and the loop's transistor pair alone 1189 s at tt, more than the table's 13.3 core-minutes for the whole loop bench there, while its iq decks took 39.5 s each, as did the same decks run alone that morning (39.0 s). The tuning bench at slow and 125 C, run alone on the machine after that CI, took 693 s of CPU, so the machine itself ran slower than on the day of the table. The clean-clone CI of 6117922 (2026-12-23, the dco's tail on vbd) took 221.2 core-minutes and 38.0 minutes, over the limit, and its loop bench at slow, with the held and jitter runs, was the longest chain (1930 s of wall time). Its iq decks took 14 to 23 s of CPU each at the lock codes, against 12 to 16 s in the CI of 94275cd, so part of the rise may again be the machine's. The clean-clone CI of ba0b645 (2026-12-24, four-unit clock transistors) was stopped after its spec stage, so it gives the CPU of each bench in the table below but no total. Its loop bench at slow is again the longest chain (1969 s of wall time), and 28 of its 30 iq samples ran twice, because the tank lay more than 0.2 % from 4.0 GHz at the bench's codes. The clean-clone CI of bb8e01a (2026-12-24), on the same circuits as ba0b645, ran to its verdict in 41.2 minutes and 226.8 core-minutes, over the limit. The cost is listed as pending (ci_cost) until a clean-clone CI is again within 200 core-minutes.

Every ngspice process runs on one thread in one of the project's core slots, one slot a core (`python/aegquadclock/cores.py`), and a bench that lowers its priority waits for its slots behind the others. `.ci/run` takes the machine's core count from nproc: it starts one and a half bench runs a core and gives the flow a thread for every two cores.

| Bench | Runs in CI | CPU in the CI of 3aa8cd2 (core-minutes) | Wall time a run in the CI of 3aa8cd2 | CPU in the CI of ba0b645 (core-minutes) |
|---|---|---|---|---|
| loop | tt, slow, fast | 59.4 (13.3, 30.5 and 15.6, all at 5 ps; at slow the held run 2.4 and the jitter run 14.3) | 11, 25 and 12 min | 78.2 (17.3, 40.6 and 20.3; at slow the held run 3.3 and the jitter run 19.1), in 14, 33 and 15 min |
| tuning | every corner, both temperature ends | 35.1 (4.8 to 6.6 a run) | waiting for cores at the lowest priority | 45.7 for six runs (6.8 to 8.5 a run) |
| flow | once, on 4 threads | 23.1 | 11 min, started before the tests | 26.8, in 12 min |
| blocks | tt, slow, fast | 17.8 (6.9, 5.7 and 5.2) | 12 to 13 min | 22.7 (8.6, 7.2 and 7.0), in 11 to 14 min |
| iq | ten samples at every corner | 8.8 | | 16.4, 28 samples retuned |
| monitor | tt, slow, fast | 4.1 | | 5.0 |
| quadrature divider's configuration | DRC, LVS, its bench at three corners, its fault | about 4 | | not counted here. About 4 in the CI of 6117922 (DRC 77 s, its bench 165 s of wall time) |
| faults, div8, tests, build and install | reversed sign at tt, detector latch at tt, band search in the logic | the rest, about 20 | the faults 4.0 min in all | no total, because the CI stopped after its spec stage. In the CI of 6117922 the rest of 221.2 was about 34 with a failed tuning run, and the faults took 4.9 min in all |

Each bench prints its own CPU, from which the table is read: the tuning bench's whole process, the blocks bench's rusage of itself and its children, the sum of the loop bench's ngspice runs, the iq bench's total for each sample, the monitor bench's total for each corner, and the flow's own timing of its steps. The loop bench's `jitter run:` line repeats the CPU of transistors_lock, so that run is counted once. The faults, div8, the tests and the build are the difference from the whole run's total, where the run has one.

### Where the cost was cut

Before these cuts the clean-clone CI of commit c73c3fa (2026-12-21) took 120 minutes and about 750 core-minutes, and could not land. Each cut below keeps its rows, corners, temperature ends and samples. Its before and after figures are from `signoff sim` runs of 2026-12-22 on one named deck or bench, on the machine shared with other runs, unless another run is named.

| Cut | Deck or bench | Before | After |
|---|---|---|---|
| div8 off the tank decks: c2c loaded by a kit capacitor of div8's clock-pin size | iq bench, slow, sample 9 | 19.9 s of CPU, 1.95808 deg | 13.0 s, 1.95817 deg, the same duty cycle and tank frequency |
| the same | blocks bench, lock band's 10.5 ns run at tt | 17.5 s | 12.3 s; div8 stays in one short run that times the divider chain |
| The flow on half the cores | flow | 30.4 core-minutes on 8 threads (CI of 94275cd) | 23.1 on 4 threads (CI of 3aa8cd2) |
| Fast at 5 ps, as tt and slow, since the halving study passes no corner at any step | loop bench at fast | 1614 s of ngspice CPU at 2.5 ps (halving run of 655ddff) | 934 s at 5 ps (CI of 3aa8cd2) |
| Bands from the bank's bit capacitances, in tail groups | tuning bench at tt and 125 C, band decks | 234 s for 64 direct runs | 83 s for 26 runs; the sum misses every checked code by at most 0.0052 step |
| the same | blocks bench at tt, band runs | 185 s for 32 bands | 13 codes |
| Fine step from the major carries only | tuning bench, carries | not taken: the largest step fell at 7 to 8 at tt and at 127 to 128 at fast, so all eleven carries stay (86 s before, 107 s now over three decks) | |
| Settling against each run's own end, no twins; the fine-carry settling pair to `make settling-sweep` | tuning bench at tt and 125 C, settling decks | 152 s | 94 s, coarse settling both ways |
| Fine tail | tuning bench, bank decks | 64 s in two decks | 37 s in one deck of five bank copies; held references kept, because fxh's pole near 0.66 us leaves an 11 ns run unsettled (`doc/failures/tuning_fine_tail_own_end.md`) |
| No wasted time before the window | loop bench at tt, transistor pair | 593 s, 35.5 ns before the first judged edge | 468 s, 11.5 ns |
| the same | loop bench at tt, anchor run | 43 ns, 87 s | 18 ns, 31 s |
| the same | blocks bench at tt, one static code | 3 ns run, 5.8 s | 2 ns run, 3.5 s |
| the same | iq bench | 11.5 ns, 2324 time points | 10.5 ns, 2124 time points |
| the same | monitor bench, XOR run at tt and slow | 14 ns, 8.6 and 10.3 s | 10 ns, 5.6 and 5.1 s |
| the same | tuning bench | not taken: .ic on the slow nodes moved no window by more than 1 ppm, and the start transient from the kick sets the 0.8 ns before the window (`doc/failures/tuning_start_transient.md`) | |
| Impulse sensitivity at tt only | blocks bench, kick decks at slow and fast | 221 s and 274 s | none; the tank's waveform gives the sensitivity there |
| Band search on 4 ns runs | loop bench at tt | 107 s | 23 s; the fine-gain fit keeps its 20 ns runs |
| KLU for transients | loop bench, 20 ns oscillator deck at tt | 26 s | 22 s |
| the same | blocks bench at tt | 19.0 s | 17.5 s |
| the same | monitor bench, XOR deck | 7.9 s | 6.5 s |
| the same | tuning bench, drift_here at tt and 125 C | 18.1 s | 16.2 s, then dropped from the tank decks because KLU's operating point failed at slow and 125 C (`doc/failures/tuning_klu_operating_point.md`) |
| the same | iq bench | not taken: KLU's operating point failed on 3 of 10 samples at slow | |
| The pair at one time step: both decks carry both runs' reference edges | loop bench at tt, transistor pair | 32292 and 32280 time points, parted 128 ps before the step | 27601 and 27595, the same until 207 ps after the step |
| the same | loop bench at fast, 5 ps | sign test failed (response 0.024 ps, CI of f6847f1) | passed (0.439 ps); fast stays at 2.5 ps by the halving study |
| Monitor decisions: one deck a skew point for the logic's six-step search | monitor bench a corner | 176 s at tt, 208 s at slow | 80 s and 100 s |
| Faults on short benches | reversed-sign fault at tt | about 383 s | 215 s for the whole process tree; the search behind div8 now runs after the settling run |
| the same | detector-latch fault, blocks bench at tt | 742 s (the blocks bench before its cuts) | 402 s |
| Flow at 60 % utilisation, placement density 0.7, a clock tree of buf_8 and smaller, routes steered off Metal2 and Metal3 | `make flow` on 2 threads | 5023 s (84 core-minutes), 3050 s of wall time | 1201 s (20 core-minutes), 700 s; 1822 s on 8 threads in the CI of 94275cd |
| Identical fingers of the extraction as one instance in runs without mismatch | tuning bench at tt and 125 C | 385 s | 275 s, every figure the same to five digits |
| the same | tuning deck corners_1 at tt and 125 C | 6.58 s of transient analysis | 4.91 s, the same frequency to 0.1 Hz |

The blocks bench before its cuts took 742, 787 and 751 s at tt, slow and fast on this machine, and 402, 324 and 302 s after (`doc/blocks.md`). The tuning bench took 598 s at tt and 125 C before and 385 s after its own cuts (`doc/oscillator.md`), and 275 s with the fingers merged. The loop bench took 976 s of ngspice CPU at tt before and 763 s for its whole process tree after (`doc/loop_swaps.md`). The iq bench's thirty samples took 7.6 core-minutes before and 7.2 after its cuts, with div8 already off its decks, and the monitor bench about 3.3 core-minutes a corner before and 1.3 after.

CPU figures of different days differ by more than the cuts: the same loop pair at tt took 2078 s in the CI of c73c3fa and 593 s in a `signoff sim` of 2026-12-22 on the same design before its cuts. The before and after figures of each cut therefore come from runs of the same day, except the flow's first figure (its run recorded in `doc/flow.md`) and the fast sign test of the CI of f6847f1. The CI figures were taken with the benches sharing the cores through the slots, as CI runs them.
