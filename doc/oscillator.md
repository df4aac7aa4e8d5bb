# Oscillator banks and tuning bench

## Coarse bank

Each coarse bit switches 2^k units of two 6.2 x 6.2 um cap_cmim with a 48 um thick-oxide nmos between them. The code from the buffers is inverted at vdd, level-shifted to vcc by a thick-oxide cross-coupled pair, and then drives two thick-oxide inverters sized with the bit: one on the switch gates and one on the line that biases the inner nodes through 50 kOhm a unit. An inner node is held at 0 V while its switch is on and at vcc while it is off. Nothing in the bank is pulled up by a static resistor, so the tank reaches its new frequency within tens of nanoseconds.

The tail has 30 unit tails (3 mA) in every band, 8 more with c3 and 15 more with c4, so the lowest band runs at 5.3 mA and holds its swing at slow and 125 C.

## Fine bank

Each fine unit is a minimum lv nmos capacitor (0.15 x 0.13 um) behind a 2.6 x 4.0 um cap_cmim on each side, with the channel driven by the bit's own inverter. Bits f0 to f2 share one inner node and f3 to f10 another. The high node is biased from fvb (0.71 vdd) through about 20 kOhm, and the low node is fed from the high node through 10 kOhm, so the charge of a carry nets out within about 2 ns. The coupling capacitor is about 30 times the MOS capacitor: the MOS capacitor sets the LSB, and one unit's charge moves the inner node too little to matter.

## Tuning bench

`benches/tuning.py` runs the oscillator with its coil, code buffers and its real load: iqdiv, both outbufs with 0.3 pF on each output pin, the dummy on Q, and div2 with c2c and div8. vbn comes from a fixture of twenty diode-connected unit tails fed at 2 mA. The bench measures, at one corner and temperature:

| Figure | How it is measured |
|---|---|
| fmin_ghz, fmax_ghz, overlap_steps, fine_span_steps | band edges at fine 0 and 2047 for every coarse code, 2 ns runs |
| fine_step_khz | every carry in band 0 |
| rating_margin_v | every device on the tank over the corner runs |
| drift_steps, headroom_steps | three codes near 3.9, 4.0 and 4.1 GHz at -40 and 125 C |
| tank_swing_v | least peak-to-peak swing of ip, in, qp and qn over the last 1.5 ns, in the highest and the lowest band (both fine ends) |
| coarse_settle_ns | coarse 16 to 15 at fine 1024, against a twin run that holds coarse 15 from the start |
| fine_tail_pct | fine-bank transient, 1023 to 1024 and 1024 to 1025 |

The settling runs change the code 2 ns after the start. Their twins differ only in holding the new code from the start, because the loaded tank still drifts by about 150 ppm over its first 10 ns. The fine tail comes from a separate deck in which three oscillators at coarse 16 are driven from one source at the tank's own frequency and swing. One steps its fine code 3 ns after the start and the other two hold the old and the new code. The capacitance of each is taken cycle by cycle from the drive current, and the share of the step still to come is averaged from 8 to 10 ns after the change. The fine carry 1023 to 1024 is also run on the loaded oscillator, where the frequency error 8 ns after the change is printed beside its twin. That figure resolves only about 3 kHz, so it is a cross-check and not the row.

`make settling-sweep CORNER=tt` runs every coarse transition both ways and every fine carry on the loaded oscillator, each beside its twin. It takes hours a corner and is not part of CI.

## Results

The figures below come from the tuning bench on the schematics (`signoff sim signoff/aegquadclock.toml tuning --corner tt`, and slow, on 2026-12-20), one core a run. At 5 ps steps the fast corner stops at 125 C, so the bench runs every run of the fast corner at 2.5 ps (doc/failures/tuning_fast_hot_timestep.md).

| Corner, temperature | fmin GHz | fmax GHz | Overlap (steps) | Fine span (steps) | Largest fine step kHz | Rating margin V | Drift (steps) | Headroom (steps) | Fine tail % | Coarse settling ns | Swing at iqdiv V | CPU / wall min |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, -40 C | 3.663 | 4.459 | 4.26 | 5.25 | 86.1 | 0.087 | 1.55 | 0.47 | 0.77 | 18.8 | 0.396 | 18.5 / 18.6 |
| tt, 125 C | 3.634 | 4.424 | 4.12 | 5.12 | 84.2 | 0.119 | 1.53 | 0.43 | 0.78 | 20.3 | 0.610 | 19.0 / 19.1 |
| slow, -40 C | 3.522 | 4.295 | 3.30 | 4.30 | 70.6 | 0.089 | 1.43 | 0.12 | 1.05 | 21.8 | 0.369 | 20.1 / 20.2 |
| slow, 125 C | 3.492 | 4.259 | 3.18 | 4.20 | 68.9 | 0.157 | 1.43 | 0.07 | 1.00 | 22.8 | 0.561 | 17.2 / 17.2 |
| fast, -40 C, 2.5 ps | 3.826 | 4.649 | 4.85 | 6.05 | 106.9 | -0.006 | 1.63 | 0.80 | 0.70 | 16.3 | 0.414 | 33.3 / 33.4 |

The fast row was run outside signoff at a 2.5 ps step (TUNING_STEP), on the header of a fast run, before the bench took that step for the fast corner itself. Its frequencies are comparable only with each other. It breaks two limits. The largest fine step is 106.9 kHz, because the larger coupling cmim raised the LSB more than the minimum MOS width took back. The rating margin is -6 mV, on the gate-body pair of a fine capacitor, because fvb at 0.71 vdd plus the fast corner's swing reaches 1.33 V.

