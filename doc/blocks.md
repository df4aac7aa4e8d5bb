# Block bench and model fit

The blocks bench (`benches/blocks.py`) simulates the analog blocks at one corner, fits the loop model to them, and then runs the fitted model with the logic. Every figure it prints comes from the schematics with estimated wire loads and the drawn divider's extraction, or from the model fitted to them, and the log names which. You run it at one corner with

    signoff sim signoff/aegquadclock.toml blocks --corner tt

The decks it runs are files in `benches/decks/` (table below). Each holds the typical corner between `* begin corner` and `* end corner`, and you can run it by hand from the repository root with the kit's `.spiceinit` beside it. The bench puts its run's header and netlists in place of the corner, sets the `.param` lines and writes the `.control` block, so the Python only sets parameters, starts runs and reads results. Every transient runs with KLU, and the bench fails when a log does not say that KLU was used. The noise decks never use it.

| Deck | Circuit | Runs |
|---|---|---|
| blocks_oscillator | dco with its coil, code buffers and bias cell, iqdiv with both outbufs, both converters loaded by div8's clock pin (a kit capacitor) | start run, static codes, fine step, banks powered down, kicked runs and their twin, and the lock band's run with div8, refbuf and bbpd on the feedback converter |
| blocks_detector | refbuf and bbpd, fb from kit buffers | three aperture rounds and the metastability run |
| blocks_oscillator_bias, blocks_oscillator_noise | the loaded oscillator with its tank and bases held at one bias point | base currents, then .noise into the tank |
| blocks_refbuf_noise, blocks_bbpd_noise, blocks_div2_noise, blocks_c2c_noise, blocks_div8_noise | one block held at its threshold with its load | .noise |

## Start state

