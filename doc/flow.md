# Logic flow

pll_logic is placed and routed by the PDK's stock OpenROAD flow (OpenROAD-flow-scripts, platform ihp-sg13g2) from the files in flow/. Yosys reads the SystemVerilog with its built-in read_slang, and the flow then floorplans, places, builds the clock tree, routes, fills the rows with filler cells, fills every metal to the kit's density rules and extracts the block, and times it at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners in one OpenROAD run. A KLayout script then fills Activ, which the flow cannot. The flow's files are used where they are installed under `$FLOW_HOME`, and the run folder is build/flow.

## Running it

You need `$FLOW_HOME` pointing at OpenROAD-flow-scripts' flow folder, with openroad, yosys and klayout on the path. Run the flow and read its figures with:

```
make flow
python3 benches/flow.py
```

`make flow` starts flow/run.sh whenever the RTL or a file in flow/ is newer than the last run's reports. The script runs the flow to its final report with two threads, fills Activ in the final GDS (flow/activ_fill.py), then runs the flow's KLayout DRC and the power report below. The flow bench (benches/flow.py, bench `flow` in signoff/aegquadclock.toml) calls `make flow` under a lock on build/flow.lock, so it waits for a flow that CI has already started, and prints setup_slack_ns and hold_slack_ns, the worst over both corners and every path group, and violations, the sum of detailed routing's violations, the antenna check's violating nets and the KLayout DRC count. A report that is missing or that it can't read fails the bench.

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
| MAKE_TRACKS, FASTROUTE_TCL | 0.48 by 0.42 um on Metal1 to Metal5, adjustment 0.3 | the platform's tracks miss the cells' grid |
| FILL_CELLS | fill_1, fill_2 | decap cells are left out |
| USE_FILL, FILL_CONFIG | 1, flow/fill.json | the kit's filler rules (1 to 5 um wide, 0.42 um to metal and to other fill) on Metal1 to Metal4. The platform's fill.json keeps 1 um from every wire and leaves Metal1 to Metal4 under 35 % |
| POST_DENSITY_FILL_TCL | flow/margin_fill.tcl | density_fill covers only the core, so the strips between core and die are filled after it |
| CORE_UTILIZATION, PLACE_DENSITY | 45 %, 0.6 | |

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

The figures below are from the monitor logic's second run (doc/failures/logic_flow_density.md, run 2), routed and extracted, with the bench's reading of its reports. Its steps after the final report were run again with `FLOW_FROM=activ_fill flow/run.sh`, which skips the clean and the flow up to its final report, once the DRC had been moved onto the filled copy.

| Figure | Value |
|---|---|
| Standard cells | 9348 without fill, of which 817 flip-flops, 208 clock buffers, 62 clock inverters and 1037 repair buffers |
| Cell area | 130435 um^2 |
| Core area, die area | 273172 um^2, 312867 um^2 (559 um square) |
| Utilisation | 48 % |
| Setup slack | 0.149 ns at slow (reg_addr[0] to reg_rdata[0]), 0.378 ns at fast |
| Hold slack | 0.299 ns at slow, 0.117 ns at fast |
| Routing and antenna violations | 0 and 0 |
| KLayout DRC of 6_filled.gds | 0 |
| Density with fill (Activ, Metal1 to Metal5, TopMetal1 and 2) | 36.8, 50.0, 38.1, 42.6, 55.2, 40.3, 36.5 % |

The final layout is 6_filled.gds in the results folder. 6_final.gds, which the flow writes, has the metal fill but no Activ fill.

The worst setup path is still the register read, which runs from a bus input through the combinational read multiplexer to a bus output between the 3.0 ns input budget and the 2.0 ns output budget, less the 0.3 ns uncertainty.

## Run time

One whole run (flow/run.sh, synthesis to the final report, then the Activ fill, the DRC and power) took 5023 s of CPU and 3050 s (51 minutes) of wall time with two threads, on a machine shared with other work. Detailed routing took about 35 minutes of it and converged in five passes (3449, 1688, 1352, 34 and 0 violations). The Activ fill takes about 80 s and the DRC about 190 s. The script writes the run's CPU and wall time to run_time.rpt in the reports folder.

## Power

OpenSTA gives the routed block's power at 125 MHz on the typical Liberty (1.2 V, 25 C), with the tree as built and the extracted SPEF (flow/power.tcl, report power.rpt).

| Activity | Clock tree (mW) | Flip-flops (mW) | Logic (mW) | Total (mW) |
|---|---|---|---|---|
| Every input held | 5.29 | 5.36 | 0.00 | 10.65 |
| Every input toggling in 10 % of cycles, propagated by the timer | 5.29 | 7.04 | 11.61 | 23.9 |

With the inputs held, only the clock tree and the flip-flops' clock pins draw power, so 10.65 mW is the least that this logic can take at 125 MHz without clock gating. That is ten times the 1 mW budget of the architecture. Gating the parts that idle in tracking saved 1.7 mW at the clock-tree stage (doc/failures/logic_power_clock_gating.md), so the budget also needs fewer flip-flops. The 10 % case is busier than tracking, in which most registers hold.
