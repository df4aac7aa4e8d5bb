# Block bench and model fit

The blocks bench (`benches/blocks.py`) simulates the analog blocks at one corner, fits the loop model to them, and then runs the fitted model with the logic. Every figure it prints comes from the schematics with estimated wire loads, or from the model fitted to them, and the log names which. You run it at one corner with

    signoff sim signoff/aegquadclock.toml blocks --corner tt

It runs up to four ngspice processes at once, prints the wall time of each stage as it ends, and prints its own wall and CPU time at the end. Bench cost below gives the figures of a run at tt.

## Oscillator

The oscillator decks hold the dco with its coil, code buffers and bias, loaded by iqdiv, div2 with c2c, the dummy and both outbufs with 0.3 pF on each pin. They run at 5 ps steps with trap integration.

| Figure | How it is measured | tt | slow | fast |
|---|---|---|---|---|
| Band frequencies at fine 1024 | Decks of four coarse codes step through the bank with `alter`, each transient from its own operating point, and fit the period between 1.5 and 3 ns | 4.342 to 3.678 GHz | 4.172 to 3.512 GHz | 4.518 to 3.856 GHz |
| Fine gain between fine 512 and 1536 | Band 16 at ten fine codes from 0 to 2047 (1023 and 1024 included), linear between them, shared by every band | 13.64 ppm | 11.43 ppm | 15.96 ppm |
| Fine tail fraction | Fine 512 to 1536 at 3 ns, frequency 7 to 9 ns after the step against both static codes at the same time | 4.0 % | 4.6 % | 3.8 % |
| Fine tail time constant | The same step with the oscillator powered down, recovery of the shared inner node (fx, fy) | 273 ns | 341 ns | 220 ns |
| Coarse settling time constant | Band 15 to 16 with the oscillator powered down, the slowest of the switch gate, its inverse and the inner nodes of bit 4 | 182 ns | 210 ns | 167 ns |

The time constants are taken with the oscillator off because a transient of several microseconds at 5 ps steps would cost hours. The tank's swing therefore does not rectify onto the bank's nodes in these two runs.

## Detector and dividers

The detector decks hold refbuf and bbpd as built. The reference comes from a 100 ps source through its rppd source resistance, and fb and fbb come from kit buffers, one lead a reference cycle.

| Figure | How it is measured | tt | slow | fast |
|---|---|---|---|---|
| Aperture (fb after ref_clk at the flip) | Three rounds of 16 leads narrow the flip to 0.15 ps, then 12 leads from 3 ps to 10 fs either side give the point where the decision time diverges | 39.82 ps | 57.92 ps | 29.44 ps |
| Regeneration time constant | Decision time of the latch's own nodes against the log of the distance from the flip | 49.7 ps | 73.3 ps | 33.7 ps |
| Divider delay (tank to fb) | Sum of the stage delays of iqdiv, div2, c2c and div8 in the oscillator deck with the whole chain | 512 ps | 698 ps | 378 ps |

The metastable window, the input range whose decision takes longer than 2 ns, is below 1e-21 s at every corner.

## Jitter estimate

ngspice's devices are silent in transient, so the jitter of I is an estimate from simulated sensitivities and device noise. The oscillator's impulse sensitivity comes from 24 differential charge kicks of 2 fC spread over the cycle, 12 in each of two transients, against one transient without kicks that steps through the same breakpoints. Its noise comes from .noise at eight bias points of the cycle, with the tank and the pair's bases held at their voltages of that moment. refbuf is referred to its input and divided by the slew of ref_in. bbpd is referred to fb at its evaluation phase and taken up to 1/(2 tau) of its regeneration. div2, c2c and div8 are read at their outputs against their own slews. The reference is 0.3 ps rms white. The bang-bang and delta-sigma share is what the model adds, run for 2^19 cycles with the detector's sigma, beyond the detector-side sources shaped by the loop.

