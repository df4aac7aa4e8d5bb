# aegquadclock datasheet

aegquadclock multiplies a 125 MHz reference by 32 in an npn13G2 LC oscillator and divides the 4.0 GHz tank by two in CML, which gives 2.0 GHz I and Q clocks on four 0.3 pF pins. The loop is an integer-N bang-bang digital PLL. A sense-amplifier flip-flop compares the divided clock with the reference, and a proportional-integral filter in SystemVerilog moves an 11-bit MOS-capacitor fine bank through a first-order delta-sigma modulator. A 5-bit cap_cmim bank sets the band.

Every figure below is from the schematics, simulated with the kit's junction areas and estimated wire loads (cparasitic). Nothing is drawn or extracted yet. The run that made each figure is named beside it.

## Operating conditions

| Parameter | Value |
|---|---|
| vcc (HBT and CML blocks) | 2.5 V within 5 % |
| vdd (CMOS blocks and logic) | 1.2 V within 5 % |
| Junction temperature | -40 to 125 C |
| Reference | 121.9 to 128.1 MHz CMOS |
| Oscillator | 3.90 to 4.10 GHz, 32 times the reference |
| Output load | 0.3 pF on each of clk_ip, clk_in, clk_qp, clk_qn |

The corners are tt (typical models, 1.2 and 2.5 V, 25 C), slow (ss, wcs resistors, capacitors and HBTs, 1.14 and 2.375 V, 125 C) and fast (ff, bcs, 1.26 and 2.625 V, -40 C).

## Ports

| Port | Direction | Description |
|---|---|---|
| vcc, vdd, gnd | supply | 2.5 V and 1.2 V |
| ref_in | input | 125 MHz CMOS reference |
| clk_ip, clk_in, clk_qp, clk_qn | output | 2 GHz CML I and Q |
| c0_in to c4_in, f0_in to f10_in | input | coarse and fine codes from the logic, 1.2 V CMOS |
| early | output | detector decision to the logic (1 when fb leads the reference) |
| s0 to s3, fb | output | div8 state bits and feedback clock, to the logic |
| pd | input | bias power-down, 1 = off |

These are the ports of `pll_core` (`spice/pll_core.spice`). The register bus and `locked` come with the sequencer.

## Oscillator tuning

| Corner, temperature | fmin GHz | fmax GHz | Overlap (steps) | Fine span (steps) | Largest fine step kHz | Rating margin V | Drift (steps) | Headroom (steps) |
|---|---|---|---|---|---|---|---|---|
| tt, -40 C | 3.644 | 4.427 | 4.28 | 5.28 | 76.7 | 0.111 | 1.42 | 0.62 |
| tt, 125 C | 3.617 | 4.395 | 4.13 | 5.15 | 75.7 | 0.119 | 1.40 | 0.57 |
| slow, -40 C | 3.506 | 4.266 | 3.25 | 4.25 | 62.0 | 0.114 | 1.35 | 0.17 |
| slow, 125 C | 3.478 | 4.233 | 3.19 | 4.24 | 61.8 | 0.179 | 1.35 | 0.16 |
| fast, -40 C | 3.803 | 4.608 | 5.42 | 6.41 | 94.5 | 0.058 | 1.50 | 1.10 |
| fast, 125 C | 3.777 | 4.579 | 5.18 | 6.22 | 92.3 | 0.059 | 1.48 | 1.03 |

The tuning bench (`benches/tuning.py`) runs the oscillator with its coil, code buffers and a replica of the quadrature divider's input. Overlap is taken at every coarse transition, and the fine step at every kind of carry in the highest band, where a step in the wrong direction fails the bench. Drift is the move from -40 to 125 C at fixed codes, and the headroom is half the fine span less the band-search residual of 0.6 step and the drift. The rating margin at fast is set by vdd across the thin-oxide fine-bank devices. Figures are from the signoff run of the clean clone by .ci/run, 2026-12-20.

## Closed loop

