# Quadrature monitor

The monitor reads the skew of Q against I at iqdiv's outputs as a 6-bit code, so that a part can check its own quadrature. Two CML XOR cells (mon_xor) take I and Q with their inputs swapped, so I and Q each drive one upper pair and one follower, and their currents are summed in a 750 ohm rppd load (xp). The share of the 0.8 mA that flows into xp is (90 + s) / 180 for a skew s of Q late against I, so xp falls by about 3.6 mV for each degree. An emitter follower and an rppd divider with a cap_cmim (mon_filter) shift xp down to about 0.8 V and filter it with a pole at 5 MHz.

The threshold is a 64-tap rppd string (mon_string) between two replicas of the filtered load: one with no current (f = 0) and one carrying both XOR tails' current (f = 1). Each replica has the same load, follower and filter as the signal, so the string's ends follow the XOR's own levels over process, supply and temperature. Tap k stands for f = (148 + k) / 360, so tap 32 is 90 degrees and a code reads (code - 32) x 0.5 degrees of skew, from -16 to +15.5 degrees. A binary tree of transmission gates (mon_select) picks the tap, and a sense amplifier clocked by ref_clk (mon_comparator) compares it with the filtered XOR level.

## Ports

| Port | Direction | Description |
|---|---|---|
| ip, in, qp, qn | input | iqdiv's outputs, beside the outbufs |
| ref_clk | input | comparator clock, gated by mon_en inside the monitor |
| mon_en | input | 1 enables the monitor, 0 is mission mode (vdd level) |
| mon_tap0 to mon_tap5 | input | tap code from the logic (vdd level) |
| mon_decision | output | 1 when the skew of Q late against I is above the selected tap's |
| vbn | input | tail bias, switched to the monitor's own tails while enabled |
| vcc, vdd, gnd | supply | 2.5 V for the XOR, replicas and followers, 1.2 V for the selector and comparator |

## Use by the logic

The logic finds the code by successive approximation. It starts from code 0 and, for each bit from 5 down to 0, sets the bit, waits, samples mon_decision and keeps the bit when the decision is 1. The code left at the end is the largest tap whose skew lies below the measured skew, so it reads the skew to within 0.5 degree below. The tap line carries 1.6 pF, as the filter node does, so that the comparator's kickback is common mode. Through the string and the selector it settles with a time constant estimated at 60 to 100 ns, which was not simulated, so a wait of 64 reference cycles for each bit is suggested. The filter itself needs about 200 ns after mon_en rises.

With mon_en at 0, vbm is switched off from vbn and grounded and the thick-oxide switch above every tail is off, so no tail carries current. The three follower dividers still draw about 20 uA each from vcc. The loads on I and on Q are the same in both states, because each clock drives one upper pair and one follower.

## Testbench

The monitor bench (`benches/monitor.py`) drives the drawn quadrature divider from a replica of the tank at 4.0 GHz with the corner's swing (the differential peaks of the iq bench's loaded tank: 0.512 V at tt, 0.401 V at slow and 0.850 V at fast). The tank replica was chosen over the dco because it costs much less, which leaves room for seven skew points and their comparator runs. Its swing builds up from rest with a time constant near 0.7 ns. Note that the divider's loading and the coil's losses keep the replica below the intended swing. When it was sized for 0.449 V at tt and 0.250 V at slow, it settled at 0.420 V and 0.172 V in the nominal runs of 2026-12-22. Its swing at the present sizing has not been read. The divider carries its div2 and c2c, the dummy's c2c, both outbufs with their 0.3 pF pins and 15 fF of wire on each output.

The skew is set with cap_cmim capacitors of equal size on both legs of Q (Q late) or on both legs of I (Q early), with sides of 0, 3.8, 5.6 and 7.6 um at tt and slow and 0, 5.5, 8.2 and 11.0 um at fast, where the tank's larger swing makes the divider's outputs stiffer. A capacitor on one leg of Q alone moved Q by at most 7.0 degrees at tt (16 um side, 384 fF), and by less with a larger one, so it could not reach 8 degrees (doc/failures/monitor_skew_sweep.md). The skew is measured at the differential crossings, as in the iq bench, and is the mean of the rising and the falling edges' errors over the last four cycles of I, because the XOR averages both edges.

