# Frequency B-source dominating the behavioural loop

## Seen
With the oscillator's frequency written as one B-source over the 16 code voltages, 200 ns of the behavioural oscillator and dividers (fixed codes, 5 ps maximum step) took 3.4 s of CPU, against 0.7 s with a constant frequency.

## Cause
The B-source evaluates its expression and a derivative for each of its 16 controlling nodes at every time point, and the sqrt of the whole sum made each derivative costly.

## Fix
A linear poly(16) E-source sums the switched capacitance and the B-source takes that one node. The same 200 ns took 1.3 s, and 6 us of the whole loop with d_cosim and a 50 ps maximum step takes about 10 s.
