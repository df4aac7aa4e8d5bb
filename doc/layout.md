# Drawn quadrature divider

The quadrature divider is drawn as one cell, quadrature_divider, which holds iqdiv, the feedback div2 on I and the dummy's div2 on Q. The master latch and the feedback divider lie left of a vertical axis, and the slave latch and the dummy divider are their mirror image on the right, so that I and Q see the same wiring. The tank enters at the top on the axis. The dummy's converter, both output buffers and the converter on I stay schematics outside the cell.

The schematic, cells/quadrature_divider.sch, instantiates iqdiv and div2 by name, so its netlist is hierarchical and the blocks keep one source. `layout/quadrature_divider.py` draws the layout with KLayout. It places the kit's npn13G2 cell from sg13g2_pr.gds and the kit's PCells for rppd, rsil and cap_cmim, and draws every wire itself. The cell is 111 um wide and 120 um tall (13358 um²).

![Layout of quadrature_divider](plots/layout.png)

## Ports

The extracted netlist keeps the schematic's port order: tankp tankn ip in qp qn div_p div_n dummy_p dummy_n vbn vcc gnd.

| Port | Direction | Where | Description |
|---|---|---|---|
| tankp, tankn | input | metal 5, top edge | tank nodes of the dco |
| ip, in | output | metal 3, left end of the I/Q channel | I, to the output buffer |
| qp, qn | output | metal 3, right end of the I/Q channel | Q, to the output buffer |
| div_p, div_n | output | metal 3, left edge | 1 GHz pair of the feedback div2, to c2c |
| dummy_p, dummy_n | output | metal 3, right edge | 1 GHz pair of the dummy's div2, to the dummy's c2c |
| vbn | input | metal 4, bottom edge on the axis | tail bias |
| vcc | supply | metal 3 track along the top, 2 um wide | 2.5 V |
| gnd | supply | guard ring, strapped on metal 3 along the bottom | ground and substrate |

## Floorplan

From the top down, the cell holds these rows:
- The tank comes down on metal 5 into two 9 um cap_cmim beside the axis. Their top plates drop to metal 5 trunks 2 um either side of the axis, which run down to both rows of the clock pairs. The 9.5 um rppd feeds of the clock bias stand outside the capacitors.
- The clock bias (its diode, the 21 um and 43.5 um rppd and the 12 um cap_cmim) fills the top left corner.
- iqdiv's rsil loads lie along the row in two stacks, I on the left and Q on the right, each a dummy, two loads and a dummy. Their outputs come down at the centre of their latch, and their supply ends are joined by a metal 2 strap.
- div2's rppd loads sit in a row above each divider, with a dummy at each end.
- The I/Q channel holds ip, in, qn and qp on metal 3 at 1.1 um pitch.
- The latch row holds the master latch and the slave latch near the axis, and the followers of each div2 further out.
- The clock pairs of iqdiv fill the two rows below their latches, then the 6 by 6 tail array. Each clock transistor is drawn as four npn13G2 units, because the kit draws its area mismatch once for each instance and separate units average their offsets. In a netlist study over 40 mismatch samples at slow, the worst I/Q error fell from 2.09 degrees with two units to 0.90 degree with four. Each of the two rows has its own clock_p and clock_n lanes, and in both rows the lanes change places at the axis, where clock_n bridges clock_p on metal 4. Each div2 has four columns for its latches, clock pairs, tails and follower sinks, and keeps its rows where they were, so one row of its columns is free above the degeneration rows.
- The degeneration resistors form two rows at the bottom, with the followers' sink resistors outside the divider columns.
- A p+ guard ring surrounds the cell and carries gnd.

Every device pin is brought up on metal 2 to a metal 3 track in its own row, and metal 4 trunks join the rows of a net. The script checks every pair of nets for spacing on each metal, and every via for metal on both its levels, before it writes the GDS.

## Matching

