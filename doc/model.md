# Model, plant and logic bench

The loop model (`python/aegquadclock/model.py`) steps the loop once a reference cycle. It times the nearest fb edge from the oscillator's lead, decides early or late with the detector's offset and input jitter, and drives the fine code through its own copy of the logic's filter, two reference edges after the decision. The plant (`python/aegquadclock/plant.py`) wraps the same equations around the logic for cocotb, and the logic bench (`benches/logic.py`) closes the loop around it in Icarus.

## Detector

fb has a 50 % duty cycle, so the sense amplifier reads early only while fb's last rising edge lies within half a reference period before its flip point. The model and the plant wrap the phase error there (`model.detect`). A step that the loop cannot follow therefore slips whole periods, as the circuit does, instead of pulling in from 7 ns.

| Case (model, typical band, sigma 0.35 ps) | Slips in 20,000 cycles | Frequency error at the end |
|---|---|---|
| 1 MHz step in tracking | 4 | 210 ppm |
| 0.1 MHz step in tracking | 0 | 0.0 ppm |

## Acquisition gear

The gear register (address 11) holds the factors that multiply the calibrated Kp and Ki in acquisition, unsigned with 3 fractional bits. A step is (gain x factor) >> 3, rounded down. The reset value is chosen from the sampled model so that the acquisition bandwidth is four times the tracking bandwidth.

| Field | Reset value | Factor |
|---|---|---|
| gear[7:0] | 22 | Kp x 2.75 |
| gear[15:8] | 40 | Ki x 5.0 |

| Detector sigma | Tracking -3 dB, peaking | Acquisition -3 dB, peaking | Ratio |
|---|---|---|---|
| 0.30 ps | 2.36 MHz, 0.66 dB | 9.55 MHz, 0.69 dB | 4.04 |
| 0.35 ps | 2.00 MHz, 0.70 dB | 7.96 MHz, 0.66 dB | 3.99 |
| 0.40 ps | 1.73 MHz, 0.70 dB | 6.56 MHz, 0.73 dB | 3.79 |

These are model figures (`model.gear_ratio`, 25 tones from 0.2 to 30 MHz, 2^20 cycles a tone, seeds 1 to 4, typical band). Kp x 4 with Ki x 16 gives 12.0 MHz and 2.2 dB, six times the tracking bandwidth, because of the loop's latency.

## Pull-in

After the frequency preset the filter runs six pull-in stages before the acquisition gear. Each stage shifts the calibrated gains left.

| Stage | Proportional step | Integral step |
|---|---|---|
| 0 | Kp << 8 | Ki << 10 |
| 1 | Kp << 7 | Ki << 8 |
| 2 | Kp << 6 | Ki << 6 |
| 3 | Kp << 5 | Ki << 4 |
| 4 | Kp << 4 | Ki << 3 |
| 5 | Kp << 3 | Ki << 3 |

A stage ends when 64 decisions in a row inside it hold no run of equal decisions longer than 6, or after 1024 cycles. The new gains apply from the next edge. The first stage's proportional step is larger than the plan's Kp x 16, because Kp x 16 with Ki x 256 circles around lock from a random fb phase for 60 to 80 us. Over 240 model runs (20 random fb phases, residuals of +1, -1, +0.5 and 0 MHz, sigma 0.25 to 0.5 ps) the gear is reached after 9.3 us at worst, with no cycle slip and no run longer than 14 afterwards.

## Plant

The plant is built from a `CornerFit`, which the blocks bench measures at each corner. `plant.typical_fit()` takes the first loop's typical figures so that you can run the logic bench without ngspice.

| Field | Typical value | Source |
|---|---|---|
| bands_hz | 4.339 to 3.675 GHz at fine 1024 | tuning bench at tt (band ends 4.413 and 3.632 GHz, fine span 5.2 steps), through the tank's capacitance law |
| fine_curve | about 55 kHz a code at 4 GHz | the same law |
| fine_tail_fraction, fine_tail_tau_s | 1 %, 0.25 us | the limit that the reworked fine bank must meet |
| coarse_settle_tau_s | 33 ns | the limit of 0.05 step within 100 ns |
| detector_offset_s | 42.5 ps | detector aperture at tt |
| detector_sigma_s | 0.35 ps | detector input jitter with a 0.3 ps reference |
| metastable_window_s | 0.1 ps | the detector's 2 ns decision for a 0.1 ps input |
| divider_delay_s | 0 | the aperture is measured at fb |

The plant also models the oscillator's start after osc_pd falls (100 ns, assumed), an oscillator that never starts, a temperature drift of 1.40 coarse steps over 165 K, div8's state bits sampled with a random skew of up to 0.5 ns and a 20 ps window in which either neighbouring state is picked, and a reference of 121.9, 125 or 128.1 MHz.

## Logic bench

`python3 benches/logic.py` runs every case below with the logic in Icarus under cocotb, prints each result as it runs, and then runs the reset testbench `tests/cases/pll_logic_reset_tb.sv`. It prints `failed = N` and `unknown_outputs = N`, and exits non-zero when a simulation cannot run. Use `--rtl DIR` to run another copy of the logic. A case that fails is printed with the sequencer's steps.

