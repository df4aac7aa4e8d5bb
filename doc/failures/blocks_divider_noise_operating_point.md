# Divider noise deck: no operating point at slow

## Seen
At the slow corner the blocks bench stopped in its divider noise deck with "Timestep too small" on the bias core transistor, after gmin and source stepping had both failed (blocks bench, slow, schematic).

## Cause
One deck held div2, c2c and div8 together, each with its input at its crossing and the bias as well. Three stages parked at their switching points, two of them with positive feedback, left the solver too many balanced states to pick from at 125 C.

## Fix
Each stage now has its own deck with only its next stage as load, and the analysis computes its own operating point with no separate op. All three decks then solve at slow, in 1 to 4 s each.