| Figure | tt | slow | fast | Run |
|---|---|---|---|---|
| Locked | 1 | 1 | 1 | both runs |
| Detector aperture (fb after ref_clk at the flip) | 42.5 ps | 57.9 ps | 31.6 ps | detector bisection |
| Settling: longest run in the last 64 cycles | 8 | 7 | 7 | settling run |
| Settling: worst phase error in the last 64 cycles | 2.20 ps | 3.23 ps | 1.27 ps | settling run |
| Settling: fb period error | 0.35 ppm | 0.16 ppm | 0.04 ppm | settling run |
| Oscillator cycles in every fb period | 32 | 32 | 32 | transistor run |
| Correction against the held twin after 12 cycles | 3.3 ps | 4.2 ps | 1.9 ps | transistor run |
| Model's correction | 0.33 ps | 0.31 ps | 1.67 ps | model |
| Model agreement over the 12 cycles | 95.8 % | 96.8 % | 65.2 % | transistor run against the model |
| CPU of the transistor run | 624 s | 593 s | 801 s | transistor run |

The loop bench (`benches/loop.py`) uses the specification's two-run form, described in `doc/loop_swaps.md`. The settling run has a behavioural oscillator and divide-by-32 fitted to the corner and runs 800 reference cycles from a 20 ps step. The transistor run has every block as transistors and runs 12 reference cycles from the same step. The correction against the held twin still holds the detector's kickback, because the twin sees the reference at another phase, so it is not yet a measure of the loop gain. Figures are from the signoff run of the clean clone by .ci/run, 2026-12-20.

## Power

| Block | vcc mA | vdd mA |
|---|---|---|
| dco, at its own pins | 0.33 | 0.03 |
| dco core through the coil's centre tap | about 3.4 (total less the probed blocks) | |
| iqdiv | 3.71 | |
| outbuf, each | 2.81 | |
| div2 | 1.20 | |
| dummy | 1.20 | |
| c2c | 0.10 | 0.11 |
| div8 | | 0.10 |
| bias | 0.28 | |
| refbuf, bbpd, code buffers | | 0.02 |

The total at tt is 40.0 mW in the transistor run of the loop bench, with 0.3 pF on every output pin. The logic is not in this figure; its budget is 1 mW. At slow the total is 33.2 mW and at fast 48.8 mW. Figures are from the signoff run of the clean clone by .ci/run, 2026-12-20.

## Loop filter

The filter runs on ref_clk. The decision made at reference edge n is captured at edge n+1 and reaches the fine code at edge n+2. The loop model copies this depth exactly.

| Setting | Value |
|---|---|
| Kp, Ki format | unsigned, 16 fractional bits, in fine LSB |
| Tracking Kp x Kf | 4.15e-6 (16.6 kHz at 4 GHz) |
| Tracking Ki x Kf | 3.49e-8 |
| Acquisition gear | Kp x 4, Ki x 16 |
| Integral | 11 integer and 16 fractional bits, clamped to 0 to 2047 |
| Modulator | first order on the 16 fractional bits |

Kp and Ki are set from the measured fine gain Kf, so that Kp x Kf and Ki x Kf stay fixed. With these gains the model gives a tracking bandwidth of 2.0 MHz and 0.77 dB of peaking at a detector input jitter of 0.35 ps rms (`model.jitter_transfer`, 20 tones, seeds 1 to 4). These are model figures, and calibration, which sets them on the chip, comes with the sequencer.

## Start-up sequence

The sequencer is not built yet. It will run reset, oscillator start, band search, fine-gain calibration, frequency preset, phase alignment, acquisition and tracking. The frequency preset can leave up to 1 MHz, which the acquisition Kp of 64 kHz cannot absorb quickly, so the integral path must run during phase alignment. Both gains are then stepped down until the frequency error lies within the acquisition Kp, and the loss-of-lock test of 64 equal decisions is enabled only after that. The model's cold start must show this case.
