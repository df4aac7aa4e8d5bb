# d_osc error at the operating point

## Seen
Every run of the behavioural loop printed "Error: frequency 0 is not positive, value replaced by 1e-16" from the oscillator.

## Cause
d_osc is called in the first operating-point pass before its control node has a value, and it rejects a frequency of zero.

## Fix
The control node carries the frequency in GHz less 1 and the d_osc table runs from 1 GHz at 0 V to 11 GHz at 10 V, so 0 V is a valid 1 GHz. The mapping stays exactly linear and the message is gone.