| Devices | Arrangement |
|---|---|
| iqdiv tails, 18 master and 18 slave units | 6 by 6 array across the axis. M and S alternate along each row, and the row patterns run P Q Q P P Q, so both tails have the array's centre as their centroid in both directions and the mirror maps every master unit onto a slave unit. |
| iqdiv degeneration, 18 and 18 rppd | two rows with M and S alternating and the second row the complement of the first, a dummy at each end |
| iqdiv loads, rsil | mirror-image stacks, each load between a dummy and the other load |
| iqdiv clock pairs, four units a transistor | two rows below the latch, the upper in the latch's order (hold, data, data, hold) and the lower in the mirrored order (data, hold, hold, data), so that both transistors have their centroid on the latch's centre and between the rows, and each has two inner and two outer units. Every unit faces the same way, with its base toward the axis. |
| iqdiv latches | the data pair between the hold pair, and the n side drawn as the mirror image of the p side about the latch's centre, where the load outputs come down |
| I and Q lines | a channel of their own above the latch row, every line run over the same 55 um, ip the mirror image of qp and in of qn |
| feedback div2 and dummy div2 | mirror copies, so that Q carries the load that I carries |

The channel was the step that brought the layout's own I/Q error at tt down from 0.29 to 0.02 degree, and wiring sized for its current raised it to 0.04 degree. doc/failures/layout_iq_tracks.md gives the six layouts that were run. Because each latch has an odd number of crossings in its loop, the cross-coupled lines can't be exact mirror images. Note that qp carries about 1.3 fF more wiring than ip, because the load trunks cross the lines below their own.

## Current density

Each DC path is sized for its current with a 30 % margin, against the average limits of the PDK's technology LEF (metal 1 at 1 mA/um, metals 2 to 5 at 2 mA/um, 0.4 mA a via). The script refuses a junction with fewer vias than its path needs.

| Path | Current | Wire | Vias at a junction |
|---|---|---|---|
| vcc track along the top and the trunks at each side | 3.1 mA a side | 2.0 um | 4 to 16 |
| supply ends of the rsil loads to their vcc track | 1.8 mA | 0.8 um strap, 1.28 um track | 4 a load, 6 at the track |
| each iqdiv load to its collectors | 0.9 mA | 0.96 um of metal 1, then 0.8 um trunk and track | 4 |
| latch collectors and emitters | 0.45 mA | 0.8 um stubs, 1.28 um metal 1 plate over the collector strip | 4 to 6 |
| clock pair collectors (master_data, master_hold) | 0.23 mA a unit, 0.45 mA on each row's track, 0.9 mA on the trunk | 0.8 um | 4 |
| clock pair emitters to the tail array | 0.45 mA a unit, 0.9 mA on each row's track, 1.8 mA on the trunk | 0.8 um stubs, 1.28 um tracks and trunk | 6 from each emitter, 9 to the trunk, 3 at each tail row |
| degeneration, two trunks a tail | 0.9 mA each | 0.8 um | 4 |
| ground rails under the degeneration rows | up to 1.5 mA at each end | 0.6 um on metals 1, 2 and 3 | a via pair every 0.96 um |
| guard ring sides and bottom | up to 3 mA | 1.0 um on metals 1, 2 and 3 | a via pair every 0.96 um |
| div2 tails | 0.5 mA | 0.8 um | 4 |

The metal 1 at each rsil load's output end is as wide as the kit's pad (0.96 um), which holds the load's 0.9 mA without the margin.

## Sign-off

`signoff run signoff/quadrature_divider.toml -j 2` ended in SIGNOFF PASS on 2026-12-23. DRC found no violation in the kit's KLayout deck, where density rules run only on cells marked as finished tiles and antenna rules are not run. LVS matched 84 devices, after parallel units are merged (the four units of each clock transistor included), and 13 ports. The layout fault (`tests/faults/iqdiv_load_short.patch`, the loads drawn at 31.5 um) is caught by LVS.

The configuration carries the project's own rows, the specification's I/Q limits held by the extracted cell at nominal matching. The quadrature bench drives the cell from a tank replica at 4.1 GHz, loads I and Q with the output buffers and their 0.3 pF pins, and loads the 1 GHz pairs with c2c. No mismatch is simulated here.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| iq_error_nominal | at most 2.0 deg | 0.026 | 0.016 | 0.028 |
| duty_low_nominal | at least 48 % | 49.992 | 49.986 | 49.995 |
| duty_high_nominal | at most 52 % | 50.004 | 49.989 | 50.007 |

