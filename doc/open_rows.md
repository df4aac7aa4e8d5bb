# Open rows

Every row that is not met stands in `signoff/pending`, which CI prints, and a release run (`signoff run signoff/aegquadclock.toml --release`) accepts a measured miss only when the locked limits carry its out_of_reach record of three attempts. This page gives, for each open row, its best figure with the run that made it and the attempts that are on record, so you can see which rows have the three attempts that such a record needs and which do not yet.

No release run has been made. The figures below are from the clean-clone CI of commit ba0b645 (2026-12-24) unless another run is named.

| Row | Limit | Best figure on the present design | Attempts on record | Where |
|---|---|---|---|---|
| fine_tail_pct | at most 1 % | 1.008 % at slow and -40 C and 1.000 % at slow and 125 C | 13 on the fine bank (inner nodes, coupling ratio, fvb, MOS width), each with its figure | `failures/dco_fine_tail.md` |
| fine_step | at most 100 kHz | 107.0 kHz at fast and -40 C | none aimed at this row; it rose with fine-tail attempts 7 and 11, whose larger coupling capacitor raised the LSB | `failures/dco_fine_bank_fast.md`, `failures/dco_fine_tail.md` |
| ip_rating_margin | at least 0 V | -0.183 V at fast, in bbpd's kit NOR latch | 3 on bbpd's latch, 1 on the bias core (collector resistors, which brought its q2 and q5 within their rating) | `failures/bbpd_latch_rating.md`, `failures/bias_core_vce_rating.md` |
| gear_ratio (project row) | 3.6 to 4.4 | 3.571 at slow (3.606 with two units a clock transistor in the CI of 6117922) | 3 runs on the gain targets, with 4 earlier attempts on the pull-in stages | `failures/loop_bandwidth_slow_detector_noise.md`, `failures/acquisition_gear_and_pull_in.md` |
| amplitude_calibration (part of the plan) | built, the tank's swing within 20 % of its target at every corner, temperature end and band | not built: the tail follows absolute temperature (vbd) but is not set for each die, and the tank swings 0.40 V peak differential at slow and 125 C and 0.85 V at fast and -40 C at the lock codes | none; a netlist study with the tail 1.8 times larger sized its target near 0.5 V at slow | `failures/iq_slow_mismatch.md` |
| monitor_in_core (project row) | built | not joined | none: nine operating-point runs narrow the failure to two XOR cells on one enable | `failures/monitor_operating_point.md` |
| loop_halving (project row) | the pair's response trace within 10 % of its RMS, dj_pp_ps and power_mw within 10 %, model_error_pct at the coarser step plus its move within 20 % | no corner passes: the response trace moved by 11.3 %, 25.5 % and 21.3 % of its RMS at tt, slow and fast from 5 to 2.5 ps, and model_error_pct at slow went from 2.0 to 27.8 % and dj_pp_ps from 0.514 to 1.707 ps; the pair at fast stopped at 1.25 ps | 1 study at every corner, with the earlier halving runs at slow and fast | `loop_swaps.md`, `failures/loop_halving_fast_1p25ps.md` |
| deck_drift (project row) | the tank's drift at a fixed code within 0.05 ppm a reference cycle in the loop and tuning decks | the loop's jitter run at slow (+0.006) holds it; the sweep decks read 1.4 to 4.3 ppm, the anchor 0.31 to 0.65 ppm and the pair 0.11 to 0.32 ppm, the iq decks -29 to +25 ppm and the monitor's replica up to +97 ppm at fast; the tuning and blocks benches keep their own start schemes | 4 on the tuning bench's start, not kept for its cost | `failures/tuning_shared_start_drift.md`, `failures/tank_drift_fixed_code.md` |
| power with the logic (project row) | at most 50 mW at typical, the whole PLL | 42.9 mW without the logic; with the routed logic 51.4 mW (inputs held) to 64.3 mW (10 % input activity), so the whole PLL misses 50 mW with the logic; nothing measures the logic at its tracking activity | none aimed at this row; it follows logic_power | `datasheet.md` (Power), `flow.md` |
| logic_power (project row) | at most 2 mW | 8.41 mW at 125 MHz with the inputs held, at 60 % utilisation with a clock tree of buf_8 and smaller | 1 (clock gating, 8.98 mW at the clock-tree stage of the earlier floorplan, not merged) | `failures/logic_power_clock_gating.md`, `flow.md` |

fine_tail_pct and ip_rating_margin have three or more recorded attempts aimed at them, and the others do not yet. The I-to-Q error over 40 samples is met since iqdiv's clock transistors are drawn as four units on the dco's tail that follows absolute temperature (1.200 degrees at slow, `failures/iq_slow_mismatch.md`), and the monitor is met with that drawing (2.277 degrees at slow). The bandwidth row is met at every corner (1.45 MHz at slow), and the acquisition gear at slow reads 3.57 against its floor of 3.6 (3.61 with two units a clock transistor), because the impulse sensitivity's kicks at slow were bunched in one part of the cycle before (`failures/blocks_kick_phases.md`). None of the rows is shown out of reach by analysis, so none has an out_of_reach record in the locked limits, and a release run would fail on every row above.
