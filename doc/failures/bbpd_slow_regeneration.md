# bbpd: slow regeneration after the input crosses

## Seen
The plain StrongARM latch took 1.04 ns to decide at 0.1 ps from its flip point at typical, and each decade closer to the flip point added about 350 ps (first bbpd bench, typical).

## Cause
fb and fbb are full-swing CMOS edges. Once they have crossed, fbb cuts off its input device and the source of the cross-coupled NMOS on that side floats, so the latch regenerates through one half only.

## Fix
A second cross-coupled NMOS pair with its own tail was added. Its tail switch is driven by the clock delayed through a buffer, so the input pair sets the imbalance first. With the tail on the undelayed clock the second pair decided before the inputs mattered (the flip point left the 200 ps search range). The decision at 0.1 ps now takes 0.53 ns at typical.