With two units a clock transistor, the same deck on the schematic (`--schematic`, without wiring) gave 0.0004 degree and 50.000 % at tt. It has not been run on the four-unit schematic.

## Wiring capacitance

The figures below are Magic's wiring capacitance of each net to every other net and to the substrate, from `signoff extract signoff/quadrature_divider.toml`. Device junctions are not included. The whole cell carries 824 fF of wiring.

| Net class | Nets | Wiring |
|---|---|---|
| clock inputs, tank side | tankp, tankn | 4.28, 4.24 fF |
| clock inputs, after the coupling capacitors | xiqdiv_clock_p, xiqdiv_clock_n | 23.75, 23.78 fF |
| I | ip, in | 13.70, 15.43 fF |
| Q | qp, qn | 15.02, 15.40 fF |
| feedback div2 outputs | div_p, div_n | 16.93, 12.60 fF |
| dummy div2 outputs | dummy_p, dummy_n | 16.97, 12.64 fF |
| tails of iqdiv | xiqdiv_master_tail, xiqdiv_slave_tail | 61.93, 63.05 fF |

The schematics estimate 8 fF on each I and Q line, 6 fF on each div2 output and 4 fF on each clock input. I and Q carry about twice the estimate, because each line runs from its load to the far cross-coupled base and out to its div2 follower. The 4 fF difference between div_p and div_n is the same on the dummy, so Q still sees the load of I.

Each clock input carries about six times its estimate, because it has a pair of lanes in each of the two clock rows and its metal 5 trunk runs down over the upper row to the lower one. The coupling from clock_p to clock_n is 4.91 fF. The coupling from each tank node to its own clock net stays at 1.37 fF, because the added wiring lies well below the tank's metal 5. With two units a clock transistor the clock inputs carried 13.86 and 13.90 fF and coupled to each other by 2.64 fF.

## Use in the models configuration

Since commit c771ae3 the models configuration simulates this extraction in place of the schematics of iqdiv, div2 and the dummy's div2, in pll_core and in every bench, through the configuration's cell entry. The dummy's converter stays a schematic outside the cell. The iq bench runs the specification's I/Q rows on it over ten mismatch samples a corner, and they were met at tt, slow and fast with two units a clock transistor (worst 1.070, 1.951 and 0.415 degrees, `doc/iq.md`). They have not been run on the four-unit drawing.

The drawn wiring lowers the tank against the schematics' estimated loads. With two units a clock transistor, in the loop bench the lock code moved from fine 1075 to 1057.5 at tt and from 1078 to 1051 at fast, in the same band. At equal codes the tank runs about 0.96 MHz (240 ppm) lower at tt and 1.6 MHz (400 ppm) lower at fast (`signoff sim` of the loop bench, 2026-12-20 on the schematics and 2026-12-21 on the extraction).

## Running it

Build the GDS and the LVS netlists, then run the configuration from the project's root:

```
make netlist layout
signoff run signoff/quadrature_divider.toml
```

`make layout` writes build/gds/quadrature_divider.gds, and build/drawn/iqdiv.spice and build/drawn/div2.spice, which are the blocks' netlists without their estimated wire loads. `make extracted` writes Magic's extracted netlist, build/extracted/quadrature_divider.spice (`signoff extract signoff/quadrature_divider.toml`, a few seconds), and the netlist that the benches simulate, build/extracted/quadrature_divider_reduced.spice, in which each coupling under 0.1 fF is the same capacitance from both its nets to ground (`python/aegquadclock/extraction.py`, `doc/failures/extraction_solver_cost.md`). The drawn divider's own configuration judges Magic's netlist as it is. To print the wiring of some nets, run `PYTHONPATH=python python3 -m aegquadclock.wiring build/extracted/quadrature_divider.spice ip in qp qn`. `$PYTHON_EXE doc/plots/layout.py` draws the picture above from the GDS.

## Open points

- The quadrature monitor is not yet in pll_core, so the cell's I and Q carry its load only in the monitor bench (`doc/monitor.md`).
- The extraction gives capacitance only, so wire resistance is not in the figures.
- Current density is not checked by any tool. The table above is the design's own sizing.
