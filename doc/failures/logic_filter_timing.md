# Filter path longer than a reference period

## Seen
A timing estimate of pll_logic at the slow corner gave a data arrival of 21.1 ns against an 8 ns period. The path ran from the sequencer's state through the gear's step multiplexer, the integral adder, its clamp, the word adder, its clamp and the modulator's adder into fine.

## Cause
The filter integrated, clamped, added the proportional step and clamped again in series, each a 30-bit add, and the decision's sign and the gear's step selection sat in front of them.

## Attempts
Every figure is the latest ref_clk arrival from yosys synthesis with abc -D 7000 on sg13g2_stdcell_slow_1p08V_125C, read by OpenSTA with an ideal clock, no wires and no buffering, so high-fanout nets are slow and the figures are pessimistic. The flow with its own buffering has not been run.

| Change | Arrival (ns), ripple adders | Arrival (ns), Kogge-Stone adders as the stock flow maps them |
|---|---|---|
| First loop's filter, serial clamps | 21.1 | |
| Sums and clamp tests formed side by side, selected afterwards | 12.0 | 9.7 |
| Steps registered by the sequencer, sums formed for both decisions, kf checked one cycle before the divisions | 8.8 | 8.5 |

## Fix
The last row is the design. Its worst paths now start at the state register and the integral and pass two nets of 35 and 52 loads, which take 1.8 and 2.0 ns unbuffered. The filter's results are unchanged: tests/test_loop_filter.py compares it with the fixed-point reference and with the model's run_filter, and six further runs of 20000 random cycles with clamps on half of them matched.
