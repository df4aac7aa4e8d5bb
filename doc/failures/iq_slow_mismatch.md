# I-to-Q error over the limit at slow

## Seen
Over 40 mismatch samples at slow (`make iq-samples`, which runs `signoff sim signoff/aegquadclock.toml iq --corner slow --samples 40`, at commit fe0bbf1 on 2026-12-23), six samples exceeded the 2.0 degree limit on the extracted divider with every finger. CI's ten samples are samples 1 to 10 of this run, and they passed by the draw, the worst being sample 9 at 1.969 degrees.

The failing samples, and those at tt and 125 C, are listed on the iq page (`doc/iq.md`, More samples at the hot end). The RMS of the 40 figures was 1.49 degrees. With nominal devices the error is 0.13 degree, and every edge of a failing sample carries nearly the same error (sample 30: -3.56 to -3.60 degrees on rising edges and -3.16 to -3.20 on falling edges), which holds over a 40 ns run, so it is a static skew.

## Cause
The tank clocks iqdiv through its coupling capacitors, and at slow and 125 C it swings only 0.25 V peak differential, 0.21 V at the clock pairs. A Vbe offset in a clock pair moves the instant at which its latch turns transparent against this slow sinusoidal edge. The kit draws one area factor of 10 % sigma for every npn13G2 instance, whatever its Nx, so each single clock transistor carried about 3.3 mV of Vbe offset at one sigma.