Each point has two runs, and their decks are `benches/decks/monitor_xor.sp` and `benches/decks/monitor_decide.sp`. You can run either by hand from the repository root with the kit's `.spiceinit` in the working folder. The bench replaces their corner block with the run's header and netlists and sets their parameters.

1. The XOR run holds mon_enable, mon_front and the signal's mon_filter on the divider for 10 ns at 5 ps steps, with KLU. The monitor is on from the operating point, which converges when the HBT thermal nodes are held at their settled values by .ic (the start state of the corner, `benches/decks/monitor_start_CORNER.sp`). The start state also holds the filter's output at its settled level, so that the follower's base current on xp does not drift with the filter's 32 ns time constant. The level of xp is averaged over the last two windows of four cycles of I, which must agree within 0.2 mV.
2. The decide run holds mon_enable and mon_decide with xp at that level, so that the filter starts at its average, and runs the logic's search in its control block: for each bit from the top it sets the taps with alter, runs 1.5 ns at 10 ps steps with one edge of ref_clk at 0.2 ns through a kit buffer, and reads the decision at the end. It keeps ngspice's default solver, because KLU failed the operating point of one tap at slow. The comparator's output latch is reset in each operating point, because the operating point otherwise leaves it at its balance point and near a tap its race at the clock edge turned decisions over. The bench replays the search in Python (`aegquadclock.monitor.search`) on the printed decisions and fails when a decision is not a logic level or when the deck's taps or code differ from the logic's.

The bench sets the replica's frequency (fin) to 4.0 GHz and measures it in every XOR run, fitted to the replica's crossings from the first of the two last windows of I to the end of the run. The replica must lie within 0.2 % of 4.0 GHz, the iq bench's rule for its tank, or the bench fails. Each XOR run also prints the replica's drift over the two windows in ppm a reference cycle (8 ns), from `start_state.drift_ppm` on three equal intervals. The decide runs hold no tank.

The comparator's latch resolves a 0.5 mV input 0.6 ns after the clock edge, and each further 45 ps resolves an input e times smaller, so the 1.3 ns after the edge cover inputs down to a few nanovolts. You make a start state with `MONITOR_START_STATE=1` in the environment of a `signoff sim` run at the corner. It runs the middle point for 30 ns from the operating point with the monitor turned on at 0.1 ns, and extrapolates each node's settling from three windows of four cycles.

The figure error_deg is the worst |code x 0.5 - 32 x 0.5 - skew| over the sweep. The bench also prints the replica's frequency furthest from 4.0 GHz (tank_ghz) and its largest drift (tank_drift_ppm) over the points. It fails when the sweep does not reach 8 degrees either way, when a decision is not a logic level, when the XOR level has not settled or when the replica is off 4.0 GHz. The equivalence of the split with a whole clocked run at one point was not shown.

## Results

Untrimmed, nominal devices, schematic monitor on the extracted divider, from `signoff sim signoff/aegquadclock.toml monitor --corner C` on 2026-12-22.

| Corner | Skew swept (deg) | error_deg | CPU (s) |
|---|---|---|---|
| tt | -9.06 to +9.08 | 1.110 | 80 |
| slow | -15.82 to +15.67 | 2.712 | 100 |
| fast | -9.30 to +9.33 | 1.330 | 88 |

The codes against the skews, in degrees:

| Corner | Point 0 | Point 1 | Point 2 | Point 3 | Point 4 | Point 5 | Point 6 |
|---|---|---|---|---|---|---|---|
| tt skew | -9.06 | -5.06 | -2.37 | +0.03 | +2.43 | +5.11 | +9.08 |
| tt code | -10.0 | -6.0 | -3.0 | -1.0 | +1.5 | +4.0 | +8.0 |
| slow skew | -15.82 | -9.29 | -4.51 | +0.02 | +4.49 | +9.21 | +15.67 |
| slow code | -16.0 | -12.0 | -7.0 | -2.0 | +2.5 | +7.5 | +15.0 |
| fast skew | -9.30 | -4.97 | -2.25 | +0.01 | +2.28 | +5.00 | +9.33 |
| fast code | -9.0 | -4.5 | -2.0 | -0.5 | +1.5 | +4.0 | +8.0 |

