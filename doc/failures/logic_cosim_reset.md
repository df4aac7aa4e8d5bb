# pll_logic unknown under d_cosim's wrapper

## Seen
The first version of the manual-mode wrapper printed x for both codes from the first hand-over edge on.

## Cause
The wrapper's reset net was declared with an initial value of 0. That value produces no falling edge, so no flip-flop of pll_logic saw its asynchronous reset before the set-up pulses, and the register writes landed on unknown state.

## Fix
The wrapper drives reset low from its initial block (an x to 0 edge), clocks two pulses in reset and only then releases it and writes the registers. tests/test_loop_filter.py checks the wrapper's codes at hold 1, 2 and 4.