The sensitivity of the skew to each device was taken on the nominal slow deck of that run, with one instance at a time given nx = 1.1 (the kit's area factor one sigma high) or one rsil load 1 % longer:

| Devices | Change of the mean rising and falling error a device |
|---|---|
| clock pairs XQ6, XQ7, XQ13, XQ14 | 0.76 to 0.79 degree |
| hold pairs XQ4, XQ5, XQ11, XQ12 | 0.06 to 0.16 degree |
| data pairs XQ2, XQ3, XQ9, XQ10 | 0.00 to 0.05 degree |
| rsil loads, 1 % | 0.02 to 0.16 degree |

The four clock transistors alone give about 1.5 degrees rms, which is most of the spread. Setting mm_ok = 0 on all devices but one group was tried first, and its results were dropped, because an instance with mm_ok = 0 draws no random number, so every later instance takes another draw (shown on a two-resistor deck).

## Attempts
Each attempt was run on the 40 decks of the failing run, with the extracted netlist edited to give each clock transistor several parallel units and to change the coupling capacitors. Because the edit changes the instances, every sample draws anew, so these are 40 other draws each time.

| Clock units a transistor | Coupling capacitor | Hold pair units | Worst | Over 2.0 | RMS |
|---|---|---|---|---|---|
| 1 (as drawn) | 9 um | 1 | 3.595 | 6 of 40 | 1.49 |
| 2 | 9 um | 1 | 2.626 | 3 of 40 | 1.11 |
| 2 | 16 um | 1 | 2.551 | 3 of 40 | 1.08 |
| 4 | 9 um | 1 | 1.891 | 0 of 40 | 0.77 |
| 4 | 13 um | 1 | 1.630 | 0 of 40 | 0.62 |
| 4 | 13 um | 2 | 1.594 | 0 of 40 | 0.62 |
| 4 | 16 um | 1 | 1.505 | 0 of 40 | 0.58 |
| 6 | 16 um | 1 | 1.522 | 0 of 40 | 0.56 |
| 8 | 9 um | 1 | 2.024 | 2 of 40 | 1.05 |

Each unit adds its junctions to the clock node, so more units at the 9 um capacitor lower the clock swing at the pair (0.207 V with one unit, 0.156 V with four and 0.109 V with eight, nominal slow). The 16 um capacitor gives back the swing of four units (0.209 V).

## Drawn attempt, not kept
Each clock transistor of iqdiv was drawn as four npn13G2 units in two equal rows under each latch, with 16 um (387 fF) coupling capacitors, and the dco's two fixed capacitors went from 18.9 to 18.675 um to give back the 22.7 to 30.0 MHz that the heavier clock nodes took off the tank. DRC and LVS passed (`signoff run signoff/quadrature_divider.toml`, SIGNOFF PASS), and the I/Q rows held on more samples:

| 40 samples, drawn four-unit cell | Worst | Over 2.0 deg | RMS |
|---|---|---|---|
| slow | 1.852 deg (sample 17) | 0 | 0.66 deg |
| tt and 125 C | 1.583 deg (sample 17) | 0 | 0.57 deg |

Sample 17 held 1.66 and 1.84 degrees (rising and falling) over a 40 ns run. By the sensitivities of that design (about 0.11 degree for each unit one sigma high) the clock pairs still carried about three quarters of the variance.

It was not kept, because the fine headroom row failed in its clean-clone CI (2026-12-23, commit 210bde4):
- The fine headroom at slow and 125 C fell from 0.14 to -0.008 step. The tank's drift from -40 to 125 C at a fixed code grew from 31.3 to 34.8 MHz at band 8, and the bench's worst drift from about 1.36 to 1.51 coarse steps. On the tuning bench's drift decks of that run, edited one way at a time, the four units account for about 3.1 MHz of it and the larger capacitor for the rest: with one unit and the 16 um capacitor the drift read 31.7 MHz, and with four units and a 9 um capacitor 33.0 MHz. The forward-biased base-emitter junctions of the extra units add capacitance that grows with temperature, and the tank sees it through the coupling capacitor.
- In the CI before it (commit 23aa52e) the coarse settling deck at slow and 125 C did not settle within its 40 ns. Its tail was about a quarter larger than on the single-unit drawing, and a run 46 ns beyond the change settled in 24.5 ns.
- The tuning deck with the divider ran 15 % slower a time step than the single-unit drawing's in a run of the two, one after the other (48.8 against 42.3 s), because the clock tracks of the two unit rows couple to the data, hold and tail nets of both latches and the default solver's LU fill-in rose from 1669 to 3187 entries. The two CI runs took 209.1 and 205.4 core-minutes, but the single-unit drawing took 230.0 in a CI of the same day, so the machine's speed and not the drawing set those totals.

The drawing is kept on the branch iq-four-unit. A repair must hold the clock pairs' offset down without adding temperature-dependent capacitance on the tank, for example with the units' junctions taken off the tank by a buffer whose own offset is averaged over as many units, or with a tank that swings more at 125 C.

## More tank swing, netlist study
To see whether the tank's swing alone could hold the row, the dco's main tail was raised from 30 to 60 units (38 to 68 units at code 8, about 1.8 times the current) in the netlists of commit c42cfe1, whose circuits are those of the failing run, and the iq bench was run over the same 40 samples at slow (`signoff sim signoff/aegquadclock.toml iq --corner slow --samples 40`, 2026-12-23). The tank's differential peak rose from 0.250 to 0.506 V, read from the run's own waveform (sample 30). Because only the tail's multiplier changed, every sample draws as in the failing run. The clock transistors were then made two parallel units, or the coupling capacitors 16 um, in the extracted and schematic netlists, at the raised tail:

| Tail at code 8 | Clock units a transistor | Coupling capacitor | Worst | Over 2.0 | RMS |
|---|---|---|---|---|---|
| 38 units (as drawn), tank 0.250 V | 1 | 9 um | 3.595 deg (sample 30) | 6 of 40 | 1.49 deg |
| 68 units, tank 0.506 V | 1 | 9 um | 2.139 deg (sample 30) | 2 of 40 | 0.85 deg |
| 68 units | 1 | 16 um | 2.012 deg (sample 30) | 1 of 40 | 0.79 deg |
| 68 units | 2 | 9 um | 1.630 deg (sample 36) | 0 of 39 | 0.67 deg |
| 68 units | 2 | 16 um | 1.490 deg (sample 36) | 0 of 40 | 0.61 deg |

With two units at 9 um, sample 34 did not settle within the bench's window (15 cycles of I after 2.72 ns, 16 needed), because the bench's kick is set for the 0.25 V peak, so that row holds 39 samples. The error falls about as the swing to the power 0.8, so a doubled swing alone leaves the row failing. The raised tail moved the tank by +0.62 MHz from a 0.382 to a 0.504 V peak (sample 9, a run at 45 units against the run at 60), so a swing held up at 125 C would also shorten the drift from -40 to 125 C, by about 1.3 MHz at slow if the swing no longer fell from 0.50 to 0.25 V; that was not run on the tuning bench.

A tail raised at every corner is not a repair: at fast and -40 C the tank already swings 0.95 V peak and the tank rating fails there, and at typical it would add about 7 mW (30 more units at about 0.1 mA from 2.5 V, taking the dco core's 3.7 mA over its 38 units at tt from the datasheet's power table). The swing must rise where the tank is weak and not where it is strong, which is the amplitude calibration that the architecture plans (a current DAC in the tail, stepped after band search against a peak detector on the tank, design review H1) and that is not built yet. These runs put a repair at that calibration with a target near 0.5 V peak at slow and 125 C, together with two units a clock transistor.

What two units cost the tank was run on the tuning bench at slow and 125 C with the same netlist edit and the tail as drawn (`signoff sim signoff/aegquadclock.toml tuning --corner slow --at temp=125`, 2026-12-23, 646 s of CPU): the drift from -40 to 125 C rose from 1.358 to 1.399 coarse steps and the fine headroom fell from 0.139 to 0.099 step, against the same bench on the present drawing in the clean-clone CI of aab387f. The lowest and highest bands fell by 3.6 and 6.0 MHz, which the dco's fixed capacitors would give back.

## Tail that follows absolute temperature
The tank's swing was read at the lock codes in 20 ns nominal runs of the iq bench's deck, with the fixture as the tail's bias (2026-12-23):

| Corner | -40 C | 25 C | 125 C |
|---|---|---|---|
| tt | 0.648 V | 0.496 V | 0.354 V |
| slow | 0.501 V | | 0.250 V |
| fast | 0.839 V | | 0.476 V |

A larger swing at 125 C is only worth having if the hot end of the fast corner stays within its ratings. The dco's tail units were scaled in the netlist and the tuning bench was run at fast and 125 C (`signoff sim ... tuning --corner fast --at temp=125`). With 1.3 times the units the swing at the corner codes rose from 0.42 to 0.50 V to 0.55 to 0.66 V and the rating margin stayed at 0.058 V (a fine capacitor's channel to body). With 1.6 times it reached 0.69 to 0.82 V and the core's Vce came within 0.003 V of its rating. With 1.7 times the run stopped on a time step too small. A current that rises with temperature alike at every corner can therefore lift the tail by about 1.5 times at 125 C. At 1.3 times, with two units a clock transistor, the worst of 40 samples at slow was 2.218 degrees (2 over, RMS 0.93, tank 0.347 V).

