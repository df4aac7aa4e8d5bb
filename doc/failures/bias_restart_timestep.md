# bias: transient stops during restart at 125 C

## Seen
The bias bench stopped with "Timestep too small" on the core transistor just after power-down was released, at the slow corner (deck cmos_bias).

## Cause
The restart is a fast regenerative event through the self-heating HBT models, and plain trapezoidal integration rings on it.

## Fix
The deck sets xmu=0.4, which damps trapezoidal integration slightly, and limits the step to 2 ns. Both orders of supply ramp and the restart then run at every corner.
