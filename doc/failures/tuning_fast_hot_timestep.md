# Tuning bench stops at fast and 125 C with the real divider load

## Seen
At the fast corner and 125 C, the tuning bench's first corner run (coarse 0, fine 0) stops with "Timestep too small" between 0.42 and 2.5 ns, naming an npn13G2 in the tail bias (the bias block's or the bench fixture's diode) or in iqdiv's latch. The operating point prints "The temperature limiting function received NaN" first.

## Cause
Not fully known. The same run completes with the oscillator alone, with iqdiv alone, and with iqdiv, both outbufs and their pin loads. Adding either dummy or div2, the two CML latches that load I and Q, makes it stop. Changing the start-up kick from 50 to 30 mA, xmu 0.4, rshunt 1e9, itl4 100, reltol 1e-4 and gmin 1e-10 each moved the failing time but none removed it. Halving the largest time step to 2.5 ps lets the whole corner deck run. Every try was a 4 ns run of the corner deck at fast and 125 C (schematic). The drift runs of the fast corner at -40 C also run at 125 C, so they stop in the same way.

## Fix
Every run of the fast corner takes a 2.5 ps step, chosen in the tuning bench by the corner's name, and the other corners stay at 5 ps. The fast corner's frequencies are compared only with each other, because trap reads a tank about 0.1 % higher at 2.5 ps than at 5 ps. The fast corner's runs take about twice as long, so the bench is given 60 minutes. Switching off self-heating (selft=0) was not tried, because it would change the circuit that is signed off.