| Source, 10 kHz to 62.5 MHz (ps rms) | tt | slow | fast |
|---|---|---|---|
| Reference | 0.061 | 0.053 | 0.067 |
| refbuf | 0.004 | 0.005 | 0.004 |
| bbpd | 0.067 | 0.101 | 0.044 |
| Dividers | 0.011 | 0.015 | 0.007 |
| Oscillator, high-passed by the loop | 0.149 | 0.316 | 0.081 |
| Bang-bang and delta-sigma (model) | 0.067 | 0.068 | 0.072 |
| Total (jitter_rms_ps) | 0.187 | 0.343 | 0.135 |

| Detector input jitter (ps rms an edge) | tt | slow | fast |
|---|---|---|---|
| bbpd | 0.27 | 0.46 | 0.16 |
| Dividers | 0.053 | 0.086 | 0.029 |
| refbuf | 0.006 | 0.007 | 0.005 |
| Total with the reference and the oscillator (sigma) | 0.41 | 0.56 | 0.34 |

The phase noise by source is written to phase_noise.csv in the run folder. `doc/plots/plots.py` reads it from the tt run folder, beside the log, and draws `doc/plots/phase_noise.png`.

## Loop figures

The model takes the fit above (plant.CornerFit) and the gains that the logic's calibration divides out of the counted Kf on the lock band. The jitter transfer is taken over four detector seeds in both gears. The cold starts run the logic in Icarus under cocotb around the fitted plant, from 20 random phases and targets at band edges, and the worst is printed.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| Cold start to lock, worst of 20 (lock_time_us) | 37.9 us | 36.8 us | 36.3 us | 60 us |
| Tracking bandwidth (bandwidth_mhz) | 1.66 MHz | 1.22 MHz | 2.04 MHz | 1.4 to 2.6 MHz (stretch 1.7 to 2.3) |
| Jitter peaking (peaking_db) | 0.72 dB | 0.91 dB | 0.69 dB | 1.0 dB |
| Acquisition over tracking bandwidth (gear_ratio) | 3.77 | 3.39 | 4.00 | 3.6 to 4.4 |

The tracking bandwidth misses its row at slow, and the gear ratio with it, because the detector's estimated input jitter rises from 0.34 ps at fast to 0.56 ps at slow, and calibration corrects Kf only. The tt and fast figures are from `signoff sim` runs of the bench. The slow figures are from the simulations of a `signoff sim` run at slow, with its three divider noise decks run again after the fix in `doc/failures/blocks_divider_noise_operating_point.md`.

## Fault

`tests/faults/bbpd_latch_pair_narrow.patch` draws the latch's cross-coupled NMOS pair (m4, m5) at 0.15 um instead of 1 um. The detector still decides, but its input-referred noise rises from 22 to 103 mV rms, the detector's sigma from 0.41 to 1.29 ps, and the calibrated tracking bandwidth falls to 0.59 MHz with 1.9 dB of peaking. Those figures come from a tt run that reused the clean oscillator decks and simulated the detector and its noise again. The [[fault]] entry expects peaking_tt to fail. That project row holds the specification's peaking limit at typical alone, so the fault reruns the blocks bench at one corner in place of three, and the bandwidth row is not used because it is already open at slow.

A first candidate, the top fine bit at twice its weight, was dropped. The fit then puts the lock point on the bit's own carry, where the model's transfer has no 3 dB point, so the bench stops with an error instead of failing a row.

## Bench cost

The bench runs its decks from one pool of four ngspice processes, each single-threaded. The detector's chain (three aperture rounds and the metastability deck) holds one process from start to end, because every round waits for the one before it. The oscillator's path takes the other three: the static decks (bands, fine codes, tail statics and the tail step), then the two kicked decks and their unkicked twin at the lock band, then the noise at the bias points split over four decks. The banks and the noise decks of refbuf, bbpd and div8 wait until the kicked decks hold their processes, and then take any process that is free. At the end, the jitter transfer, both gears and the 20 cold starts share a pool of four processes.

Runs that repeated another run are gone. Fine codes 512 and 1536 are read from the tail statics, whose decks and first 3 ns are the same, and fine code 1024 is read from the run of band 16. Their 1.5 to 3 ns windows give the same frequencies to the last bit. The kicks of the second deck are moved earlier by whole periods of the lock band's run, so that each keeps its place in the cycle. Every kick deck carries the other deck's kick times at zero charge, so the kicked decks and the shared twin take the same time steps (7815 points each at tt). A cold start does not depend on the one before it (`tests/test_plant.py` checks this), so the seeds run in four groups.

