# Logic flow

pll_logic is placed and routed by the PDK's stock OpenROAD flow (OpenROAD-flow-scripts, platform ihp-sg13g2) from the files in flow/. Yosys reads the SystemVerilog with its built-in read_slang, and the flow then floorplans, places, builds the clock tree, routes, fills the rows with filler cells, fills every metal to the kit's density rules and extracts the block, and times it at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners in one OpenROAD run. A KLayout script then fills Activ, which the flow cannot. The flow's files are used where they are installed under `$FLOW_HOME`, and the run folder is build/flow.

## Running it

You need `$FLOW_HOME` pointing at OpenROAD-flow-scripts' flow folder, with openroad, yosys and klayout on the path. Run the flow and read its figures with:

```
make flow
python3 benches/flow.py
```

`make flow` starts flow/run.sh whenever the RTL or a file in flow/ is newer than the last run's reports. The script runs the flow to its final report with one thread for each of the machine's cores (nproc), or with `AEGQUADCLOCK_CORES` threads where that is set, fills Activ in the final GDS (flow/activ_fill.py), then runs the flow's KLayout DRC and the power report below. The flow bench (benches/flow.py, bench `flow` in signoff/aegquadclock.toml) calls `make flow` under a lock on build/flow.lock, so it waits for a flow that CI has already started, and prints setup_slack_ns and hold_slack_ns, the worst over both corners and every path group, and violations, the sum of detailed routing's violations, the antenna check's violating nets and the KLayout DRC count. A report that is missing or that it can't read fails the bench.

## Settings

| Setting | Value | Reason |
|---|---|---|
| CORNERS | slow fast | the flow repairs one corner otherwise |
| Clock period | 7.8 ns | 128.2 MHz, just above the highest reference (128.1 MHz) |
| Setup uncertainty | 0.3 ns | margin for reference jitter and for the flow's extraction against sign-off's |
| Derate | 5 % early and late on every cell and net | specification |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.1 ns, 0.15 ns | repair aims above zero, because routing moves the estimates |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | the SDC is read again once the tree is built, then timing is repaired |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | the kit's fanout limit of 8 holds on the tree too |
| CTS_BUF_LIST | buf_8, buf_4, buf_2 | the inferred tree is built of buf_16, which a cluster of 8 sinks does not need |
| MAKE_TRACKS, FASTROUTE_TCL | 0.48 by 0.42 um on Metal1 to Metal5, adjustment 0.3, with 0.6 on Metal2 and 0.5 on Metal3 | the platform's tracks miss the cells' grid, and pin access crowds Metal2, so global routes are steered onto the nearly empty Metal4 and Metal5 |
| FILL_CELLS | fill_1, fill_2 | decap cells are left out |
| USE_FILL, FILL_CONFIG | 1, flow/fill.json | the kit's filler rules (1 to 5 um wide, 0.42 um to metal and to other fill) on Metal1 to Metal4, with upright shapes on Metal2, whose wires run upright, and 0.8 um spacing on Metal5. The platform's fill.json keeps 1 um from every wire and leaves Metal1 to Metal4 under 35 % |
| POST_DENSITY_FILL_TCL | flow/margin_fill.tcl | density_fill covers only the core, so the strips between core and die are filled after it |
| CORE_UTILIZATION, PLACE_DENSITY | 60 %, 0.7 | a smaller block has shorter wires and fewer repair buffers, and routes in less time |

## Ports

The SDC (flow/constraint.sdc) constrains each port where it meets the analog blocks or the chip.

| Ports | Constraint | Source of the number |
|---|---|---|
| early | input delay 2.0 ns max, 0.1 ns min, driven by a kit buf_1 | bbpd, clocked by ref_clk at the root of the tree, decides within 2 ns |
| div_state[3:0] | at most 0.5 ns from port to first flip-flop, no hold check | asynchronous to ref_clk. The bits change one at a time, so they must stay within half a 1 GHz cycle of each other |
| mon_decision, rst_n | at most 2.0 ns, no hold check | asynchronous, each met by two flip-flops |
| reg_addr, reg_wdata, reg_we | input delay 3.0 ns max, 0.2 ns min | the chip's controller on ref_clk |
| reg_rdata | output delay 2.0 ns max, 0 min | the controller samples at the next edge. The read port is combinational on reg_addr |
| coarse, fine, osc_pd, mon_en, mon_tap, locked | output delay 3.8 ns max, 0 min, 5 fF load | a code reaches codebuf's kit buf_2 (2.6 fF and about 2 fF of wire) within 4 ns of the edge, so the bank settles before the next decision |

## Results

