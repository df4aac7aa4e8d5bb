Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked concrete cases through the plan by hand and with a behavioural loop iteration, and reported only faults they could show. A second reading of the plan added cases S1 and S2. The first transistor loop was then reviewed by reading its netlists and rebuilding its figures, which gave F1 to F9, and a reading of the plan's changes gave G1 to G4. F10 to F12 were found while those were mended, F13 in a run over 40 mismatch samples, and F14 in a reading of the documents. A review of the calibrated loop gave H1 to H14, of which the table holds H13 and H14 so far. A review of the cost-bounded sign-off gave J1 to J5. The table keeps each finding, its severity, the fix and the test or run that covers it. A test marked pending is listed in ``signoff/pending`` until its part is built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 14 30 21

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A plain four-stage Johnson counter has a second closed cycle of eight states in which fb rises three times per eight clocks. A power-up or a runt clock lands there, the count reads three times its target and band search ends at the lowest band.
     - Blocks lock on some power-ups
     - div8 is a self-correcting Johnson counter. One feedback term is changed so that the count of eight is kept and every state joins it.
     - ``benches/div8_states.py`` starts div8 from all 16 states and prints the clocks each takes to join the count of eight.
   * - R2
     - The bandwidth formula gives the crossover. With the loop's latency the -3 dB point of the jitter transfer lies 25 to 60 % above it, beyond the 2.6 MHz limit.
     - Blocks the bandwidth row
     - The detector-to-bank pipeline has a fixed depth of two reference cycles, which the model copies. Kp and Ki are set from the sampled model with that latency, at damping near 1.5.
     - The bandwidth and peaking rows (blocks bench, every corner), the logic bench's R2_latency case, and ``tests/test_loop_filter.py``.
   * - R3
     - Five compares leave the target up to 1.17 coarse steps from mid-scale, beyond a 10-bit fine bank's reach.
     - Blocks cold start
     - A sixth compare at M = 512 keeps the nearer band, the fine code is preset from the counts, and the fine bank has 11 bits.
     - The tuning bench prints ``headroom_steps``. The logic bench's cold starts at 121.9, 125 and 128.1 MHz and at six targets across one band, its last 5 % included.
   * - R4
     - The coil alone moves the tank by 1.2 coarse steps from -40 to 125 C at a fixed code, and a band hop in lock slips cycles.
     - Blocks holding lock in use
     - The 11-bit fine bank covers the residual and the whole drift each way, so no band change happens in lock.
     - The tuning bench prints ``drift_steps`` beside ``headroom_steps``. The logic bench's R4_temperature_ramp case ramps 165 K after lock without a lock drop or a band change.
   * - R5
     - A counter in the fb domain and the Johnson state change on different fb edges, so a sample can read a count eight low.
     - Blocks the bandwidth row on some starts
     - No counter in the fb domain. The logic samples the four state bits each reference cycle and adds the wrapped phase advance.
     - tests/test_logic_counter.py, and the logic bench's R5_state_samples case (every count within 2 with random skew and metastable picks).
   * - R6
     - A late oscillator start gives a band-search result 5.7 % fast, and the loop then slips with balanced decisions while locked is asserted.
     - False lock, or no lock until reset
     - The start is held until a count lies within 25 % of its target. Lock needs a 512-cycle count within 2, and a count off by a quarter step returns to band search.
     - The logic bench's R6_late_start, R6_band_off and R6_never_starts cases, and tests/test_logic_sequence.py.
   * - R7
     - Acquisition from a random fb phase takes 95 to 566 us.
     - Blocks lock_time
     - The fine code is preset from the counts and the phase is pulled in by the proportional path at a large step before the gear starts.
     - The blocks bench's cold start over 20 random phases and targets at every corner (lock_time).
   * - R8
     - A 20 ps phase step in tracking gives runs of about 190 decisions, and a loss-of-lock limit of 64 drops locked.
     - Costs margin
     - The run limit is 512 in tracking and 64 in acquisition.
     - The logic bench's R8_phase_step case, and the loop bench's 20 ps steps in tracking.
   * - R9
     - The whole transistor loop from preset codes through lock may take 42 to 84 minutes a corner.
     - Costs the CI target
     - The cost of one step is measured first. The loop starts from codes found by its own run's oscillator sweep, with a 20 ps phase error, and runs a fixed number of reference cycles.
     - The loop bench prints ``run_time_s`` and ``steps`` at every corner.
   * - R10
     - The dummy and div2's followers put the power at 47.5 mW.
     - Costs margin
     - div2 runs at 0.5 mA tails with 600 ohm loads, and the dummy is a full copy of it.
     - The loop bench prints each block's supply current and ``power_mw``.
   * - S1
     - The tuning bench runs only the band and fine extremes, which give the average fine step. A binary element that is 10 % large or small at a carry gives a step of several LSB, or a reversal that flips the loop's sign at that code.
     - Hides a reversed loop sign
     - The tuning bench simulates both codes at every kind of fine carry in the highest band, prints the largest absolute step and fails on a reversal. Overlap is taken at every coarse transition.
     - The tuning bench, ``fine_step_khz`` and ``overlap_steps``.
   * - S2
     - The frequency preset leaves up to 1 MHz. Alignment by the proportional path alone leaves it in the integral, and the acquisition Kp of 64 kHz needs some 500 equal decisions to absorb it. The 64-decision loss test then restarts acquisition.
     - Blocks cold start
     - The integral path runs during alignment, both gains are stepped down until the frequency error is within the acquisition Kp, and the 64-decision loss test is enabled only after that.
     - The logic bench's S2_preset_residual case and the model's test_pull_in_absorbs_residual.
   * - F1
     - The transistor run's held twin saw the reference at another phase. Of its 3.3 ps correction at tt, 2.9 ps was the detector's kickback on fb, so the sign test would pass a reversed loop.
     - Lock on transistors not shown, model agreement meaningless
     - Two closed transistor runs start from the same state in lock and differ only in a reference step of +20 or -20 ps at the same edge. Half the difference of their tank crossings is the loop's response, and the model is compared on that trace.
     - The loop bench's two transistor runs at every corner (locked at tt, slow and fast; model_error_pct 12.8 % at tt and 13.5 % at slow in the clean-clone CI of f6847f1, and 16.2 % at fast at 2.5 ps, where the 5 ps step of that CI moved the two runs' tanks apart before the codes acted and failed the sign test; ``doc/failures/loop_model_agreement_fast.md``), and tests/faults/reversed_sign.patch, which must fail lock_tt. The settling run takes the detector's wiring from pll_core, so with the fault it misses lock (worst phase 158.4 ps, -37 ppm and a run of 64 equal decisions over its last 64 cycles at tt, locked 0, signoff sim of a patched copy, 2026-12-20) and the bench stops before the transistor runs.
   * - F2
     - The fine bank's units shared one inner node biased through about 21 kOhm, so 3 to 4.5 % of every fine step arrived over 0.25 us.
     - A doublet inside the loop that the model lacks
     - The dithered bits f0 to f2 and the static bits f3 to f10 have separate inner nodes, the low node returns to the high one through 10 kOhm, the coupling cmim is about 30 times the minimum MOS capacitor, and fvb sits at 0.71 vdd on the flat part of C(V). The size comment now says that the MOS capacitor sets the LSB.
     - Project row fine_tail_pct (tuning bench, fine-bank transient). It is 0.77 % at tt and 1.05 % at slow and -40 C, so it stays pending after twelve recorded attempts (doc/failures/dco_fine_tail.md).
   * - F3
     - The coarse switches settled in 100 to 800 ns through static 99 kOhm pull-ups, so a band-search compare could count the wrong band.
     - Band search counts the wrong band
     - Every coarse bit has a vdd inverter, a thick-oxide level shifter to vcc and thick-oxide inverters on the switch gates and on the inner-node feed. No static pull-up is left. The sequencer waits 32 reference cycles (256 ns) after every coarse change.
     - Project row coarse_settle_ns (tuning bench, MSB transition against a twin run): 18.8 to 22.8 ns at tt and slow. The logic bench's cold starts run with the wait.
   * - F4
     - The tuning bench loaded the tank with a stale replica of iqdiv's input, about 17 fF a side and a loss short.
     - Every tuning row on the wrong load
     - The tuning bench loads the tank with the real iqdiv, both outbufs with 0.3 pF on each pin, the dummy and div2 with c2c and div8.
     - Every tuning row, measured again at every corner and both temperature ends.
   * - F5
     - At slow the coarse switch's Q is about 21 and the tank swings 0.10 to 0.14 V a side, with no row holding a margin.
     - No margin held on swing
     - The tail steps of c3 and c4 grew from 5 and 10 to 8 and 15 units, so the lowest band runs at 5.3 mA.
     - Project row tank_swing_v: 0.369 V at slow and -40 C, the least at tt and slow.
   * - F6
     - outbuf's tail saw Vce up to 1.44 V at fast, above the 1.4 V rating, and shares vbn with the oscillator.
     - Reliability
     - outbuf has a 64 ohm rppd in its tail's collector (1.445 V to 1.258 V at fast). div2's follower sinks and c2c's tail had the same fault and carry 4 kOhm each.
     - Project row ip_rating_margin (loop bench, every device of the IP in the transistor runs, every corner), and benches/crossings.py at the four crossings.
   * - F7
     - The model's detector never wrapped, so after a 1 MHz step it pulled in where the circuit slips cycles.
     - False pull-in in the cold-start row
     - The model's detector wraps at half a reference period, as fb's 50 % duty cycle makes the circuit's do.
     - tests/test_model.py shows a 1 MHz step slipping four periods and a 0.1 MHz step slipping none. The logic bench's F7 cases slip a period and relock.
   * - F8
     - Kp x 4 and Ki x 16 give about six times the tracking bandwidth with 2 dB of peaking, because of the loop's latency.
     - The acquisition gear misses its ratio
     - The acquisition factors are chosen with the sampled model, Kp x 2.75 and Ki x 5.0, which give 3.99 times the tracking bandwidth at 0.35 ps. They sit in the gear register.
     - Project row gear_ratio (blocks bench, every corner), and model.gear_ratio with its test.
   * - F9
     - The lock rule could not fail once a 20 ps step settled, and the count check passed any working divider.
     - Lock rows cannot catch a bad loop
     - The rule is 2 ppm on the mean fb period, 3 ps from the aperture measured at the run's own time step and runs of at most 16, over the last 64 cycles. The transistor runs start in lock.
     - The loop bench at every corner, tests/test_lock.py with a case for each way to fail, and the reversed-sign fault.
   * - G1
     - A gear at four times the bandwidth cannot absorb the preset's 1 MHz within the lock budget.
     - Blocks lock_time
     - Six pull-in stages from Kp << 8 and Ki << 10 down to Kp << 3 and Ki << 3 run ahead of the gear, each ending after 64 quiet decisions or 1024 cycles, and the 64-decision loss test starts after them. A run loss later goes back through them.
     - The logic bench's S2_preset_residual and cold-start cases, and the cold-start row lock_time (blocks bench, 36 to 38 us at every corner).
   * - G2
     - A held twin drifts with the integer code it holds, up to 144 fs a cycle, which hides a correction of 0.1 to 0.3 ps.
     - Lock and model agreement not shown
     - The held twin is replaced by the pair of closed runs with opposite steps (F1).
     - The loop bench's two transistor runs at every corner (locked at tt, slow and fast; model_error_pct 12.8 % at tt and 13.5 % at slow in the clean-clone CI of f6847f1, and 16.2 % at fast at 2.5 ps, where the 5 ps step of that CI moved the two runs' tanks apart before the codes acted and failed the sign test; ``doc/failures/loop_model_agreement_fast.md``), and tests/faults/reversed_sign.patch, which must fail lock_tt. The settling run takes the detector's wiring from pll_core, so with the fault it misses lock (worst phase 158.4 ps, -37 ppm and a run of 64 equal decisions over its last 64 cycles at tt, locked 0, signoff sim of a patched copy, 2026-12-20) and the bench stops before the transistor runs.
   * - G3
     - Halving the time step for deterministic jitter moves the tank by 0.1 % and unlocks the run.
     - dj_slow cannot converge
     - Lock codes and the fitted oscillator are taken at the step of the run that uses them. LOOP_STEP sets the step of the loop bench's sweep, anchor, detector search and transistor runs, and ``make loop-halving`` runs the bench at slow at 5 ps and 2.5 ps with the jitter run. The bench runs at 2.5 ps at fast and 5 ps elsewhere: at fast and 5 ps the pair's two runs took 47 time points apart after the step, and trap's step-dependent frequency error moved their tanks apart by 0.04 ps before the codes acted.
     - Pending as loop_halving and dj_slow. At slow with the drawn divider's extraction (signoff sim with LOOP_STEP, 2026-12-21), the 5 ps run took band 8 and fine 819.3, locked, and gave a response of 0.398 ps (model 0.352 ps) and model_error_pct 11.25 %. Its jitter run missed the lock rule (64 equal decisions, 2.97 ppm), because the tank drifts by about -0.37 ppm a cycle at a fixed code, so it gave no dj_pp_ps (TIE of I 1.43 ps peak to peak out of lock; ``doc/failures/loop_jitter_run_drift.md``). The 2.5 ps run took band 8 and fine 897.6, locked, and gave 0.397 ps (0.3 % from 5 ps) and model_error_pct 18.4 % (63 % from 5 ps); its jitter run missed lock too (1.52 ps of TIE out of lock). The step halving is not shown to move every figure under 10 %.
   * - G4
     - Settling every coarse transition and fine carry on the loaded oscillator costs about a day of CPU.
     - CI time
     - The fine tail comes from a fine-bank transient. Only the MSB coarse transition and the 1023 to 1024 carry settle on the loaded oscillator in CI, each against a twin run.
     - Project rows coarse_settle_ns and fine_tail_pct in CI. `make settling-sweep` runs every transition and carry, and has not been run yet (about 5 hours a corner).
   * - F10
     - The dummy was a hand copy of div2, so a change to div2 would not reach the load on Q.
     - Q's load drifts from I's
     - The dummy is an instance of div2 with an instance of c2c on its outputs, the converter loaded by the clock input of div8.
     - The cml_iq deck (I/Q error 0.003 degree at tt) and the crossings.
   * - F11
     - Every ngspice log with the kit's HBTs prints "The temperature limiting function received NaN."
     - None found
     - The message comes from the temperature limiter of the self-heating HBT model (selft=1), once per run from the operating point. Supplying the operating point removes it and leaves every figure unchanged.
     - doc/failures/hbt_temperature_nan.md, with benches/decks/hbt_selfheat_nan.sp.
   * - F12
     - The kit's flip-flops in div8 pushed a floating stack node 0.22 V past the rails, 1.497 V across a thin-oxide device at fast.
     - Reliability
     - div8 is drawn from pass-gate flip-flops whose every storage node is held by an inverter output.
     - benches/div8_rating.py at every corner and crossing (1.315 V at fast, a margin of 5 mV), the div8 bench, and the loop bench's ip_rating_margin.
   * - F13
     - At slow and 125 C the single-unit clock pairs' offset skews I and Q against the 0.25 V tank: 6 of 40 samples exceed 2.0 degrees.
     - Blocks iq_error
     - The dco's tail on vbd (tank 0.40 V at slow and 125 C) and four units a clock transistor: worst of 40 samples 1.200 deg at slow, 1.355 at tt and 125 C.
     - ``make iq-samples``.
   * - F14
     - The documents called power met without the logic, mistimed a search started by the settling-time write, and misgave kp and ki at kf 58.
     - Misleads users
     - Power with logic 49.1 to 62.1 mW, pending; settling time written first; kp 23602, ki 198.
     - ``power_with_logic`` (pending).
   * - H13
     - The sign-off cost 548 core-minutes, and about 750 with the drawn divider in every bench. That run took 120 minutes on 8 cores and could not land, and a machine may have 2 cores.
     - Nothing lands
     - Each figure is measured once at the least cost that keeps it honest. The tank decks load c2c with a kit capacitor of div8's clock-pin size. Bands come from the bank's bit capacitances in tail groups, each checked code within 0.02 step of its sum. Settling is read against each run's own end. Every deck starts near its steady state by .ic. The impulse sensitivity runs at tt only. The loop's band search uses 4 ns runs, and the pair's two decks carry the same breakpoints. The monitor's tap search runs in one deck a skew point. The faults rerun short benches. Runs without mismatch merge the extraction's identical fingers. CI sizes its runs from nproc. KLU serves where its operating point holds (loop, blocks, monitor).
     - The clean-clone CI of commit 94275cd (2026-12-22): 154.4 core-minutes and 21.9 minutes on 8 cores, SIGNOFF OPEN with every failing row pending and SIGNOFF PASS for the drawn divider. The datasheet's bench cost section gives each bench's figure and each cut's before and after figure.
   * - H14
     - The flow took 41 minutes and 69 CPU-minutes on a 546 um die at 45 % utilisation, with a clock tree of 175 sg13g2_buf_16 and five detailed-routing passes.
     - CI time, logic power
     - Utilisation 60 %, placement density 0.7, a clock tree of sg13g2_buf_8 and smaller buffers, global routes steered off Metal2 and Metal3, Metal2 fill shapes for its density rule, and the flow's threads from nproc. The logic's own cuts and the registered read port are pending with the logic's power row.
     - The flow bench in the same CI: 30.4 core-minutes on 8 threads and 10 minutes of wall time, setup slack 0.193 ns and hold slack 0.113 ns with the 5 % derate, 0 routing and DRC violations, 8.41 mW with inputs held (``doc/flow.md``).
   * - J1
     - The jitter run at slow is made outside CI, and both of its runs missed the lock rule because the tank falls by about 0.37 ppm a reference cycle at a fixed code. The tank's start by .ic at 0.05 V either side of vcc couples about 50 mV onto the fine bank's inner nodes, which return to fvb over some 845 ns. Judging lock over 16 cycles was rejected, because a run limit of 16 cannot fail on 16 decisions.
     - Blocks dj_slow
     - Every transistor deck starts from one state, in which the oscillator's slow nodes are set where the steady oscillation leaves them (the fine bank's inner nodes fxh, fxl, fyh, fyl and fvb, the bias and decoupling nodes and the HBTs' thermal nodes). Every transistor deck prints its tank's drift at a fixed code in ppm a reference cycle, which must stay within 0.05 ppm a cycle on the loop and tuning decks. The jitter run at slow joins CI beside the pair with 66 closed cycles, the full lock rule over the last 64 and dj_pp_ps from I's rising differential crossings. The model's peak-to-peak phase wander of I over 5000 cycles at slow is printed beside it.
     - The dj_slow row in CI, and the drift figures printed by the loop bench. The loop decks start from the shared start state, and the jitter run at slow holds its tank within 0.01 ppm a cycle. It missed lock until a held run measured the reference's pull on the tank (+10 ppm) and the closed loop's own flip point (1.3 ps early of the one behind div8), and now locks with dj_pp_ps 0.514 ps at 5 ps. The sweep, pair, iq and monitor decks still drift by more than 0.05 ppm a cycle, and the tuning and blocks benches keep their own start schemes, since the shared start raised the tuning bench's CPU by 76 % and met the limit in no deck (deck_drift, pending).
   * - J2
     - The halving study asked every figure to move by less than 10 % of its value. model_error_pct is a residual near zero (at fast 6.7 % at 5 ps and 2.3 % at 2.5 ps, a move of 190 %), and the lock code moves by trap's own frequency error (78 codes at slow), so neither can pass at any step.
     - Blocks the halving study
     - The study judges the transistor runs' own outputs. The pair's per-cycle response trace must move by less than 10 % of its RMS, and dj_pp_ps and power_mw by less than 10 % of their values. model_error_pct passes when its value at the coarse step plus its move stays within the 20 % limit. The lock code's move is printed against trap's (2 pi / N)^2 / 12. CI runs each corner at the coarsest step that passes.
     - The halving study's record at tt, slow and fast (``make loop-halving``, ``doc/loop_swaps.md``). No corner passes, because a step of the other size moves the lock code and with it the pair's decisions, so the response trace moves by 11 to 26 % of its RMS. Every corner runs at 5 ps, and loop_halving stays pending.
   * - J3
     - At slow the monitor reads about 1.9 degrees low at zero skew (error 2.71 degrees against 2.5). The base-current difference between the XOR and the string's replicas explains about 0.34 degree of it, and the upper quad's forward-biased base-collector junction very little. Followers on the XOR's inputs leave no headroom.
     - Blocks the monitor row at slow
     - The slow offset is split in the XOR run (the mean currents into xp and xn against the replicas', and the follower levels) before a change is chosen. A code is read at its tap's centre, (code - 31.5) x 0.5 degree. A smaller load drop (for example 375 ohm with the string's ends at a quarter and three quarters) lowers the upper quad's forward bias and keeps the tail's headroom.
     - The monitor bench at every corner on the dco in pll_core. It is not built yet, and the monitor row stays pending.
   * - J4
     - The whole monitor cell's operating point does not converge, on or off, so the monitor is not in pll_core. Its bench drives the divider from a tank replica that settles at 0.172 V at slow against the dco's 0.25 V. Its 330 or so MOS devices (264 in the tap selector) could add some 45 % to every deck that carries it.
     - Blocks monitor_in_core
     - The whole monitor goes into pll_core and onto every bench's oscillator, off in mission mode, with an operating point that converges on the default solver at every corner, temperature end and mismatch sample. The tap selector is made leaner (two levels of eight, for example), monitor-on decks start from a saved state, and the monitor adds at most 15 % to a loop deck's CPU. The monitor bench drives the divider from the dco at the corner's lock band and amplitude code.
     - The operating points at every corner, the monitor bench on the dco in pll_core, and the bench cost table. None of these is built yet, and monitor_in_core stays pending.
   * - J5
     - mon_enable joins vbm (about 1.3 pF held at 0 V) to vbn, the bias of every CML tail, through a PMOS switch. About 1 pC is then drawn from vbn's follower in lock, and the tails of the divider and buffers dip by an amount not yet worked out.
     - May drop lock
     - vbm is precharged from its own source before it joins vbn, or the monitor is biased from its own branch.
     - The monitor switched on in the iq bench's tank deck at tt and slow, against the same run held off, must move I's phase by less than 1 ps. This run is not built yet.