A second output of the bias cell, vbd, was built for the dco's tail alone. Its current is the core's delta-Vbe copied onto an rppd resistor, so it follows absolute temperature, where vbn (delta-Vbe over rsil) is nearly flat for the CML tails whose rsil loads set their swing. A unit tail on vbd carries, against one on vbn, in a DC run of the bias cell:

| Corner | -40 C | 25 C | 125 C |
|---|---|---|---|
| tt | 98.5 against 97.6 uA | 120.1 against 100.4 uA | 151.3 against 103.8 uA |
| slow | 88.9 against 85.5 uA | | 135.5 against 90.3 uA |
| fast | 110.3 against 113.2 uA | | 171.1 against 121.6 uA |

rppd spreads less over process than rsil, so the slow corner gains 1.50 times at 125 C and the fast corner 1.41 times. With vbd and two units a clock transistor in the netlists, the tuning bench at the three hot ends read (2026-12-23):

| Corner at 125 C | Swing at the corner codes | Rating margin | Fine headroom |
|---|---|---|---|
| slow | 0.367 to 0.392 V | 0.016 V (core Vce) | 0.161 step |
| tt | | 0.081 V | 0.529 step |
| fast | | 0.059 V | 0.914 step |

The fine headroom at slow and 125 C rose from 0.139 step, because the swing no longer falls as far with temperature. The fine tail there read 1.002 % against 0.997 %. The iq bench over 40 samples at slow, with the kick still sized for 0.25 V, gave a worst of 2.373 degrees (sample 20, a static skew of -2.37 degrees on rising and -2.09 on falling edges), 1 of 39 over 2.0 and an RMS of 0.78 degree, against 3.595, 6 of 40 and 1.49 before. Sample 22 did not settle in the bench's window. The tank swung 0.396 V peak in sample 30.