Both runs below are `signoff sim signoff/aegquadclock.toml blocks --corner tt` on 2026-12-20, on the shared 8-core machine.

| Run | Commit | Processes | Wall | CPU |
|---|---|---|---|---|
| Before | 4464deb | 2 | 15.8 min | 27 min |
| After | e85f5c6 | 4 | 8.6 min (516 s) | 24.3 min (1457 s) |

Other work loaded the machine during both runs. In the after run the load average stood between 7 and 12, and each deck got 65 to 80 % of a core (tail_static_00 took 68 s for 34 s of CPU). Its stages ended at 268 s (static decks), 463 s (kicks), 487 s (noise at the bias points) and 516 s (model and cold starts), while the detector ended at 335 s and the banks at 431 s. The CPU times along that path (506 s of static decks over three processes, 158 s of kicks, about 20 s of noise and 27 s of model) come to about 6.3 min.

| Deck group (after run) | Decks | CPU |
|---|---|---|
| Bands, fine codes, tail statics and tail step | 13 | 506 s |
| Detector chain | 4 | 242 s |
| Kicked decks and twin | 3 | 470 s |
| Banks, refbuf, bbpd and div8 noise | 4 | 72 s |
| Oscillator bias and noise, div2 and c2c noise | 10 | 75 s |
| Model, gears and cold starts (Python and Icarus) | | 92 s |

These figures are the same to every printed digit in both runs: band_low_ghz, band_high_ghz, fine_gain_ppm, kp, ki, fine_tail_fraction, fine_tail_tau_ns, coarse_settle_tau_ns, detector_offset_ps, regeneration_ps, metastable_window_fs, refbuf_delay_ps, refbuf_jitter_ps, bbpd_jitter_ps and cold_start_failures (0). The others moved as follows.

| Figure | Before | After | Change |
|---|---|---|---|
| lock_time_us | 36.16 | 36.13 | -0.08 % |
| divider_delay_ps | 536.22 | 536.21 | -0.002 % |
| detector_sigma_ps | 0.41534 | 0.41540 | +0.01 % |
| divider_jitter_ps | 0.074486 | 0.074477 | -0.01 % |
| jitter_rms_ps | 0.18247 | 0.18489 | +1.3 % |
| bandwidth_mhz | 2.0228 | 2.0229 | +0.005 % |
| peaking_db | 0.69714 | 0.69614 | -0.14 % |
| acquisition_bandwidth_mhz | 8.0715 | 8.0668 | -0.06 % |
| gear_ratio | 3.9903 | 3.9877 | -0.07 % |

Only jitter_rms_ps moved by more than 1 %, through its oscillator share (0.133 to 0.137 ps). The second deck's kicks land 0.020 cycle later than they did in one deck, because the band run's period is 1.6e-4 shorter than the loaded oscillator's and the move spans 120 periods. Each kick's reading scatters by 0.0015 ps/fC rms about a three-harmonic fit of the sensitivity, the same in both runs, so reading the cycle at slightly other phases moves the folded noise by a few percent. The first deck's kicks, at their old phases, read within 0.0003 ps/fC of the old run except its last two. The other moves come from the twin, which now ends at 36 ns instead of 66 ns, and from the detector's sigma, which the loop figures and the cold starts take.

A start state for the static decks was also tried by hand on 2026-12-20, with ngspice on the bench's own decks. Each deck took a .nodeset of every node from another code's operating point. It cut band 5's operating point from 902 to 54 Newton iterations and moved its frequency by 0.0005 ppm. Codes far from the source code (band 31, fine 2047) fell back to gmin stepping and gained nothing, so it is not used.

The same bench at fast took 645 s of wall time and 2140 s of CPU, and at slow, with the bbpd latch then on trial, 785 s and 2298 s (signoff sim, 2026-12-20). At fast it printed lock_time_us 37.05, bandwidth_mhz 2.458, peaking_db 0.649, jitter_rms_ps 0.145 and gear_ratio 4.009, after c2c's noise deck gained rshunt (`doc/failures/c2c_operating_point.md`).
