# Block bench and model fit

The blocks bench (`benches/blocks.py`) simulates the analog blocks at one corner, fits the loop model to them, and then runs the fitted model with the logic. Every figure it prints comes from the schematics with estimated wire loads, or from the model fitted to them, and the log names which. You run it at one corner with

    signoff sim signoff/aegquadclock.toml blocks --corner tt

It uses two cores and prints its wall and CPU time at the end: 478 s and 814 s at tt, 568 s and 1049 s at fast.

## Oscillator

The oscillator decks hold the dco with its coil, code buffers and bias, loaded by iqdiv, div2 with c2c, the dummy and both outbufs with 0.3 pF on each pin. They run at 5 ps steps with trap integration.

| Figure | How it is measured | tt | slow | fast |
|---|---|---|---|---|
| Band frequencies at fine 1024 | One deck per half of the bank steps through the coarse codes with `alter`, each transient from its own operating point, and fits the period between 1.5 and 3 ns | 4.342 to 3.678 GHz | 4.172 to 3.512 GHz | 4.518 to 3.856 GHz |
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

ngspice's devices are silent in transient, so the jitter of I is an estimate from simulated sensitivities and device noise. The oscillator's impulse sensitivity comes from 24 differential charge kicks of 2 fC spread over the cycle in one transient, against the same deck without kicks. Its noise comes from .noise at eight bias points of the cycle, with the tank and the pair's bases held at their voltages of that moment. refbuf is referred to its input and divided by the slew of ref_in. bbpd is referred to fb at its evaluation phase and taken up to 1/(2 tau) of its regeneration. div2, c2c and div8 are read at their outputs against their own slews. The reference is 0.3 ps rms white. The bang-bang and delta-sigma share is what the model adds, run for 2^19 cycles with the detector's sigma, beyond the detector-side sources shaped by the loop.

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

The phase noise by source is written to phase_noise.csv in the run folder. `doc/plots/phase_noise.csv` is that file from the tt run, and `doc/plots/phase_noise.py` draws it into `doc/plots/phase_noise.png`.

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

`tests/faults/bbpd_latch_pair_narrow.patch` draws the latch's cross-coupled NMOS pair (m4, m5) at 0.15 um instead of 1 um. The detector still decides, but its input-referred noise rises from 22 to 103 mV rms, the detector's sigma from 0.41 to 1.29 ps, and the calibrated tracking bandwidth falls to 0.59 MHz with 1.9 dB of peaking. Those figures come from a tt run that reused the clean oscillator decks and simulated the detector and its noise again. The [[fault]] entry expects the peaking row to fail, because the bandwidth row is already open at slow.

A first candidate, the top fine bit at twice its weight, was dropped. The fit then puts the lock point on the bit's own carry, where the model's transfer has no 3 dB point, so the bench stops with an error instead of failing a row.
