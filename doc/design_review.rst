Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked concrete cases through the plan by hand and with a behavioural loop iteration, and reported only faults they could show. A second reading of the plan added cases S1 and S2. The table keeps each finding, its severity, the fix and the test or run that covers it. A test marked pending is listed in ``signoff/pending`` until its part is built.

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
     - The bandwidth and peaking rows (model, pending). ``tests/test_loop_filter.py`` checks the depth of two cycles in the logic.
   * - R3
     - Five compares leave the target up to 1.17 coarse steps from mid-scale, beyond a 10-bit fine bank's reach.
     - Blocks cold start
     - A sixth compare at M = 512 keeps the nearer band, the fine code is preset from the counts, and the fine bank has 11 bits.
     - The tuning bench prints ``headroom_steps``. The cold-start sweep over targets is pending with the sequencer.
   * - R4
     - The coil alone moves the tank by 1.2 coarse steps from -40 to 125 C at a fixed code, and a band hop in lock slips cycles.
     - Blocks holding lock in use
     - The 11-bit fine bank covers the residual and the whole drift each way, so no band change happens in lock.
     - The tuning bench prints ``drift_steps`` beside ``headroom_steps``. The temperature ramp in the model is pending.
   * - R5
     - A counter in the fb domain and the Johnson state change on different fb edges, so a sample can read a count eight low.
     - Blocks the bandwidth row on some starts
     - No counter in the fb domain. The logic samples the four state bits each reference cycle and adds the wrapped phase advance.
     - Pending with the counter logic.
   * - R6
     - A late oscillator start gives a band-search result 5.7 % fast, and the loop then slips with balanced decisions while locked is asserted.
     - False lock, or no lock until reset
     - The start is held until a count lies within 25 % of its target. Lock needs a 512-cycle count within 2, and a count off by a quarter step returns to band search.
     - Pending with the sequencer and the logic bench.
   * - R7
     - Acquisition from a random fb phase takes 95 to 566 us.
     - Blocks lock_time
     - The fine code is preset from the counts and the phase is pulled in by the proportional path at a large step before the gear starts.
     - The model's cold start over 20 random phases and targets (pending).
   * - R8
     - A 20 ps phase step in tracking gives runs of about 190 decisions, and a loss-of-lock limit of 64 drops locked.
     - Costs margin
     - The run limit is 512 in tracking and 64 in acquisition.
     - The loop bench applies a 20 ps phase step in tracking gear. The logic bench case is pending.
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
     - Pending with the sequencer. The model's cold start must show it.
   * - F1
     - The transistor run's held twin saw the reference at another phase. Of its 3.3 ps correction at tt, 2.9 ps was the detector's kickback on fb, so the sign test would pass a reversed loop.
     - Lock on transistors not shown, model agreement meaningless
     - Two closed transistor runs start from the same state in lock and differ only in a reference step of +20 or -20 ps at the same edge. Half the difference of their tank crossings is the loop's response, and the model is compared on that trace.
     - @F1@
   * - F2
     - The fine bank's units shared one inner node biased through about 21 kOhm, so 3 to 4.5 % of every fine step arrived over 0.25 us.
     - A doublet inside the loop that the model lacks
     - @F2@
     - @F2T@
   * - F3
     - The coarse switches settled in 100 to 800 ns through static 99 kOhm pull-ups, so a band-search compare could count the wrong band.
     - Band search counts the wrong band
     - @F3@
     - @F3T@
   * - F4
     - The tuning bench loaded the tank with a stale replica of iqdiv's input, about 17 fF a side and a loss short.
     - Every tuning row on the wrong load
     - @F4@
     - @F4T@
   * - F5
     - At slow the coarse switch's Q is about 21 and the tank swings 0.10 to 0.14 V a side, with no row holding a margin.
     - No margin held on swing
     - @F5@
     - @F5T@
   * - F6
     - outbuf's tail saw Vce up to 1.44 V at fast, above the 1.4 V rating, and shares vbn with the oscillator.
     - Reliability
     - @F6@
     - @F6T@
   * - F7
     - The model's detector never wrapped, so after a 1 MHz step it pulled in where the circuit slips cycles.
     - False pull-in in the cold-start row
     - @F7@
     - @F7T@
   * - F8
     - Kp x 4 and Ki x 16 give about six times the tracking bandwidth with 2 dB of peaking, because of the loop's latency.
     - The acquisition gear misses its ratio
     - @F8@
     - @F8T@
   * - F9
     - The lock rule could not fail once a 20 ps step settled, and the count check passed any working divider.
     - Lock rows cannot catch a bad loop
     - The rule is 2 ppm on the mean fb period, 3 ps from the aperture measured at the run's own time step and runs of at most 16, over the last 64 cycles. The transistor runs start in lock.
     - @F9T@
   * - G1
     - A gear at four times the bandwidth cannot absorb the preset's 1 MHz within the lock budget.
     - Blocks lock_time
     - @G1@
     - @G1T@
   * - G2
     - A held twin drifts with the integer code it holds, up to 144 fs a cycle, which hides a correction of 0.1 to 0.3 ps.
     - Lock and model agreement not shown
     - The held twin is replaced by the pair of closed runs with opposite steps (F1).
     - @F1@
   * - G3
     - Halving the time step for deterministic jitter moves the tank by 0.1 % and unlocks the run.
     - dj_slow cannot converge
     - Lock codes and the fitted oscillator are taken at the step of the run that uses them.
     - Pending with the drawn divider, with dj_slow.
   * - G4
     - Settling every coarse transition and fine carry on the loaded oscillator costs about a day of CPU.
     - CI time
     - @G4@
     - @G4T@
