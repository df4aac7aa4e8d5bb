# Quadrature bench

The I and Q clocks come from iqdiv, a master-slave CML divide-by-two clocked by the tank through coupling capacitors. The master latch gives I and the slave gives Q, so Q lags I by half a tank period, which is a quarter of I's cycle. The quadrature rests on the symmetry of the two latches and of their loads: div2 with c2c and div8 on I, the dummy on Q, and an outbuf on each. The iq bench (`benches/iq.py`) measures the I-to-Q error and the duty cycles with the divider driven from the oscillator's own tank, untrimmed, at every mismatch sample.

## Testbench

| Part | In the deck |
|---|---|
| Oscillator | dco with codebuf and the coil (`spice/coil.spice`), vbn from twenty diode-connected unit tails fed at 2 mA, as in the tuning bench |
| Codes | the loop bench's lock band and fine code: 15 and 1058 at tt, 8 and 822 at slow, 24 and 1051 at fast |
| Divider and loads | the extracted quadrature divider cell (iqdiv, div2 on I and the dummy's div2 on Q), c2c and div8 on I, the dummy's c2c on Q, an outbuf on each with a 0.3 pF cap_cmim on every output pin |
| Start | a 21 ps current pulse across the tank, sized to the corner's settled swing |
| Run | 11.5 ns at 5 ps steps, trap integration, one thread |

Since commit c771ae3 the deck takes the drawn divider's extraction through the configuration's cell entry, and the other blocks are schematics with their estimated wire loads. The tt and fast codes are from the loop bench on the extraction (55.13 and 58.95 kHz a code). Slow keeps the loop bench's codes on the schematics until that corner runs on the extraction. The extraction lowered the tank at equal codes by about 0.96 MHz at tt and 1.6 MHz at fast, which moved the lock code from 1075 to 1058 at tt and from 1078 to 1051 at fast.

## Measurement

Edges are the linearly interpolated crossings of the differential signals ip - in and qp - qn. A cycle of I runs from one rising crossing to the next. The measurement starts at the first cycle after which the swing of the tank, of I and of Q in every cycle stays within 1 % of their swing in the last cycle, and it needs at least 16 whole cycles of I after that (the runs gave 18 to 21).

In each cycle of I, the one rising crossing of Q gives its phase, 360 (t_Q - t_I) / T_cycle - 90 degrees, so a late Q reads positive. Falling crossings are taken in the same way against I's falling crossings. The figures are:

| Figure | Definition |
|---|---|
| iq_error_deg | largest magnitude of the phase error over every rising and falling edge |
| duty_min_pct | least duty cycle of any cycle of I or Q |
| duty_max_pct | greatest duty cycle of any cycle of I or Q |

The bench also prints the tank's frequency (tank_ghz) and its own CPU time (cpu_s). A run fails when ngspice fails, when the run is short or at another temperature, when a cycle of I holds no edge of Q or more than one, or when fewer than 16 cycles are settled. It also fails when I's period is not twice the tank's within 1e-4, and when the tank is further from 4.0 GHz than the fine bank reaches from the chosen code at the loop bench's fine gain (55.13, 50.19 and 58.95 kHz a code at tt, slow and fast). The measurement is `aegquadclock.quadrature`, and `tests/test_quadrature.py` and `tests/test_iq_bench.py` test it and the bench.

## Mismatch

signoff runs a command bench once for each sample. For sample N its header names the kit's mismatch sections (mos_tt_mismatch, res_typ_mismatch, cap_typ_mismatch and hbt_typ_mismatch at tt, and the mismatch forms of the slow and fast sections, such as mos_ss_mismatch and hbt_wcs_mismatch) and sets `.option seed=N`, and SIGNOFF_SEED is N. The diode library stays nominal. Every device in the deck is a kit device with the kit's default mm_ok=1, so the oscillator, the code buffers, the divider, its loads and the bias fixture all take their own draw. The bench refuses a sample whose header lacks a mismatch section for MOS, HBT, resistor or capacitor.

Two samples differ, and a sample repeats. In `signoff sim signoff/aegquadclock.toml iq --corner tt --samples 3 -j 2` on the schematic divider (2026-12-21), samples 1 to 3 gave 0.527, 0.751 and 0.822 degree, with the tank at 4.0056, 4.0007 and 3.9980 GHz. The same three samples gave the same figures to every printed digit in the ten-sample run at tt.

Note that the kit's npn13G2 draws one area factor (10 % sigma) for an instance, whatever its m. In an operating-point run of 20 instances each at 0.85 V Vbe with hbt_typ_mismatch, the collector current varied by 8.9 % rms at m = 1 and by 9.2 % at m = 18, while sg13_lv_nmos varied by 4.5 % and 1.3 %. The m = 18 tails of iqdiv therefore vary as much as single transistors.

## Results

The extracted divider's figures are from `signoff sim signoff/aegquadclock.toml iq --corner C` at each corner on 2026-12-21, with ten samples at each.

| Figure over ten samples, extracted divider | tt | slow | fast | Limit |
|---|---|---|---|---|
| iq_error_deg | 0.152 to 1.070 (sample 9) | 0.315 to 1.951 (sample 9) | 0.091 to 0.415 (sample 9) | at most 2.0 |
| duty_min_pct, least | 49.934 | 49.879 | 49.971 | at least 48 |
| duty_max_pct, greatest | 50.013 | 50.033 | 50.045 | at most 52 |
| Tank frequency | 3.9957 to 4.008 GHz | 3.9979 to 4.0059 GHz | 3.9952 to 4.007 GHz | |
| CPU a sample | 90 to 101 s | 89 to 103 s | 84 to 121 s | |
| Lock codes of the run | 15, 1075 | 8, 822 | 24, 1051 | |
| Commit | c771ae3 | c771ae3 | af55a80 | |

Every row is met at every corner. The tt run was made at the schematic loop's fine code of 1075, before the bench took 1058 from the loop bench on the extraction. The extracted cell is better matched than the schematics with their estimated wire loads, whose worst samples gave 1.44, 2.92 and 0.54 degrees. Much of that is how the kit draws mismatch: once an instance, so the schematics' tails (one npn13G2 with m = 18 in each of iqdiv's latches) carry one finger's mismatch at full size, where the extraction's 18 fingers average theirs (`doc/failures/extraction_solver_cost.md`). Sample 9, the best on the schematics, is the worst on the extraction at every corner. The per-sample figures of these runs are not recorded here. Other benches shared the machine during the runs, so the CPU times may be high.

## Results on the schematic divider

These are records of the schematic divider from `signoff sim signoff/aegquadclock.toml iq --corner tt -j 2`, and the same command at slow and at fast with `-j 1` and their own `--out` folders, before commit c771ae3 (2026-12-21), with ten samples at each corner and the schematic loop's codes (fine 1078 at fast).

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| iq_error_deg, worst sample | 1.442 (sample 6) | 2.925 (sample 6) | 0.538 (sample 6) | at most 2.0 |
| Samples over the limit | 0 of 10 | 3 of 10 | 0 of 10 | |
| duty_min_pct, least | 49.92 | 49.82 | 49.97 | at least 48 |
| duty_max_pct, greatest | 50.05 | 50.19 | 50.02 | at most 52 |
| Tank frequency over the samples | 3.9965 to 4.0092 GHz | 3.9978 to 4.0063 GHz | 3.9952 to 4.0070 GHz | |
| Settled after | 0.71 to 1.71 ns | 0.71 to 2.21 ns | 0.70 to 1.70 ns | |
| CPU a run | 47 to 56 s | 44 to 60 s | 68 to 74 s | |

With the nominal devices (`--samples 0`, 2026-12-21) the schematic error is 0.016 degree at tt. On the schematics the duty cycle rows were met at every corner, and the I-to-Q row was met at tt and fast and missed at slow, where samples 4, 8 and 6 gave 2.50, 2.59 and 2.92 degrees (`doc/failures/iq_slow_mismatch.md`).

| Sample | tt | slow | fast |
|---|---|---|---|
| 1 | 0.527 | 1.018 | 0.210 |
| 2 | 0.751 | 1.603 | 0.289 |
| 3 | 0.822 | 1.672 | 0.176 |
| 4 | 1.189 | 2.499 | 0.402 |
| 5 | 0.885 | 1.788 | 0.377 |
| 6 | 1.442 | 2.925 | 0.538 |
| 7 | 0.826 | 1.637 | 0.201 |
| 8 | 1.268 | 2.586 | 0.504 |
| 9 | 0.082 | 0.162 | 0.085 |
| 10 | 0.815 | 1.640 | 0.258 |

The table gives the schematic divider's iq_error_deg in degrees. The tank's differential duty cycle lies within 0.022 % of 50 % in all 30 samples, which is worth at most 0.04 degree through the divider, so the error comes from the divider and its loads and not from the tank.

The machine ran at a load average of about 40 on 8 cores during these runs, so the CPU times are high by an unknown factor. Ten samples at three corners cost about 27 minutes of CPU.

## Time step

The step of 5 ps gives 100 steps of a 2 GHz cycle. Halving it moved the figures as below, in runs of 10.5 ns on the schematic divider that differed only in the step (tt, samples 1 and 2, the decks of `signoff sim signoff/aegquadclock.toml iq --corner tt --samples 2`, run again with ngspice at 2.5 ps, 2026-12-21).

| Sample | iq_error_deg at 5 ps | at 2.5 ps | Duty cycle range at 5 ps | at 2.5 ps |
|---|---|---|---|---|
| 1 | 0.5266 | 0.5057 | 49.985 to 50.021 % | 49.984 to 50.023 % |
| 2 | 0.7470 | 0.7441 | 49.966 to 49.991 % | 49.971 to 49.990 % |

The per-edge errors ripple by about 0.02 degree at either step, a beat between the step and the tank in the interpolated crossings. The tank reads 0.1 % higher at 2.5 ps, as trap integration predicts, and the lock codes hold at 5 ps. The halving has not been repeated on the extracted divider.

## Running it

You run one corner with ten samples (15 to 20 minutes of CPU on the extracted divider) by:

```
signoff sim signoff/aegquadclock.toml iq --corner tt -j 2
```

`--samples 0` runs the nominal devices once. Each sample's deck, log, raw file and command log are in `build/signoff/aegquadclock.sim.iq/spec/iq/CORNER_sample_N/`, and the bench prints every edge's error and both clocks' duty cycles to its command log.