## Drawn attempt with vbd, taken back
Each clock transistor of iqdiv was drawn as two npn13G2 units in the row below its latch, in the latch's order (hold, data, data, hold), and the dco's tail ran on vbd (commit 913bf4a). The clock lanes changed places at the axis, because the first drawing, with each lane on one side of the row, coupled clock_n to master_data by 1.41 fF against 0.33 fF for clock_p and raised the nominal error from 0.04 to 0.13 to 0.18 degree. DRC and LVS passed (`signoff run signoff/quadrature_divider.toml`, SIGNOFF PASS). With the iq bench's kick sized to the new swing (0.401 V peak at slow and 125 C), `signoff sim signoff/aegquadclock.toml iq --samples 40` gave on 2026-12-23:

| 40 samples | Worst | Over 2.0 deg | RMS |
|---|---|---|---|
| slow | 1.908 deg (sample 36) | 0 | 0.82 deg |
| tt and 125 C | 1.752 deg (sample 36) | 0 | 0.73 deg |

On the tuning bench with this drawing, the rating margin at fast and -40 C rose from -0.005 to 0.040 V, because the fast corner's tail carries 3 % less current there and the tank swings 0.85 V in place of 0.95 V at the lock codes.

In its clean-clone CI (commit a9f542f, 2026-12-23, with the collector resistors of `bias_core_vce_rating.md`), stopped once its figures were in, the tuning bench gave rating margins of 0.017 V at slow and 125 C and 0.041 V at fast and -40 C, fine headroom of 0.164 step at slow and 125 C, the fine tail at 1.009 % at slow and -40 C, and CI's ten iq samples a worst of 0.921 degree at slow. Three rows that held before did not:
- model_agreement read 26.7 % at fast (the pair answered 0.303 ps against the model's 0.356 ps), against 8.4 % in the CI of 3aa8cd2 and 18.7 % in a stopped CI of 913bf4a.
- The slow corner's jitter run, now at band 7, was not in lock (largest phase error 1.82 ps), so dj_slow had no value.
- The bank deck of the tuning bench at fast and 125 C lost its transient operating point with KLU. Without KLU it converged. A .nodeset of vbd and rd at that corner's operating point (0.99 and 1.61 V) also converged, but one at 1.0 and 1.7 V did not, so the .nodeset is not a sound fix. That failure would be mended in the deck's solver choice or in the bias cell's own convergence, not by more start values.

The change was therefore taken back (commit b6dcd6a), and it stays on the branch iq-vbd-two-unit. The repair it tried holds the I-to-Q row, and what remains is to keep the loop's rows at fast and slow with the new tank.

## vbd brought back
The design of a9f542f came back with three changes to the loop and tuning benches, each aimed at one row that its CI had failed:
- The loop bench measures the fine codes around the lock code and the model runs on those steps (`loop_model_agreement_fast.md`, Local steps of the bank). At fast the pair dithered on the LSB alone, whose step is 0.86 of the quadratic's slope; model_error_pct read 11.1 % in place of 24.1 % in `signoff sim` of the loop bench at fast (2026-12-23).
- The jitter run at slow was not in lock because its longest run was 20: it started 0.6 ps from the loop's own flip point, which the held run resolves to half of its 0.8 ps walk a cycle, and walked there at 0.04 ps a cycle. The held run now walks 0.4 ps a cycle from four codes below the preset, and the jitter run has 16 cycles before its judged window; in the clean-clone CI of 6117922 it locked with a longest run of 6 and dj_pp_ps 0.300 ps (`loop_jitter_run_drift.md`).
- The bank deck of the tuning bench lost its operating point on KLU at fast and 125 C. On the default solver it converged there (`signoff sim ... tuning --corner fast --at temp=125`, 2026-12-23, 75 s of CPU for the deck), but in the clean-clone CI of 6117922 the default solver lost it at tt and -40 C, where KLU converges (49 s). The deck now runs on KLU, and the tuning bench runs a deck whose operating point fails on KLU again on the default solver, as the loop bench does.

The iq bench over 40 samples on these circuits (`signoff sim signoff/aegquadclock.toml iq --samples 40`, 2026-12-23):

| 40 samples | Worst | Over 2.0 deg | RMS | Next worst |
|---|---|---|---|---|
| slow | 2.089 deg (sample 17) | 1 | 0.70 deg | 1.202 deg |
| tt and 125 C | 1.953 deg (sample 17) | 0 | 0.63 deg | 1.115 deg |

These are other draws than the run on 913bf4a: the kit draws mismatch in the order of the deck's instances, and the bias cell's two collector resistors come before the divider. Sample 17 read 1.441 degrees at slow there. It now holds a static skew of 1.78 degrees on rising and 2.08 on falling edges over the whole window, and lies far from the other 39 samples, so one or a few devices carry a large draw in it; which ones was not run.

## Four units a clock transistor, netlist study
Sample 17 was run again with groups of iqdiv's npn13G2 made nominal and every other device keeping its draw (a copy of the kit's npn13G2 that still draws its area factor but does not use it, so the draws of the devices after it do not move). With the clock transistors and their bias diode nominal it read 0.215 degree against 2.089, with the data and hold pairs nominal 2.101, with the tails nominal 2.091 and with the followers nominal 2.078. Each of the eight clock units alone moved it by -0.59 to +0.18 degree, so several clock units with draws of the same sign add up in this sample, and no single device is at fault.

