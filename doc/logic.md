# Logic

pll_logic runs on ref_clk and turns the detector's decisions and div8's state bits into the oscillator's coarse and fine codes. A sequencer starts the oscillator, finds the band, measures the fine bank's gain and presets the fine code, then hands the codes to the PI filter, which pulls in, acquires and tracks. A lock detector raises locked and sends the loop back to acquisition or band search when lock is lost. On a register write, a successive-approximation search steps the quadrature monitor's threshold tap to read Q's skew. Every setting and result is in a 16-register bus that is written and read at ref_clk. The top module is rtl/pll_logic.sv, and each part is a file of its own in rtl/.

| File | Part |
|---|---|
| reset_sync.sv | rst_n asserted at once, released on the second ref_clk edge |
| state_counter.sv | two flip-flops on div_state and the phase advance of each reference cycle |
| count_gate.sv | sum of the phase advance over M = 128 or 512 cycles |
| sequencer.sv | start, band search, calibration, preset, pull-in, acquisition, the loss paths and the filter's step registers |
| divider.sv | 24-bit by 12-bit restoring divider, 25 cycles a division |
| gain_stage.sv | acquisition gear products of the tracking gains |
| loop_filter.sv | PI filter, first-order delta-sigma modulator and clamp |
| run_length.sv, decision_window.sv, lock_detector.sv | runs, balance and counts for lock |
| register_block.sv | registers and the combinational read port |
| monitor_search.sv | the quadrature monitor's enable and tap, and its six-step search |
| loop_cosim.sv | pll_logic in manual mode for the d_cosim loop bench (not synthesised) |

## Counter

Each cycle the counter decodes the synchronised state into its position in the count of eight and adds 8 plus the wrapped difference to the previous position (a step of -4 to +3). A count over M cycles is therefore 8M plus the difference of the first and last positions, and only those two samples carry error. Because div8 changes one bit at a time, a skewed or metastable sample reads one of the two neighbouring states, so a count is within 2 of the truth. Nothing is clocked by fb. A state outside the count of eight, which div8 shows only while it corrects itself, counts as no move.

Note that the counter aliases. A frequency off the target by more than half a fb period per reference cycle (50 %) cannot be read, and a stopped oscillator reads exactly the target. The oscillator start check allows for this, as described below.

## Sequence

The sequence starts when reset is released with control.run set (its reset value). The cycle counts below are reference cycles at the default parameters, and each wait includes the counter's 3-cycle latency, so the first sample of a gate is taken at least COARSE_SETTLE_CYCLES (32, 256 ns) after a coarse change and FINE_SETTLE_CYCLES (8) after a fine change.

| State (status[7:4]) | Codes | What it does | Cycles |
|---|---|---|---|
| 0 IDLE | 16, 1024 | osc_pd = 1, waits for run | 1 |
| 1 OSC_START | 0, 0 and 31, 2047 in turn | releases osc_pd, waits 64 cycles, then counts 128-cycle gates at the top and the bottom of the range in turn until two successive counts lie within 25 % of 1024 and the top one exceeds the bottom one by at least 16, at most 16 gates | 359, at most 2670 |
| 2 BAND_SEARCH | trial, 1024 | five binary compares over coarse at M = 128, a bit kept when the count is at or above 1024 | 5 x 165 = 825 |
| 3 BAND_SELECT | found, 1024 | one count at M = 512 on the found band c, then keeps c when N(c, 512) + 4 N(c+1, 128) <= 8192, else c+1 | 549 |
| 4 CALIBRATE | band, 512 then 1536 | counts N512 and N1536 at M = 512, kf = N512 - N1536 | 1074 |
| 5 COMPUTE | band, 1536 | checks kf, then divides for kp, ki and the fine preset | 79 |
| 6 PULL_IN | band, preset | filter on at the six pull-in stages below | 475 to 1130 in the plant testbench, at most 6144 |
| 7 ACQUIRE | filter | acquisition gear, 64-decision loss test on | 384 |
| 8 LOCK_DETECT | filter | tracking gear, waits for the lock rule | 258 |
| 9 TRACK | filter | locked = 1 | |
| 10 FAIL | 16, 1024 | cal_fail (and osc_fail when the oscillator never started) | |
| 11 MANUAL | registers | sequencer bypassed | |

