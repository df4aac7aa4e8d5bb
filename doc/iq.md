# Quadrature bench

The I and Q clocks come from iqdiv, a master-slave CML divide-by-two clocked by the tank through coupling capacitors. The master latch gives I and the slave gives Q, so Q lags I by half a tank period, which is a quarter of I's cycle. The quadrature rests on the symmetry of the two latches and of their loads: div2 with c2c (and div8 behind it) on I, the dummy on Q, and an outbuf on each. The iq bench (`benches/iq.py`) measures the I-to-Q error and the duty cycles with the divider driven from the oscillator's own tank, untrimmed, at every mismatch sample.

## Testbench

| Part | In the deck |
|---|---|
| Oscillator | dco with codebuf and the coil (`spice/coil.spice`), vbn from twenty diode-connected unit tails fed at 2 mA, as in the tuning bench |
| Codes | the loop bench's lock band and fine code (15 and 1058 at tt, 8 and 819 at slow, 24 and 1051 at fast), with the fine code retuned for a sample whose tank is off 4.0 GHz |
| Divider and loads | the extracted quadrature divider cell (iqdiv, div2 on I and the dummy's div2 on Q), c2c on I and the dummy's c2c on Q, each loaded by a cap_cmim the size of div8's clock input (about 11 fF), an outbuf on each with a 0.3 pF cap_cmim on every output pin |
| Start | the operating point, then a 21 ps current pulse across the tank that brings it to the corner's settled swing |
| Run | 10.5 ns at 5 ps steps, trap integration with the default solver, one thread |

The deck is `benches/decks/iq_tank.sp`. You can run it by hand from the repository root with the kit's `.spiceinit` in the working folder, and the bench only replaces its corner block with the run's header and netlists and sets its parameters (codes, kick, step and run length). Since commit c771ae3 the deck takes the drawn divider's extraction through the configuration's cell entry, and the other blocks are schematics with their estimated wire loads. The tt and fast codes are from the loop bench on the extraction (55.13 and 58.95 kHz a code). Slow keeps the loop bench's codes on the schematics until that corner runs on the extraction. The extraction lowered the tank at equal codes by about 0.96 MHz at tt and 1.6 MHz at fast, which moved the lock code from 1075 to 1058 at tt and from 1078 to 1051 at fast.

## Measurement

Edges are the linearly interpolated crossings of the differential signals ip - in and qp - qn. A cycle of I runs from one rising crossing to the next. The measurement starts at the first cycle after which the swing of the tank, of I and of Q in every cycle stays within 1 % of their swing in the last cycle, and it needs at least 16 whole cycles of I after that. The bench prints the simulated time spent before that window and the cycles in it (0.47 to 1.97 ns and 17 to 20 cycles over the ten samples at slow).

In each cycle of I, the one rising crossing of Q gives its phase, 360 (t_Q - t_I) / T_cycle - 90 degrees, so a late Q reads positive. Falling crossings are taken in the same way against I's falling crossings. The figures are:

| Figure | Definition |
|---|---|
| iq_error_deg | largest magnitude of the phase error over every rising and falling edge |
| duty_min_pct | least duty cycle of any cycle of I or Q |
| duty_max_pct | greatest duty cycle of any cycle of I or Q |

The bench also prints the tank's frequency (tank_ghz), the fine code of the judged run (fine_code), the tank's drift (tank_drift_ppm) and its own CPU time (cpu_s). A run fails when ngspice fails, when the run is short or at another temperature, when a cycle of I holds no edge of Q or more than one, or when fewer than 16 cycles are settled. It also fails when I's period is not twice the tank's within 1e-4, and when the judged run's tank is off 4.0 GHz, as the next section describes. The measurement is `aegquadclock.quadrature`, and `tests/test_quadrature.py` and `tests/test_iq_bench.py` test it and the bench.

## Tank frequency

The lock codes are constants from the loop bench, so the bench measures the tank in its own run. They are the loop bench's codes from before the dco's tail moved to vbd. On the present tank the loop locks at 15 and 840 at tt, 7 and 1016 at slow and 23 and 1171 at fast (clean-clone CI of ba0b645), and on the four-unit drawing the bench's codes put the tank of CI's 30 samples from -4597 to -1783 ppm off (clean-clone CI of ba0b645), so 28 of the 30 are retuned by the rule below, which doubles the bench's CPU. The codes were not moved to the loop's present ones, and doing so is the next change to the bench. The frequency is fitted to the tank's differential crossings over the settled window, and the judged run's tank must lie within 0.2 % of 4.0 GHz. Mismatch moves the tank at fixed codes, and a loop in lock would take that out with its fine code. So when the run at the lock codes leaves the tank more than 0.2 % off, the bench works out a new fine code and runs the deck again at that code in the sample's `retuned` folder. Only the retuned run gives the figures, and it is held to the same 0.2 %.

A larger fine code adds capacitance and lowers the tank. The new code is the lock code plus the tank's offset divided by the loop bench's fine gain (55.13, 50.30 and 58.95 kHz a code at tt, slow and fast), rounded, and a code outside 0 to 2047 fails the bench. A tank 9.0 MHz high at tt therefore takes a code 163 higher. Each retune costs one more run of the deck, about 16 s of CPU at tt. The check and the retune are `aegquadclock.tank_frequency`, tested in `tests/test_tank_frequency.py`.

Every run also prints the tank's drift at its fixed code over the settled window, in ppm a reference cycle (8 ns), from `start_state.drift_ppm` on equal intervals of about 2 ns. The deck starts from its operating point (see the next section), so its transistors are still warming in the window, and no sample holds the 0.05 ppm a reference cycle asked of every transistor deck. The ten samples at tt read -15.4 to +11.4 ppm (`doc/failures/tank_drift_fixed_code.md`). Note that over a window this short the interpolated crossings resolve the drift to about 2 ppm: a pure sine sampled at 5 ps over 8.5 ns reads 0 at 4.0 GHz and -1.7 ppm at 3.995 GHz.

## Start of the run

The run starts from the operating point, and the kick sets the tank's swing: its settled differential peak at the lock codes is 0.512 V at tt, 0.401 V at slow and 0.850 V at fast (0.451 V at tt and 125 C), from 20 ns nominal runs of the deck. The pulse charge worked out from the settled peak alone overshot that peak by 2.4, 3.0 and 1.8 % at tt, slow and fast in the nominal runs the trims were set on, so the bench trims the kick by that much. Most samples then count as settled after the first cycle of I.

Two parts of the circuit are still settling in the window. Both were measured on sample 9 at slow, the worst sample, over a 30 ns run:

| Node | Move from 1.5 to 11.5 ns | Time constant |
|---|---|---|
| iqdiv's clock bias (xiqdiv_clock_p, xiqdiv_clock_n), shifted by the tank's swing | 1.132 to 1.124 V | about 3 ns |
| HBT thermal nodes, which start from the operating point's one-sided latch currents | up to 2.5 K in iqdiv's latches, 4 K in the outbufs | 5 ns in the model, about 12 ns seen |

Starting these nodes at their settled values by .ic was tried, and the bench does not do it. Each sample's transistors settle to their own dissipation, so a start state taken from the nominal devices is wrong for a sample. Sample 9's xq13 of iqdiv settles 2 K warmer than the nominal one. From the nominal run's temperatures its worst edge read 2.017 degrees, and with the clock bias alone held at its settled value 2.009 degrees, against 1.969 from the operating point. Over 30 ns from its own settled temperatures the same sample read 1.962 degrees at most. A start state per sample would need a long run per sample, which costs more than the window. The window's figure from the operating point is therefore kept, and you should read the margin of sample 9 at slow (0.03 degree) as smaller than these start effects and the step's beat (see the time step section).

The deck runs with ngspice's default solver. KLU failed the operating point of 3 of the 10 samples at slow (gmin stepping, also with gmin raised to 1e-11 S), and on sample 9 at slow it took the same transient time (11.6 s) as the default solver.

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

Every row is met at every corner over these ten samples, and iq_error fails at slow over 40 (see below). The tt run was made at the schematic loop's fine code of 1075, before the bench took 1058 from the loop bench on the extraction. The extracted cell is better matched than the schematics with their estimated wire loads, whose worst samples gave 1.44, 2.92 and 0.54 degrees. Much of that is how the kit draws mismatch: once an instance, so the schematics' tails (one npn13G2 with m = 18 in each of iqdiv's latches) carry one finger's mismatch at full size, where the extraction's 18 fingers average theirs (`doc/failures/extraction_solver_cost.md`). Sample 9, the best on the schematics, is the worst on the extraction at every corner. The per-sample figures of these runs are not recorded here. Other benches shared the machine during the runs, so the CPU times may be high.

### Present deck

The present deck (div8 replaced by its clock-input capacitor, trimmed kick, 10.5 ns) gave these figures over ten samples at each corner, from `signoff sim signoff/aegquadclock.toml iq --corner C` on 2026-12-22. The bench before it (div8 already replaced, 11.5 ns) ran on the same samples' decks, at slow in `signoff sim` and at tt and fast by hand with the same headers and netlists.

| Figure over ten samples | tt before | tt | slow before | slow | fast before | fast | Limit |
|---|---|---|---|---|---|---|---|
| iq_error_deg | 0.140 to 1.072 | 0.141 to 1.075 | 0.292 to 1.958 | 0.291 to 1.969 | 0.096 to 0.417 | 0.097 to 0.418 | at most 2.0 |
| duty_min_pct, least | 49.933 | 49.933 | 49.878 | 49.877 | 49.969 | 49.970 | at least 48 |
| duty_max_pct, greatest | 50.018 | 50.018 | 50.043 | 50.043 | 50.046 | 50.044 | at most 52 |
| CPU for ten samples | 129 s | 121 s | 147 s | 147 s | 178 s | 161 s | |

Sample 9 is the worst at every corner. Every sample's figure moved by at most 0.042 degree (tt sample 5, slow sample 5), which is the size of the step's beat within a window that now starts and ends earlier. The run has 9 % fewer time points, and the CPU times, taken on a shared machine, fell by 0 to 9 %.

### Tank check at tt

The bench with its tank check gave these figures over ten samples at tt, from `signoff sim signoff/aegquadclock.toml iq --corner tt -j 2` at commit c80faa7 (2026-12-22). The drift is in ppm a reference cycle, and the CPU is the bench's cpu_s.

| Sample | Tank at fine 1058 | Judged fine code | Judged tank | iq_error_deg | duty_min_pct | duty_max_pct | Drift | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| 1 | +1461 ppm | 1058 | 4.00585 GHz | 0.6107 | 49.933 | 50.014 | -6.1 | 17.1 |
| 2 | +241 ppm | 1058 | 4.00096 GHz | 0.7329 | 49.980 | 50.001 | -1.9 | 20.4 |
| 3 | -397 ppm | 1058 | 3.99841 GHz | 0.4146 | 49.965 | 49.970 | +11.4 | 14.8 |
| 4 | +17 ppm | 1058 | 4.00007 GHz | 0.4043 | 49.972 | 50.006 | -6.2 | 15.8 |
| 5 | -78 ppm | 1058 | 3.99969 GHz | 0.6851 | 49.983 | 50.018 | -6.6 | 19.8 |
| 6 | +1663 ppm | 1058 | 4.00665 GHz | 0.2776 | 49.972 | 49.981 | -6.0 | 18.7 |
| 7 | -802 ppm | 1058 | 3.99679 GHz | 0.6156 | 49.972 | 49.990 | -13.4 | 13.7 |
| 8 | -242 ppm | 1058 | 3.99903 GHz | 0.3144 | 49.954 | 49.987 | -11.6 | 13.9 |
| 9 | -800 ppm | 1058 | 3.99680 GHz | 1.0746 | 49.950 | 49.973 | -14.5 | 16.9 |
| 10 | +2254 ppm | 1222 | 4.00024 GHz | 0.1427 | 49.978 | 49.997 | -15.4 | 31.7 |

Sample 10 was the only one retuned. Read again from the raw file of its run at fine 1058, it gave 0.1407 degree there against 0.1427 at 1222, so the retune moved its figure by 0.002 degree. The worst sample and both duty cycle extremes are the present deck's (1.075 degrees, 49.933 and 50.018 %), and every row is met. The ten samples' CPU adds up to 182.8 s, of which the retune took 16.0 s, and the whole command took 190.5 s of user and system time under /usr/bin/time. Other benches shared the machine during the run.

### Ten samples at slow before and after the present deck

The figures are iq_error_deg, the least and greatest duty cycle in %, the time simulated before the window and the bench's CPU seconds.

| Sample | iq_error_deg before | after | duty_min before | after | duty_max before | after | Before the window, before | after | CPU before | after |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 1.0328 | 1.0344 | 49.878 | 49.878 | 49.978 | 49.978 | 0.47 ns | 0.47 ns | 14.0 | 15.3 |
| 2 | 1.5096 | 1.4992 | 49.937 | 49.937 | 50.000 | 50.000 | 1.22 ns | 0.72 ns | 14.9 | 15.5 |
| 3 | 0.7765 | 0.7399 | 49.919 | 49.919 | 49.949 | 49.949 | 0.47 ns | 0.97 ns | 12.9 | 13.6 |
| 4 | 0.7195 | 0.7410 | 49.979 | 49.979 | 50.043 | 50.043 | 1.72 ns | 0.72 ns | 16.9 | 15.9 |
| 5 | 1.0811 | 1.1230 | 49.983 | 49.983 | 50.005 | 50.006 | 0.97 ns | 0.47 ns | 12.7 | 13.1 |
| 6 | 0.7077 | 0.6986 | 49.892 | 49.892 | 50.021 | 50.019 | 1.96 ns | 1.46 ns | 15.3 | 14.7 |
| 7 | 1.3206 | 1.3184 | 49.960 | 49.960 | 49.984 | 49.984 | 1.72 ns | 0.72 ns | 15.3 | 15.2 |
| 8 | 0.6857 | 0.6845 | 49.918 | 49.918 | 49.944 | 49.946 | 0.97 ns | 0.47 ns | 14.6 | 15.0 |
| 9 | 1.9582 | 1.9689 | 49.879 | 49.877 | 49.896 | 49.900 | 1.47 ns | 0.47 ns | 13.5 | 12.8 |
| 10 | 0.2918 | 0.2908 | 49.920 | 49.920 | 49.988 | 49.987 | 1.97 ns | 1.97 ns | 16.5 | 15.9 |

The tank's frequency moved by at most 20 kHz.

Replacing div8 by its clock-input capacitor left sample 9 at slow unchanged: 1.95808 degrees with div8 and 1.95817 with the capacitor, the same duty cycles (49.8793 to 49.8964 %), the same settling (1.47 ns) and the same tank (4.000709 GHz), at 19.9 s against 13.0 s of CPU for the deck alone.

### More samples at the hot end

Ten samples do not show a tail that lies near the limit, so the bench is also run over 40 samples with `make iq-samples` (outside CI). The runs are `signoff sim signoff/aegquadclock.toml iq --samples 40` at slow and at tt with `--at temp=125`, which is what `make iq-samples` runs, on 2026-12-23 on the present circuits (the dco's tail on vbd, four units a clock transistor, the bias cell's collector resistors).

| 40 samples | Worst | Over 2.0 deg | RMS | Status |
|---|---|---|---|---|
| slow | 1.200 deg (sample 4) | 0 | 0.63 deg | met |
| tt and 125 C | 1.355 deg (sample 4) | 0 | 0.59 deg | met |

| Sample | slow | tt and 125 C |
|---|---|---|
| 4 | 1.200 | 1.355 |
| 9 | 1.192 | 0.999 |
| 36 | 1.102 | 0.810 |
| 40 | 0.953 | 0.940 |
| 25 | 0.933 | 0.872 |
| 27 | 0.912 | 0.783 |

Samples 1 to 10 are CI's ten. The skew comes mostly from the Vbe offsets of iqdiv's clock transistors against the tank's edge at 125 C. Two things hold it down: each clock transistor is drawn as four units, whose separate mismatch draws average, and the dco's tail follows absolute temperature, so the tank swings about 0.40 V peak differential at slow and 125 C in place of 0.25 V. With two units a clock transistor the same runs gave 2.089 degrees at slow (1 of 40 over) and 1.953 at tt and 125 C (`doc/failures/iq_slow_mismatch.md`). At tt and 125 C every sample is retuned, because the tank runs about 5200 ppm low at tt's lock codes when hot.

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

On the extracted divider at slow the beat is larger. Over 30 ns of sample 9 (tank at 4.0007 GHz), the falling edges' error fell from 1.958 to 1.860 degrees and rose again to 1.965 degrees, with a period of about 28 ns, which is the time the tank's period takes to slip one 5 ps step against 50 steps. A window of 8 to 10 ns sees part of that swing, so the worst edge of a sample whose tank lies near 4.0 GHz can move by about 0.05 degree with the window's start.

## Running it

You run one corner with ten samples (about 2.5 minutes of CPU at slow on the extracted divider) by:

```
signoff sim signoff/aegquadclock.toml iq --corner tt -j 2
```

`--samples 0` runs the nominal devices once. `make iq-samples` runs 40 samples at slow, and `IQ_CORNER`, `IQ_SAMPLES` and `IQ_AT` (such as `IQ_AT=temp=125`) choose another corner, count or temperature. It prints the worst sample and how many lie over the limit, leaves each sample's figures in `build/iq-samples/CORNER/spec/values.csv`, and exits non-zero while a row misses. Forty samples at slow take about 10 minutes of CPU, and at tt and 125 C about twice that, because every sample is retuned. Each sample's deck, log, raw file and command log are in `build/signoff/aegquadclock.sim.iq/spec/iq/CORNER_sample_N/`, and the bench prints every edge's error and both clocks' duty cycles to its command log.