The tt run with the replica's check (`signoff sim signoff/aegquadclock.toml monitor --corner tt -j 2` at commit c80faa7, 2026-12-22) gave the same skews, codes and error_deg as the table. The replica read 3.99999 GHz at every point, and its drift read +13.8 to +18.7 ppm a reference cycle, far over the 0.05 ppm asked of every transistor deck. The replica starts from rest, and its own response at its resonance still dies away in the window: its period is 93 fs longer than 250 ps at 2.5 ns and within 0.3 fs of it only over the last 2 ns (`doc/failures/tank_drift_fixed_code.md`). The run took 84 s of CPU by the bench's count and 87.1 s of user and system time under /usr/bin/time.

The monitor reads low by about 1 degree at tt and by about 2 degrees at slow, so the row is met at tt and fast and missed at slow. The same capacitors move Q further at slow, where the replica's swing is lowest, so the sweep there reaches about 16 degrees.

With the dco's tail on vbd and the replica sized to that tank's swing, error_deg read 1.359, 2.642 and 1.194 degrees at tt, slow and fast in the clean-clone CI of 6117922 (2026-12-23), with two units a clock transistor in iqdiv. With four units and the start states made again for that drawing (MONITOR_START_STATE=1) it read 1.627, 2.277 and 1.228 degrees in the clean-clone CI of ba0b645 (2026-12-24), so the row is met at every corner. Made again on the two-unit drawing, the start state gave 2.642 degrees at slow as before, so the change at slow comes with the drawing.

The bench before its present decks ran a 14 ns XOR run with the monitor turned on at 0.1 ns, and a 6 ns process for each decision with the comparator's latch left at its balance point. On the same netlists (2026-12-22) it gave error_deg 1.130 at tt in 176 s of CPU and 3.218 at slow in 208 s, and the fast corner's codes of the clean-clone CI of f6847f1 are the same as the present ones. Every skew agrees with the present bench's within 0.012 degree, and every XOR level is now 0.12 to 0.27 mV lower, because the XOR transistors start at their settled temperatures instead of warming through the run. One code moved at tt (point 2, from -3.5 to -3.0 degrees) and four at slow (points 1, 3 and 4 up by 0.5 degree, point 5 down by 0.5 degree), which took the worst error at slow from 3.218 to 2.712 degrees (point 1). Points 1 and 5 at slow moved because the earlier decisions there came from the latch's race near a tap, not from the level.

## Loading of I and Q

The quadrature of the divider was measured with the monitor held off and with it enabled, the two runs differing in mon_en alone (`python3 benches/monitor.py --load-check` with the variables of a tt run).

| Monitor | iq_error_deg | Skew (deg) | Duty cycle (%) |
|---|---|---|---|
| off | 0.0461 | +0.0325 | 49.991 to 49.999 |
| enabled | 0.0493 | +0.0327 | 49.990 to 49.999 |

The I/Q rows do not move by more than 0.004 degree and 0.001 % when the monitor is enabled (tt, 2026-12-21). The iq bench itself was not run with the monitor, because the monitor is not yet in the oscillator's loads.

## Design attempts

| Change | Figure | Run |
|---|---|---|
| First build, skew from a fixed 181 fF on ip and 0 to 370 fF on qp | skew -5.84 to +1.06 degrees, error_deg 1.657 | `signoff sim signoff/aegquadclock.toml monitor --corner tt`, 2026-12-21 |
| 1.4 kOhm under the replica's switch to bring its tail's Vce to the XOR tails' | the replica tail saturated (collector at 0.17 V), every decision 1, error_deg 26 | the same, 2026-12-21 |
| The resistor above the switch instead | xl moved by 0.6 mV, so the Early effect was not the cause of the offset | operating point of mon_decide at tt, 2026-12-21 |

The offset of about -1 degree at tt is 2.5 mV at xp, which matches the XOR's current passing two transistors and so losing twice the base current that the replica's loses (about 0.4 % at tt). The larger offset at slow (125 C) is not explained yet. The upper pair's base-collector junction is forward biased by up to 0.3 V there, and its current into xp would read as the same sign of error, but this was not measured. A replica that passes the same stack, such as a third XOR cell with static inputs, and a smaller drop across the load are the next attempts. Neither was tried.
