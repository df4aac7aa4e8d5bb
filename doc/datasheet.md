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

TUNING_TABLE

## Closed loop

LOOP_TABLE

## Power

POWER_TABLE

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
