# Logic power and clock gating

## Problem
The architecture gives the logic 1 mW. The routed logic draws 10.65 mW at 125 MHz on the typical Liberty with every input held, almost all of it in the clock tree (5.29 mW) and the clock pins of 817 flip-flops (5.36 mW). Many of those flip-flops hold their value for the whole of tracking: the registers that only a bus write changes, the monitor's search, the calibration divider and the sequencer's count gate.

## Attempt
A clock_gate module was added and placed in front of four groups of flip-flops. In the flow it maps through OPENROAD_CLKGATE (VERILOG_DEFINES = -D OPENROAD_CLKGATE) to the kit's latch-based gate cell sg13g2_lgcp_1. In Icarus it is a latch and an AND, so the simulations gate too, and `make logic` reads it as a wire (-D SYNTHESIS) so that its latch check still covers the rest of the logic. Every gated flip-flop keeps its own enable, so an enable that is too narrow shows up as a wrong result in simulation.

| Group | Gate enable | Flip-flops |
|---|---|---|
| Written registers (run, manual, fraction, kp, ki, kp_kf, ki_kf, gear, monitor settling time) | reg_we or the calibration's gains_write | 122 |
| Monitor search | start or mon_en | 32 |
| Calibration divider | start, busy or done | 79 |
| Count gates (the sequencer's and the frequency monitor's) | start, busy or done | 2 x 38 |

The frequency monitor's count gate runs back to back, so its gate never closes.

Restart was moved to a flip-flop of its own on ref_clk, because it clears itself on the cycle after a write.

## Checks
With the gates in, every case of the logic bench except R4_temperature_ramp (left out for time) passed with the same figures as without them. A scratch copy whose divider gate was enabled by start alone failed cold_start_125.0MHz (no lock, fine left at 1536), so the simulation model does gate.

## Result
The power is from OpenSTA at the clock-tree stage, read as flow/power.tcl reads the routed block but on 4_cts.odb with `estimate_parasitics -placement` in place of the SPEF. Both rows ran the same script on the same logic and flow settings and differ only in the gates.

| Design | Inputs held (mW) | Inputs toggling in 10 % of cycles (mW) |
|---|---|---|
| Without gates (flow run 1 in doc/failures/logic_flow_density.md) | 10.70 | 23.72 |
| With the five gate cells | 8.98 | 21.79 |

The gates save 1.7 mW (16 %) with the inputs held. The logic stays nine times over the budget, because the filter, the lock detector, the counter and most of the sequencer clock every flip-flop on every edge in tracking.

The gated logic was not routed, and it is not in rtl/. It is kept on the branch monitor-logic-gating (flow run to the clock tree with `make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk NUM_CORES=1 cts`, 2026-12-21).

## Next
Gating only reaches the parts that idle in tracking. The 1 mW budget also needs fewer flip-flops in the loop path and the sequencer, or a slower clock for the parts that do not need every reference edge.
