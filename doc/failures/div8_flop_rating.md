# div8: kit flip-flops over the thin-oxide rating inside

## Seen
In the oscillator deck of `benches/crossings.py` (schematic, c2c driving div8 at a quarter of the tank frequency), the worst device of div8 sees 1.497 V drain to source at the fast corner (vdd 1.26 V) against the 1.32 V thin-oxide rating. The crossings give 1.375 V (slow_cold), 1.427 V (ss_bcs_passives) and 1.390 V (ff_wcs_passives). Only fast_hot_low, at vdd 1.14 V, holds (1.283 V).

## Cause
The devices are inside the kit's sg13g2_dfrbp_1. The series nodes of its clocked feedback stacks (net7 between two pmos, net12 between two nmos) float while both devices of the stack are off, and each clock edge couples onto them through the gate overlap. At fast, net7 of the third flip-flop reaches 1.484 V and net12 falls to -0.221 V, so xp6 and xn10 see the whole excursion from drain to source.

## Fix
None yet, because div8 is not changed here. The loop's rating row over every device of the IP will fail at the fast corner until div8's flip-flops are changed or the case is argued outside the rating's meaning.