Every oscillator run starts near its steady state, so that it spends little simulated time before the window it is read in. A start run at band 16 and fine 1024 runs 8 ns from its operating point. Its last eight cycles give the tank's swing and the averages of the slow nodes: vbn and vbd with the bias cell's filter nodes r and rd, the tail node, the pair's bases and vbb. Every later run holds those nodes at their averages by .ic in its operating point and releases them at 0, and a 21 ps kick sized to the start run's swing (its charge scaled by 1/f^2 to the run's expected band) starts the tank. The log prints the time each run spends before its window (0.5 ns).

From that start the tank reads within 50 ppm of its settled frequency after 0.5 ns, against 87 ppm from a plain operating point. The rest is the bias cell's own answer to the swing starting. vbn must not be held without r (`doc/failures/blocks_start_state_bias_windup.md`).

## Oscillator

| Figure | How it is measured |
|---|---|
| Band frequencies at fine 1024 | The codes that the tuning bench's band model needs are simulated (13 for the present bank, among them both codes of every binary carry), every other band is summed from the bits in 1/f^2, and the period is fitted from 0.5 to 2 ns. The bench fails where a checked code misses its sum by more than 0.02 coarse step, and the log prints every miss |
| Fine gain between fine 512 and 1536 | Band 16 at ten fine codes from 0 to 2047 (1023 and 1024 included), linear between them, shared by every band |
| Fine tail fraction | Fine 512 to 1536 at 0.5 ns, frequency 7.5 to 9.5 ns against both static codes in the same window |
| Fine tail time constant | The same step with the oscillator powered down, recovery of the fine bank's inner nodes |
| Coarse settling time constant | Band 15 to 16 with the oscillator powered down, the slowest of bit 4's switch gate, its inverse and inner nodes |

| Oscillator figure | tt | slow | fast |
|---|---|---|---|
| Bands at fine 1024 | 4.3718 to 3.6959 GHz | 4.1992 to 3.5275 GHz | 4.5490 to 3.8749 GHz |
| Worst checked code against its sum | -0.0008 step (code 3) | -0.0014 step (code 27) | +0.0011 step (code 27) |
| Fine gain (fine_gain_ppm) | 13.62 ppm | 11.39 ppm | 16.06 ppm |
| Fine tail fraction | 0.561 % | 0.622 % | 0.575 % |
| Fine tail time constant | 1192 ns | 1435 ns | 967 ns |
| Coarse settling time constant | 9.87 ns | 13.56 ns | 7.75 ns |

The bands are taken at fine 1024, where the model's bands are defined, and not at the fine ends as in the tuning bench. The full 32-band sweep is the tuning bench's recorded make target. Fine 512 and 1536 are read from the tail statics and fine 1024 from band 16's run. The time constants are taken with the oscillator off, because a transient of several microseconds at 5 ps steps would cost hours.

## Detector and dividers

The detector decks hold refbuf and bbpd as built. The reference comes from a 100 ps source through its rppd source resistance, and fb and fbb come from kit buffers, one lead a reference cycle. Three rounds of 16 leads narrow the flip point to about 0.16 ps, and 12 leads from 3 ps to 10 fs either side of it then give the point where the decision time diverges (the aperture, fb after ref_clk) and the regeneration time constant, from the latch's decision time against the log of the distance from the flip. The first two rounds only bracket the flip and run at 5 ps steps. The last round and the metastability run, which give every detector figure, run at 2 ps. At 5 ps throughout, fast read the aperture 0.2 ps late, the regeneration time constant 2 % short and bbpd's jitter 6 % high, because fb's edge was read between fewer samples.

The divider delays come from the lock band's run with div8 (from state 0000), refbuf and bbpd on the feedback converter, 10.5 ns from the start state. It is the only oscillator run that carries div8, because div8's timing is measured there alone. Its four stages (tank to iqdiv, iqdiv to div2, div2 to c2c, c2c to fb) read 8.6, 38.8, 254.6 and 252.7 ps at tt, against 8.6, 38.8, 253.8 and 252.7 ps in the 36 ns runs that carried div8 in every kicked deck. A replay of div2's recorded output into a deck of c2c and div8 alone was tried and dropped (`doc/failures/blocks_divider_replay.md`).

| Detector and divider figure | tt | slow | fast |
|---|---|---|---|
| Aperture (detector_offset_ps) | 39.82 ps | 57.92 ps | 29.44 ps |
| Regeneration time constant | 49.7 ps | 73.3 ps | 33.7 ps |
| refbuf delay | 80.2 ps | 103.4 ps | 65.7 ps |
| Divider delay, tank to fb | 554.7 ps | 774.0 ps | 405.8 ps |

The metastable window, the input range whose decision takes longer than 2 ns, is below 1e-21 s at every corner.

## Jitter estimate

ngspice's devices are silent in transient, so the jitter of I is an estimate from simulated sensitivities and device noise. At tt, where the jitter row is, the oscillator's impulse sensitivity comes from 24 differential charge kicks of 2 fC spread over the cycle, 12 in each of two transients, against a twin without kicks. Kicks are a whole number of periods plus 1/24 of a period apart, so that they land on every 24th of the cycle (`doc/failures/blocks_kick_phases.md`). Each deck carries both kick trains as pulse sources, the other deck's at zero current, so the three take the same time points. The kicked decks and their twin keep the kit capacitor on c2c.

At slow and fast the sensitivity comes from the tank's own waveform in the chain run, which costs no run of its own. A charge q moves the tank's voltage by q/C, with C = 1/(w^2 L) from the coil's 0.8 nH, and if the swing returns to its size at once an edge moves by -q v' / (C (v'^2 + w^2 v^2)). This is the rule of an ideal LC tank. It leaves out the phase that the swing's recovery adds, and the mean of the sensitivity that folds flicker noise into the band. The bench prints both estimates wherever it kicks. The oscillator's share of the detector's input jitter was compared at every corner:

| Corner | From the kicks | From the waveform | Detector sigma, kicks and waveform |
|---|---|---|---|
| tt | 0.0420 ps | 0.0394 ps | 0.4175 and 0.4172 ps |
| slow (a run with kicks, outside CI, detector then at 5 ps) | 0.0811 ps | 0.0751 ps | 0.5745 and 0.5737 ps |
| fast (a run with kicks, outside CI) | 0.0214 ps | 0.0201 ps | 0.3453 and 0.3453 ps |

So the rule moves the detector's sigma, from which the loop's gains and figures follow, by under 0.2 %. The oscillator's high-passed share of jitter_rms_ps, whose row is at tt alone, is the rule's at slow and fast and reads low there (0.280 ps against 0.310 ps from the kicks at slow, 0.061 ps against 0.065 ps at fast).

| Source, 10 kHz to 62.5 MHz (ps rms) | tt | slow | fast |
|---|---|---|---|
| Reference | 0.067 | 0.057 | 0.073 |
| refbuf | 0.004 | 0.005 | 0.004 |
| bbpd | 0.071 | 0.106 | 0.047 |
| Dividers | 0.019 | 0.026 | 0.011 |
| Oscillator, high-passed by the loop | 0.141 | 0.280 | 0.061 |
| Bang-bang and delta-sigma (model) | 0.075 | 0.076 | 0.077 |
| Total (jitter_rms_ps) | 0.188 | 0.315 | 0.132 |

| Detector input jitter (ps rms an edge) | tt | slow | fast |
|---|---|---|---|
| bbpd | 0.274 | 0.457 | 0.163 |
| Dividers | 0.085 | 0.135 | 0.045 |
| Oscillator | 0.042 (kicks) | 0.075 (waveform) | 0.020 (waveform) |
| refbuf | 0.006 | 0.007 | 0.005 |
| Total with the 0.3 ps reference (sigma) | 0.418 | 0.568 | 0.345 |

The phase noise by source is written to phase_noise.csv in the run folder. `doc/plots/plots.py` reads it from the tt run folder, beside the log, and draws `doc/plots/phase_noise.png`.

## Loop figures

The model takes the fit above (plant.CornerFit) and the gains that the logic's calibration divides out of the counted Kf on the lock band. The jitter transfer is taken over four detector seeds in both gears. The cold starts run the logic in Icarus under cocotb around the fitted plant, from 20 random phases and targets at band edges, and the worst is printed.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| Cold start to lock, worst of 20 (lock_time_us) | 36.2 us | 37.0 us | 36.6 us | 60 us |
| Tracking bandwidth (bandwidth_mhz) | 2.00 MHz | 1.43 MHz | 2.50 MHz | 1.4 to 2.6 MHz (stretch 1.7 to 2.3) |
| Jitter peaking (peaking_db) | 0.69 dB | 0.80 dB | 0.65 dB | 1.0 dB |
| Acquisition over tracking bandwidth (gear_ratio) | 3.99 | 3.57 | 4.02 | 3.6 to 4.4 |

The bandwidth at slow rose from 1.35 MHz to 1.43 MHz and now meets its row, and the gear ratio from 3.47 to 3.57. Both follow the oscillator's share of the detector's jitter at slow, which had been read from kicks bunched into part of the cycle (`doc/failures/blocks_kick_phases.md`). Kicks spread over the whole cycle and the waveform rule agree on it (0.081 and 0.075 ps). The gear ratio missed its row at slow in those runs, where the detector's input jitter (0.57 ps, most of it bbpd's) narrows the acquisition gear more than the tracking gear, and calibration corrects Kf only. These figures are from `signoff sim` runs of the bench on 2026-12-22.

With the dco's tail on vbd and four units a clock transistor in iqdiv the bench gave these figures in the clean-clone CI of ba0b645 (2026-12-24). The gear ratio at slow misses its row again (3.571), and the detector's input jitter there is unchanged (0.567 ps). With two units a clock transistor it read 3.606 in the CI of 6117922, and what moved it was not run.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| Cold start to lock, worst of 20 (lock_time_us) | 36.0 us | 36.2 us | 36.8 us | 60 us |
| Tracking bandwidth (bandwidth_mhz) | 2.01 MHz | 1.45 MHz | 2.47 MHz | 1.4 to 2.6 MHz (stretch 1.7 to 2.3) |
| Jitter peaking (peaking_db) | 0.70 dB | 0.79 dB | 0.64 dB | 1.0 dB |
| Acquisition over tracking bandwidth (gear_ratio) | 4.00 | 3.57 | 4.07 | 3.6 to 4.4 |
| Integrated jitter of I, estimate (jitter_rms_ps) | 0.176 ps | 0.262 ps | 0.135 ps | 2.0 ps at tt |

## Fault

`tests/faults/bbpd_latch_pair_narrow.patch` draws the latch's cross-coupled NMOS pair (m4, m5) at 0.15 um instead of 1 um. The detector still decides, but its noise rises, the detector's sigma with it, and the calibrated tracking bandwidth falls while its peaking rises. The [[fault]] entry expects peaking_tt to fail. That project row holds the specification's peaking limit at typical alone, so the fault reruns the blocks bench at tt in place of three corners, at about 7 core-minutes.

| Figure at tt | Clean tree | Fault applied |
|---|---|---|
| bbpd's input jitter | 0.274 ps | 1.250 ps |
| Detector sigma | 0.418 ps | 1.288 ps |
| Tracking bandwidth | 2.00 MHz | 0.68 MHz |
| Peaking (peaking_tt, at most 1.0 dB) | 0.69 dB | 1.70 dB |
| CPU of the run | 402 s | 411 s |

The fault's figures are from a scratch clone of the tree with the patch applied and `make netlist` run there, on 2026-12-22.

## Bench cost

The bench runs its decks from one pool of ngspice processes, each single-threaded, inside the project's core slots. The detector's chain holds one process from start to end, because every round waits for the one before it. The oscillator's path takes the others: the start run, the static decks, then the lock band's decks (the chain run, and at tt the kicked decks and their twin), then the noise at the bias points. The banks and the noise decks of refbuf, bbpd and div8 wait until the lock band's decks hold their processes. At the end, the jitter transfer, both gears and the 20 cold starts share a pool of processes, as many as the core slots allow up to four.

Every run below is `signoff sim signoff/aegquadclock.toml blocks --corner CORNER` on 2026-12-22 with two core slots, on the shared 8-core machine. The CPU is user plus system time of the whole run, ngspice, Python and Icarus.

| CPU of a run | tt | slow | fast |
|---|---|---|---|
| Before (every deck from its operating point, 32 bands, kicks at every corner, div8 in the kicked decks) | 742 s | 787 s | 751 s |
| After | 402 s | 324 s | 302 s |

| Deck group, CPU at tt | Before | After |
|---|---|---|
| Start run, static codes, tail statics and fine step | 292 s (42 runs) | 102 s (1 start, 23 runs) |
| Detector | 109 s | 75 s |
| Kicked decks and twin | 225 s (36 ns, with div8) | 108 s (33 ns, without div8) |
| Chain run with div8 | | 18 s |
| Banks | 31 s | 25 s |
| Noise at the bias points and of the blocks | 39 s | 35 s |
| Model, gears, cold starts and Python | 44 s | 37 s |

Each cut was also measured alone on a named deck at tt.

| Cut | Deck | Before | After |
|---|---|---|---|
| div8 off the oscillator decks | lock band's run, 10.5 ns from the start state | 17.5 s with div8, refbuf and bbpd | 12.3 s with the kit capacitor |
| KLU | the same run with div8 | 19.0 s | 17.5 s |
| Bands from the bits | band runs | 32 runs, 185 s | 13 runs |
| No wasted time before the window | one static code | 3 ns from its operating point (1.5 ns before its window), about 5.8 s | 2 ns from the start state (0.5 ns before its window), about 3.5 s |
| Sensitivity at tt only | kicked decks and twin at slow and fast | 221 s and 274 s | none |
| Detector | two bracketing rounds at 5 ps | 29 s each | 12 s each |

The model's runs and the cold starts cost under a core-minute a corner: the jitter transfer takes 3 s, the 20 cold starts in Icarus (two builds of the logic and 20 runs of about 0.7 s) 15 to 16 s, and the gears' runs, the bang-bang run and Python itself the remaining 20 s or so.