The figures below are from one whole run (`make flow` with `AEGQUADCLOCK_CORES=2`, 2026-12-22), routed and extracted, with the bench's reading of its reports. The first column is the run at 45 % utilisation with a tree of buf_16 (run 2 of the failure note "Density rules of the routed logic").

| Figure | 45 %, buf_16 tree | 60 %, buf_8 tree, routes steered upward |
|---|---|---|
| Standard cells without fill | 9348 | 9271 |
| Flip-flops, clock buffers, clock inverters, repair buffers | 817, 208, 62, 1037 | 817, 198, 59, 971 |
| Cell area | 130435 um^2 | 125177 um^2 |
| Core area, die area | 273172 um^2, 312867 um^2 (559 um square) | 204038 um^2, 239214 um^2 (489 um square) |
| Utilisation | 48 % | 61 % |
| Setup slack at slow, at fast | 0.149 ns, 0.378 ns | 0.193 ns, 0.378 ns |
| Hold slack at slow, at fast | 0.299 ns, 0.117 ns | 0.173 ns, 0.113 ns |
| Routing and antenna violations | 0 and 0 | 0 and 0 |
| KLayout DRC of 6_filled.gds | 0 | 0 |
| Density with fill (Activ, Metal1 to Metal5, TopMetal1 and 2) | 36.8, 50.0, 38.1, 42.6, 55.2, 40.3, 36.5 % | 39.6, 48.7, 36.7, 40.5, 44.5, 43.9, 36.4 and 37.2 % |

The final layout is 6_filled.gds in the results folder. 6_final.gds, which the flow writes, has the metal fill but no Activ fill. Metal2 is the layer closest to its density limit of 35 % (failure note "Metal2 density of the denser logic").

The worst setup path at slow is a div_state bit against its 0.5 ns bound from port to first flip-flop. The register read, which runs from a bus input through the combinational read multiplexer to a bus output between the 3.0 ns input budget and the 2.0 ns output budget, less the 0.3 ns uncertainty, follows with 0.325 ns to spare.

## Run time

The script writes the run's CPU and wall time to run_time.rpt in the reports folder. The figures below are user plus system time of the whole `make flow`, on a machine shared with other work.

| Run | Threads | CPU | Wall time | Detailed routing |
|---|---|---|---|---|
| 45 %, buf_16 tree | 2 | 5023 s (84 core-minutes) | 3050 s | about 35 minutes, five passes (3449, 1688, 1352, 34 and 0 violations) |
| 60 %, buf_8 tree | 2 | 1914 s (32 core-minutes) | 1139 s | 1478 s of CPU, five passes (3527, 1693, 1522, 30 and 0 violations) |
| 60 %, buf_8 tree, routes steered upward | 2 | 1201 s (20 core-minutes) | 700 s | 806 s of CPU, five passes (2081, 607, 564, 24 and 0 violations) |

The middle row has the same floorplan and tree with the global router's adjustment at 0.3 on every layer. That run with the earlier Metal2 fill, on a less busy machine, took 1814 s of CPU and 1059 s, so the figures move by some 5 % with the load. Detailed routing takes two thirds of the CPU time and global routing with its repair another seventh. The Activ fill takes about 50 s, the DRC about 20 s and the power report about 5 s.

The detailed router's violations in its first passes are almost all shorts and spacing errors on Metal2, where every pin of the cells is reached. With the global router's adjustment at 0.3 on every layer, Metal2 carried 42 % of its capacity and Metal4 and Metal5 under 6 %. Raising the adjustment to 0.6 on Metal2 and 0.5 on Metal3 moves wires up to Metal4 and Metal5, and detailed routing then needs about half the CPU time.

## Power

OpenSTA gives the routed block's power at 125 MHz on the typical Liberty (1.2 V, 25 C), with the tree as built and the extracted SPEF (flow/power.tcl, report power.rpt).

| Activity | Clock tree (mW) | Flip-flops (mW) | Logic (mW) | Total (mW) |
|---|---|---|---|---|
| Every input held | 3.06 | 5.35 | 0.00 | 8.41 |
| Every input toggling in 10 % of cycles, propagated by the timer | 3.06 | 6.98 | 11.34 | 21.4 |

With the inputs held, only the clock tree and the flip-flops' clock pins draw power, so 8.41 mW is the least that this logic can take at 125 MHz without clock gating. That is eight times the 1 mW budget of the architecture. The tree of buf_16 on the 559 um block drew 5.29 mW, and the tree of buf_8 on the 489 um block draws 3.06 mW. Gating the parts that idle in tracking saved 1.7 mW at the clock-tree stage (doc/failures/logic_power_clock_gating.md), so the budget also needs fewer flip-flops. The 10 % case is busier than tracking, in which most registers hold.