Each clock transistor was then given two more units in the extracted divider's netlist, placed after its other devices so that every existing device keeps its draw, and in the schematic netlists to match (`signoff sim ... iq --corner slow --samples 40` and `... tuning --corner slow --at temp=125`, 2026-12-23, on the circuits of 6117922):

| Slow, 40 samples | Worst | Over 2.0 deg | RMS |
|---|---|---|---|
| two units a clock transistor (drawn) | 2.089 deg (sample 17) | 1 | 0.70 deg |
| four units (netlist) | 0.901 deg (sample 26) | 0 | 0.50 deg |

| Tuning bench at slow and 125 C | two units (CI of 6117922) | four units (netlist) |
|---|---|---|
| Fine headroom | 0.164 step | 0.156 step |
| Fine tail | 1.002 % | 1.001 % |
| Rating margin | 0.017 V | 0.017 V |
| Coarse settling | 22.5 ns | 23.0 ns |

On the tail that follows absolute temperature, two more units cost the fine headroom 0.008 step, where the drawing of four units with 16 um capacitors on the fixture's tail had taken it below zero. A drawing of four units a clock transistor, with its layout, DRC, LVS and extraction, is the next step; it was not drawn here.

## Four units a clock transistor, drawn
Each clock transistor of iqdiv is now drawn as four units in two clock rows under its latch, the upper in the latch's order (hold, data, data, hold) and the lower mirrored, so both transistors of a pair keep their centroid on the latch's axis (`layout.md`). The tail array moved down one row and the cell grew from 113.7 to 119.9 um in height. `signoff run signoff/quadrature_divider.toml` passed DRC, LVS, extraction, its bench and its fault. Each clock net carries 23.8 fF of wiring against 13.9 fF with two units, and the tank's coupling to them is unchanged (1.372 fF). The monitor bench's start states were made again for this drawing (MONITOR_START_STATE=1).

The iq bench over 40 samples on this drawing (`signoff sim signoff/aegquadclock.toml iq --samples 40`, 2026-12-23) gave a worst of 1.200 degrees at slow (sample 4, 0 over, RMS 0.63) and 1.355 at tt and 125 C (sample 4, 0 over, RMS 0.59). These draws differ again from the netlist study's, because the extraction's devices come in another order. With the start states made again on each drawing, the monitor bench at slow read 2.277 degrees on this drawing and 2.642 on the two-unit drawing.

## Status
Mended. With the dco's tail on vbd and four units a clock transistor the I-to-Q error holds over 40 samples at slow (worst 1.200 degrees) and at tt and 125 C (worst 1.355 degrees), against 3.595 and 2.992 degrees on the design where the fault was found. `make iq-samples` runs the 40 samples.