The start check compares the two ends of the oscillator's range, which lie at least 200 MHz apart (about 51 counts) because the range must cover 3.90 to 4.10 GHz. A stopped oscillator counts exactly 1024 at both ends and fails, whatever the reference frequency, while a running one passes even when one end of its range sits on the target.

The band-select rule compares the target with the midpoint of the two bands at fine 1024, using the M = 512 count of the found band and the last failing M = 128 count of the next band, which the binary search always measured. When no trial passed, the found band is 0, and its M = 512 count must reach 4096, else the sequence fails. When every trial passed, band 31 is kept.

Calibration cannot succeed, and the sequencer goes to FAIL with the codes at mid-scale, when:
- no count of the start check passes (osc_fail and cal_fail),
- band 0 counts below the target at M = 512,
- kf is below 24 or above 160 counts (the count at fine 1536 at or above the count at fine 512 included),
- the fine preset lies more than 1023 codes from 1024.

Writing control.restart or clearing and setting control.run starts the sequence again from the oscillator start and clears both flags.

## Calibration arithmetic

The fine gain is measured as kf = N512 - N1536, which is 8 x 512 x 1024 x Kf counts (about 50 to 60 at typical), with Kf the fractional frequency step of one fine LSB. The tracking gains are rescaled from it so that Kp x Kf and Ki x Kf stay at the targets in kp_kf and ki_kf.

| Result | Formula (integer) | Typical, kf = 58 |
|---|---|---|
| kp | (kp_kf x 32 + kf / 2) / kf | 23602 |
| ki | (ki_kf + 2 kf) / (4 kf) | 198 |
| fine preset | 1024 + (512 abs(S) + kf / 2) / kf with the sign of S, S = N512 + N1536 - 8192 | 1106 at scale 1.0 in the plant testbench |

The preset uses the mean of both calibration counts. Over 30 runs of the plant testbench with the oscillator's frequency scaled by six factors from 0.96 to 1.05, with 200 ps of sampling skew, the residual was at most 0.56 MHz. The counter's worst case of 2 counts on both gates in the same direction would leave 2 MHz.

## Pull-in and the gears

The filter is loaded with the preset and starts at pull-in stage 0. A stage ends when 64 decisions in a row hold no run of equal decisions longer than 6, or after 1024 cycles, and the new stage's steps apply from the next edge. The sequencer loads the step registers at the same edge as the state and stage that they belong to. The run count restarts at the first decision of pull-in and is not cleared between stages. After stage 5 the acquisition gear runs for 384 cycles, and then the tracking gear.

| Gear (status[9:8]) | kp_step | ki_step |
|---|---|---|
| 2, pull-in stage 0 | kp << 8 | ki << 10 |
| 2, stage 1 | kp << 7 | ki << 8 |
| 2, stage 2 | kp << 6 | ki << 6 |
| 2, stage 3 | kp << 5 | ki << 4 |
| 2, stage 4 | kp << 4 | ki << 3 |
| 2, stage 5 | kp << 3 | ki << 3 |
| 1, acquisition | (kp x gear[7:0]) >> 3 | (ki x gear[15:8]) >> 3 |
| 0, tracking and manual | kp | ki |

Steps saturate at 24 bits, which only a ki above 16383 reaches. The acquisition factors reset to 2.75 and 5.0, chosen with the sampled model for four times the tracking bandwidth.

The filter keeps the arithmetic of the first loop: 16 fractional bits, the integral stepped first and the proportional step added to it, both clamped to 0 to 2047, and a first-order delta-sigma modulator on the fraction. A decision sampled by the detector at edge n is captured at edge n+1 and reaches fine at edge n+2. To keep one adder on the path, every sum and clamp test is formed for both decisions and the captured decision selects among them.

## Lock and loss of lock

The lock detector runs in ACQUIRE, LOCK_DETECT, TRACK and MANUAL. Its 256-cycle window restarts on entry to LOCK_DETECT, and the frequency monitor's 512-cycle gate restarts on entry to ACQUIRE.