The fine tail is set by the major carry everywhere. One LSB leaves 0.43 to 0.49 % after one reference cycle. The loaded oscillator's own carry, 1023 to 1024, read between -17 and +15 kHz from its twin 8 to 10 ns after the change, against steps of 63 to 96 kHz. That reading is far above the bank transient's figure, and its cause (a real amplitude transient of the loaded tank, or the 2 ns fit on a waveform that is still changing shape) is not yet known.

## Bench run time

The bench runs its decks side by side, each as its own single-threaded ngspice process and at most four at once. The four corner codes go first, one deck each, because the start kicks and the operating point come from them. The other 17 decks then run as one batch, longest first:

| Decks | Runs |
|---|---|
| edges_0 to edges_5 | band edges, 11 runs of 2 ns each (9 in the last) |
| carries_low, carries_high | fine carries of band 0, with the repeated code 1023 after its neighbours in carries_high |
| msb, drift_here, drift-40 or drift+125 | MSB pair, and the drift codes at both ends |
| settle_coarse, settle_carry and their twins | one settling run each |
| bank_1023_1024, bank_1024_1025 | fine-bank transients |

Every operating point starts with gmin stepping (`noopiter`). Plain Newton did not converge even in 2000 iterations (tt, 125 C), and it meets the HBT temperature NaN of doc/failures/hbt_temperature_nan.md on the way, so its 100 iterations were lost before every run. Even so, an operating point costs about 400 Newton iterations and 2.5 s, which is a fifth of a 2 ns edge run. A `.nodeset` does not help. Seeding every nameable node raised the operating point at tt and 125 C from 2.8 to 13.2 s, and seeding the 69 thermal nodes alone raised it to 4.4 s. A gmin factor of 100 or 1000 changed it by less than the scatter of the timing.

The bench prints every band's frequency at fine 0 and 2047, and band 0's frequency at each fine code of its carry runs, in one line that `doc/plots/plots.py` reads to draw the tuning curves (`make plots`).

The bench prints each deck's wall and CPU time as it ends, and the totals of both stages. The runs below were made with `signoff sim signoff/aegquadclock.toml tuning --corner tt --at temp=125` (and `temp=-40`) on 2026-12-20, on a machine shared with other work (load average 7 to 10 on 8 cores). The "before" runs ran every deck one after another in one process.

| tt | Wall before | Wall after | ngspice CPU before | ngspice CPU after |
|---|---|---|---|---|
| 125 C | 1713 s | 543 s | 1705 s | 1637 s |
| -40 C | 1958 s | 719 s | 1948 s | 2299 s |

CPU time on this shared machine moves by 20 % or more from run to run with the load, which is more than the operating-point saving, so the CPU figures above compare only roughly. In the after-run at -40 C the batch ran at a load of about 9. Most of the wall time is the batch's CPU time shared over four processes, and the two 42 ns settling runs (4 to 5 minutes each) are its longest decks.

| Figure | 125 C before | 125 C after | -40 C before | -40 C after |
|---|---|---|---|---|
| fmin_ghz | 3.63387 | 3.63387 | 3.6633 | 3.6633 |
| fmax_ghz | 4.42462 | 4.42462 | 4.45869 | 4.45869 |
| overlap_steps | 4.12243 | 4.12243 | 4.25468 | 4.25468 |
| fine_span_steps | 5.11706 | 5.11706 | 5.25704 | 5.25704 |
| fine_step_khz | 84.1169 | 84.1169 | 86.1247 | 86.1246 |
| rating_margin_v | 0.119144 | 0.119144 | 0.0865731 | 0.0865731 |
| drift_steps | 1.52771 | 1.52771 | 1.54839 | 1.54839 |
| headroom_steps | 0.430824 | 0.430824 | 0.48013 | 0.48013 |
| fine_tail_pct | 0.778296 | 0.778552 | 0.76678 | 0.766656 |
| coarse_settle_ns | 20.3 | 20.3 | 18.8 | 18.8 |
| tank_swing_v | 0.608295 | 0.608295 | 0.395829 | 0.395829 |

A first after-run at 125 C split the decks without `noopiter`. Every figure of its oscillator decks matched the before run exactly. Its bank decks wrote their waveforms under a wrong name and were not read, and the name was fixed for the runs above. The only figures that moved are fine_tail_pct, by 0.03 % and 0.02 % of its value, and fine_step_khz at -40 C in its last digit. Both follow from operating points that gmin stepping now reaches by another path, within the solver's tolerance.

A second attempt at 5 ps failed at the fast corner, and a third found that 4.5 ps runs every deck there (doc/failures/tuning_fast_hot_timestep.md), so the fast corner now runs at 4.5 ps. At 4.5 ps the bench took 555 s of wall time and 1849 s of ngspice CPU at fast and 125 C (`TUNING_STEP=4.5e-12 signoff sim signoff/aegquadclock.toml tuning --corner fast`, 2026-12-20). At 2.5 ps and the same corner the split bench (`signoff sim signoff/aegquadclock.toml tuning --corner fast --at temp=125`, 2026-12-20) took 867 s of wall time and 3154 s of ngspice CPU, against 31 to 33 minutes of CPU and about 38 minutes of wall time a run of that corner in the clean-clone CI before. Its figures agree with the datasheet's row for fast and 125 C in every printed digit (fmin 3.79859 GHz, fmax 4.61752 GHz, overlap 5.22527 steps, fine span 6.24417 steps, fine step 102.824 kHz, rating margin 0.0589 V, drift 1.61173 steps, headroom 0.910357 steps, fine tail 0.716 %, coarse settling 17.8 ns, swing 0.650 V).
