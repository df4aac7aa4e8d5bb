# Metal2 density of the denser logic

## Seen
With the core at 60 % utilisation instead of 45 %, the routed block shrank from 559 um to 489 um square, and the flow's KLayout DRC of 6_filled.gds found one item, M2.j/k. Metal2 covered 32.8 % of the block with its fill, under the kit's minimum of 35 %. Every other layer passed.

| Layer | Activ | Metal1 | Metal2 | Metal3 | Metal4 | Metal5 | TopMetal1 | TopMetal2 |
|---|---|---|---|---|---|---|---|---|
| Drawn (%) | 29.3 | 25.9 | 11.4 | 10.6 | 2.5 | 1.3 | 9.3 | 9.4 |
| With fill (%) | 39.6 | 47.5 | 32.8 | 37.9 | 52.0 | 36.8 | 36.4 | 37.2 |

On the 559 um block the same fill rules gave 38.1 % on Metal2.

## Cause
Metal2 runs vertically and carries the via landings of the cells' Metal1 pins all over the core. Its fill shapes were the ones of the horizontal layers (5 x 2, 4 x 1 and 2 x 2 um), and a filler between two vertical wires needs a channel at least 1.84 um wide (1 um of metal and 0.42 um on either side). The denser placement leaves fewer wide channels, and the margin strips between core and die, which fill well, are a smaller share of a smaller block.

## Attempts
Runs 1 to 3 are whole runs of `make flow` with two threads. Each trial copied run 1's results, reran the flow from its metal fill (6_1_fill) with the fill.json under test, then the Activ fill and the DRC of flow/run.sh (`FLOW_FROM=activ_fill`). Densities are of 6_filled.gds over its whole extent.

| Trial | Metal2 shapes, width x height (um) | Other layers | Metal1 (%) | Metal2 (%) | Metal3 (%) | DRC items |
|---|---|---|---|---|---|---|
| run 1 | 5 x 2, 4 x 1, 2 x 2 | unchanged | 47.5 | 32.8 | 37.9 | 1 (M2.j/k) |
| a | 5 x 2, 4 x 1, 2 x 2, 1 x 4, 1 x 1 | unchanged | 47.5 | 35.8 | 37.9 | 0 |
| b | as a | 1 x 1 added on Metal1 and Metal3 | 48.8 | 35.8 | 40.8 | 0 |
| c | 2 x 5, 5 x 2, 1 x 4, 2 x 2, 1 x 1 | as b | 48.8 | 36.1 | 40.8 | 0 |
| d | 2 x 5, 1 x 5, 2 x 2, 1 x 2, 1 x 1 | as b | 48.8 | 36.2 | 40.8 | 0 |
| run 2, whole `make flow` | as d | as b | 48.8 | 36.2 | 40.8 | 0 |
| run 3, whole `make flow`, global routes steered off Metal2 and Metal3 | as d | as b | 48.7 | 36.7 | 40.5 | 0 |

After trial d, the room left on Metal2 where one more 1 um filler fits at the kit's spacing is 1.2 % of the block, so no choice of shapes can add much more. The kit's own metal filler also ends with 1 x 1 um squares.

## Fix
flow/fill.json takes trial d: upright shapes on Metal2 (2 x 5, 1 x 5, 2 x 2, 1 x 2 and 1 x 1 um) and a 1 x 1 um square after the existing shapes on Metal1 and Metal3. Every shape stays within the kit's filler rules (1 to 5 um wide, 0.42 um to metal and to other fill). Metal2 remains the layer closest to its limit, about one point above 35 %, so a change of the logic or of its placement can break the rule again. The DRC of every flow run checks it.