| Case | Pass condition |
|---|---|
| cold_start_121.9MHz, 125.0MHz, 128.1MHz | lock within 60 us, no false lock, 600 cycles later within 2 counts |
| cold_start_band_0pct to 99pct | the same, at targets across the band nearest 4.0 GHz |
| R2_latency | a decision reaches the fine code after 2 edges, as in the model |
| R4_temperature_ramp | 165 K in 3.6 ms after lock, no lock drop and no band change |
| R5_state_samples | every 512-cycle count within 2 of its exact value |
| R6_late_start | oscillator 5 us late, lock within 65 us at the right frequency |
| R6_band_off | the tank moved 6 bands, back to band search, relock on the right band |
| R6_never_starts | cal_fail and osc_fail set, codes 16 and 1024, never locked |
| R8_phase_step | 20 ps reference step in tracking, no lock drop or loss count |
| S2_preset_residual | 1 MHz left at the preset, lock without a loss count |
| F7_cycle_slip | 5 ns reference step in tracking, one period slipped, relock within 60 us |
| F7_frequency_step | 1 MHz step in tracking, lock held or regained within 60 us |
| reset_in_calibration | no unknown output in reset, lock after the release |
| registers | reset values, read-back, read-only registers, manual codes, restart |

A false lock is locked asserted while the tank's mean frequency over 256 cycles is more than 2 counts (490 ppm) off, or held for more than two count gates after the tank has gone off.

| Run (typical plant, `python3 benches/logic.py`, 2026-12-20) | Result |
|---|---|
| Cold starts (9 cases) | lock after 31.5 to 35.8 us |
| R4 temperature ramp | fine 987 to 439, no lock drop |
| R5 counts | within 0.7 of the exact value |
| F7_cycle_slip | one period slipped, relock after 22.6 us |
| F7_frequency_step | relock after 13.6 us, no period slipped |
| failed, unknown_outputs | 0, 0 |
| Wall time | 168 s at one core |

Before the logic went back through pull-in after a run loss, the two F7 cases failed (no relock within 60 us, and 213 us). The model agrees: after a loss the acquisition gear alone needs 224 us (1 MHz step) or 274 us (5 ns step) to meet the model's lock rule, while the pull-in stages need 2.1 and 4.2 us.

## Calibrated loop

`model.calibrated_gains(table, reference_hz)` repeats the logic's calibration on one band (counts over 512 cycles at fine 512 and 1536, kp = (kp_kf x 32 + kf / 2) / kf and ki = (ki_kf + 2 kf) / (4 kf) with the registers' reset values 42778 and 46048). `plant.calibrated_transfer(fit)` runs the jitter transfer of both gears at those gains on the band that locks the fit's reference. On the typical fit, calibration gives kf 58, kp 23602 and ki 198, the logic's reset values.

The gain targets put the tracking bandwidth at 2.0 MHz at a detector input jitter of 0.41 ps, which the blocks bench estimates at tt from .noise of refbuf, bbpd and the dividers with the 0.3 ps reference. At the plan's 0.35 ps the same gains give 2.4 MHz. The first targets (Kp x Kf 4.15e-6, Ki x Kf 3.49e-8) gave 2.0 MHz at 0.35 ps, and so 1.66 MHz at tt and 1.22 MHz at slow with the estimated jitter (doc/failures/loop_bandwidth_slow_detector_noise.md).

| Calibrated loop (model, typical fit, band 14, seeds 1 to 4) | sigma 0.35 ps | sigma 0.41 ps |
|---|---|---|
| Tracking -3 dB bandwidth | 2.43 MHz | 2.04 MHz |
| Tracking peaking | 0.65 dB | 0.69 dB |
| Acquisition -3 dB bandwidth | 9.84 MHz | 8.10 MHz |
| Acquisition peaking | 0.70 dB | 0.68 dB |
| gear_ratio | 4.04 | 3.98 |

## Design review tests

The cases above cover these findings of the design review.

| Case | Test or run |
|---|---|
| R2 | The logic bench's R2_latency case measures two edges from decision to fine code, equal to the model's depth. |
| R3 | The logic bench's cold starts at 121.9, 125 and 128.1 MHz and at six targets across one band, its last 5 % included. |
| R4 | The logic bench's R4_temperature_ramp case ramps 165 K after lock without a lock drop or a band change. |
| R5 | The logic bench's R5_state_samples case samples the state bits with random skew and picks of either neighbour, and holds every count within 2. |
| R6 | The logic bench's R6_late_start, R6_band_off and R6_never_starts cases. |
| R8 | The logic bench's R8_phase_step case applies a 20 ps step in tracking without a lock drop. |
| S2, G1 | The model's pull-in test (`test_pull_in_absorbs_residual`) and the logic bench's S2_preset_residual case. |
| F7 | The model's slip tests (`test_large_step_slips_cycles`, `test_small_step_does_not_slip`) and the logic bench's F7 cases. |
| F8 | `model.gear_ratio` and its test, and the project row gear_ratio in the blocks bench. |