| Rule | Limit |
|---|---|
| Lock, over one 256-cycle window | 103 to 153 early decisions, no run longer than 16, and the latest 512-cycle count taken since the detector was enabled within 2 of 4096 |
| Run loss in ACQUIRE | a run longer than 64, returns to PULL_IN stage 0 with the integral kept |
| Run loss in LOCK_DETECT and TRACK | a run longer than 512, returns to PULL_IN stage 0 with the integral kept |
| Count loss | a 512-cycle count more than 5 from 4096 (a quarter coarse step is 5.6 counts), returns to BAND_SEARCH |
| Fine end | fine_end for 64 cycles in a row from PULL_IN on, returns to BAND_SEARCH |

A relock after a run loss goes through the pull-in stages again because the acquisition gear alone circles around lock for hundreds of microseconds from a phase error of nanoseconds (doc/failures/logic_relock_after_run_loss.md). Only TRACK asserts locked (and MANUAL once the rule is met), so any band change deasserts it. Every loss from TRACK adds one to the losses register.

## Quadrature monitor

The monitor compares the low-passed XOR of I and Q with a threshold from a 64-tap resistor string, and its clocked comparator returns mon_decision, which the logic samples through two flip-flops. The search runs when you write the monitor register with bit 15 set.

| Port | Direction | Meaning |
|---|---|---|
| mon_en | out | powers the monitor, high only during a search |
| mon_tap[5:0] | out | threshold tap, (tap - 32) x 0.5 degrees of Q's skew |
| mon_decision | in | comparator output, 1 when the skew is at or above the tap's threshold |

A search raises mon_en, sets the code to 0 and then tries bits 5 down to 0 in turn. For each bit, mon_tap is the code with that bit added, the logic waits the settling time plus 3 cycles, and the bit is kept when the synchronised decision is 1. The 3 cycles cover the comparator's own edge and the two flip-flops, so the comparator has seen the new tap for settle + 1 cycles when its decision is used. After bit 0 the code is stored, done is set, mon_en falls and mon_tap is left at the code. A search takes 6 x (settle + 4) cycles, 408 cycles (3.3 us) at the reset value. The first step uses the settling time held before the write that starts the search, so write a new settling time in a write of its own first. A write with bit 15 set during a search starts it again, and reset stops it with mon_en low, the tap at 32, the code at 0 and done clear.

The code reads the skew as (code - 32) x 0.5 degrees, rounded down by the comparator, from -16 degrees (code 0) to +15.5 degrees (code 63). The settling time resets to 64 cycles (512 ns). The low-pass sits near 5 MHz (32 ns), and the first step must also settle from the powered-down state, which is up to 90 degrees away. 64 cycles settles a pole as low as 2.5 MHz to within a tenth of a tap, which the logic bench's slow-pole case checks.

The count register is also the frequency monitor. The counter's 512-cycle gates run back to back whatever the sequencer does, so the oscillator frequency is count x f_ref / 128 (4096 at 4.0 GHz and 125 MHz), within 1 count (0.98 MHz at 125 MHz).

## Registers

Writes take effect at the ref_clk edge with reg_we high. Because reset is released on the second ref_clk edge after rst_n rises, writes at those two edges are ignored. The read port is combinational on reg_addr.

| Addr | Name | Access | Reset | Contents and scaling |
|---|---|---|---|---|
| 0 | control | RW | 0x0001 | [0] run, [1] manual, [2] restart (reads 0) |
| 1 | status | RO | | [0] locked, [1] cal_fail, [2] fine_end, [3] osc_fail, [7:4] state, [9:8] gear |
| 2 | coarse | RW | | read: coarse code. Write in manual: loads coarse and keeps the integral |
| 3 | fine | RW | | read: fine code. Write in manual: loads the integral from [10:0] and the fraction register, clears the modulator |
| 4 | fraction | RW | 0 | fractional part of a manual integral, 16 bits |
| 5 | kp | RW | 23602 | tracking Kp in fine LSB, 16 fractional bits. Written by calibration outside manual |
| 6 | ki | RW | 198 | tracking Ki, same format |
| 7 | count | RO | 0 | last 512-cycle count of the frequency monitor, target 4096 |
| 8 | kf | RO | 0 | N512 - N1536, two's complement |
| 9 | kp_kf | RW | 42778 | Kp x Kf x 2^33, so 4.98e-6 is 42778 (resolution 3e-5) |
| 10 | ki_kf | RW | 46048 | Ki x Kf x 2^40, so 4.188e-8 is 46048 (resolution 3e-5) |
| 11 | gear | RW | 0x2816 | acquisition factors, [7:0] Kp and [15:8] Ki, unsigned with 3 fractional bits |
| 12 | monitor | RW | 0x0040 | [7:0] settling time in reference cycles. Write [15] = 1 to start a search. The first step uses the settling time held before the write that starts the search, so write a new settling time in a write of its own first. Read [15] busy (mon_en), [14] done |
| 13 | lock_cycles | RO | 0 | reference cycles from reset release to the first lock, saturating at 65535 |
| 14 | losses | RO | 0 | loss-of-lock events, saturating at 65535 |
| 15 | monitor_code | RO | 0x2000 | [5:0] code of the last search, [13:8] mon_tap, [15] comparator decision through two flip-flops |

The calibrated ki of about 198 is quantised to 0.25 %, which is the resolution the ki register gives. kp is quantised far more finely.

## Manual mode

With control.manual set, the sequencer stays in MANUAL, osc_pd is 0, the filter runs the tracking gear with the kp and ki registers, and writes to coarse and fine load the filter. rtl/loop_cosim.sv uses this to run pll_logic in the loop bench's d_cosim. It clocks reset and the register writes (manual, fraction, coarse, fine, kp, ki) with its own pulses in the first nanosecond, before the first reference edge, then writes the fine register at each of the `hold` edges after the first so that the last loading edge is the model's edge 0. Its ports and plusargs are those of the first loop. Because the kp and ki registers hold 16 bits, a larger +kp or +ki is clamped with a message, and +gear=1 applies the reset acquisition factors to the gains in the wrapper.

You must compile the wrapper with every file in rtl/ (for example `iverilog -g2012 -s loop_cosim -o loop_cosim.vvp rtl/*.sv`).

## Cold-start budget

The sequence at the default parameters gives the following times. The pull-in and lock times are from tests/cases/logic_plant_tb.sv (behavioural oscillator from the first-cut formula at scale 1.0, detector sigma 0.35 ps, eight starting phases of fb), not from the model's plant.

| Step | Budget (us) | This sequence (us) |
|---|---|---|
| Start | 2 | 2.9 |
| Band search (five compares and the M = 512 select) | 9 | 11.0 |
| Calibration and preset | 8 | 9.2 |
| Pull-in | 14 | 3.8 to 9.0 |
| Acquisition | 3 | 3.1 |
| Lock detection | 4 | 2.1 |
| Total | 40 | 32.1 to 37.3 |

The start is over its share by 0.9 us because it counts at both ends of the range. Band search is over by 2 us because each compare waits 35 cycles for the coarse bank and the counter, and the select gate alone is 4.1 us. Calibration is over by 1.2 us for the same reason. An oscillator that never starts is flagged after 21.4 us, and the behavioural plant started 5 us late locks 2.8 us later than one that starts at 0.5 us.

## Verification

| Test | What it checks |
|---|---|
| tests/test_logic_counter.py | counts at six frequencies from 0.913 to 1.087 of the target, M = 128 and 512, with per-bit skew and metastable picks, within 2 |
| tests/test_logic_divider.py | 610 divisions against Python's integer division, and a garbled operand list that must fail |
| tests/test_logic_lock_detector.py | balance 103 and 153 lock, 102 and 154 do not, run 16 locks and 17 does not, counts 2 off lock and 3 off do not, run loss at 65 and 513, count loss at 6 off, fine end at 64 |
| tests/test_logic_gains.py | steps of every pull-in stage and the acquisition gear in a cold start against the table above, each changing at the same edge as its stage |
| tests/test_logic_sequence.py | band-search trial order and kept band at five targets, cold start to lock with kf, kp, ki and the count checked, an oscillator that never starts, one 5 us late, one whose top sits on the target, targets out of reach, a band forced 6 steps off after lock, a reset during calibration, restart, run cleared, a written kp_kf |
| tests/test_logic_reset.py | tests/cases/pll_logic_reset_tb.sv prints unknown_outputs = 0 |
| tests/test_logic_registers.py | reset values, read-back of every writable address, read-only addresses ignoring writes, the manual fine write, the control pins, and a monitor search with the comparator held at 1 ending at code 63 |
| tests/test_loop_filter.py | the filter against a fixed-point reference and against the model's run_filter for the tracking gear, the wrapper's hand-over at hold 1, 2 and 4 in Icarus, and at hold 4 inside ngspice's d_cosim (tests/cases/loop_cosim_d_cosim.cir) |

The logic bench (benches/logic.py) runs the cases of tests/cocotb/logic_cases.py around the model's plant. Its monitor cases replace the plant with a comparator model, a 5 MHz single pole that rests at -90 degrees while mon_en is low and a threshold of (tap - 32) x 0.5 degrees on each tap, and expect floor(2 x skew) + 32, clamped to 0 and 63.

| Case | Stimulus | Expected |
|---|---|---|
| monitor_negative_skew, monitor_positive_skew | -0.2, -3.1, -7.9 and +0.1, +3.7, +8.05 degrees | codes 31, 25, 16 and 32, 39, 48, mon_en low and done set after at most 408 cycles |
| monitor_range_ends | -16.0, -15.8, +15.6, -20 and +20 degrees | 0, 0, 63, 0, 63 |
| monitor_slow_pole | -7.45 and +7.55 degrees with a 2.5 MHz pole | 17 and 47 at the reset settling time |
| monitor_reset_in_search | reset halfway through a search at +6.3 degrees, then a search at -6.3 | no unknown output, mon_en low and tap 32 in reset, 19 afterwards |
| frequency_monitor_3.9GHz, frequency_monitor_4.1GHz | div8's states from a fixed 3.9 GHz at 125 MHz and 4.1 GHz at 121.9 MHz | count within 1 of 3993.6 and 4305.2 |

In scratch copies of rtl/, a search that kept a bit on a decision of 0 failed all five monitor cases, and one that ignored the settling time failed them too.

`make logic` builds both simulations and synthesises pll_logic with yosys. The target fails on any latch cell, on any strongly connected set of cells (a combinational loop) and on any problem that `check -assert` reports. The reset test counted 24 unknown bits with the monitor tap's reset removed, the latch check failed on a planted latch and the loop check on a planted loop, each in a scratch copy.

tests/faults/logic_band_search_direction.patch reverses the band-search compare. With it applied, fourteen of the nineteen sequencer tests fail.

## Review findings

| Finding | Where the logic answers it | Test |
|---|---|---|
| R2 | the filter keeps a pipeline of two edges from detector to bank | tests/test_loop_filter.py (pipeline depth, model comparison, d_cosim hand-over) |
| R3 | the sixth compare at M = 512 keeps the nearer band, and the fine code is preset from the counts | band-search order and cold-start cases in tests/test_logic_sequence.py |
| R5 | the counter samples div8's state in the reference domain and only the gate's first and last samples carry error | tests/test_logic_counter.py |
| R6 | the start check, the count in the lock rule and the count and fine-end losses back to band search | oscillator, band-offset and lock-detector cases |
| R8 | run limits of 512 in tracking and 64 in acquisition | tests/test_logic_lock_detector.py |
| F3 | COARSE_SETTLE_CYCLES of 32 after every coarse change, counted from the first sample of the gate | band-search order with a 30 ns coarse lag in the plant testbench |
| F8 | acquisition factors in register 11, reset to the model's 2.75 and 5.0 | tests/test_logic_gains.py |
| G1 and S2 | six pull-in stages ahead of the gear, and the 64-decision loss test only after them | tests/test_logic_gains.py and the cold-start cases |
