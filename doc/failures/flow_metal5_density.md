# Metal5 density after steering routes upward

## Seen
With the global router's adjustment raised on Metal2 (0.6) and Metal3 (0.5), so that detailed routing starts from fewer violations, the flow's KLayout DRC of 6_filled.gds found one item, M5.j/k. Metal5 covered 34.1 % of the block with its fill, under the kit's minimum of 35 %. It had been 36.8 % with the adjustment at 0.3 on every layer.

## Cause
The router moved wires from Metal2 and Metal3 onto Metal4 and Metal5 (global routing demand on Metal4 rose from 2287 to 6699 and on Metal5 from 1083 to 1955 tracks), so less of Metal5 was free for fill. flow/fill.json kept 1.2 um between Metal5 fillers and from Metal5 wires, a spacing chosen on the 559 um block to keep the layer under 60 %, and with it the fill could not make up the loss.

## Attempts
The routed run took the flow to its final report (`make finish` in a scratch run folder, two threads) with the raised adjustment, at 60 % utilisation on the 489 um block. Each trial copied it, reran the flow from its metal fill (6_1_fill) with the fill.json under test, then the Activ fill and the DRC of flow/run.sh (`FLOW_FROM=activ_fill`).

| Trial | Metal5 spacing to fill and to wires | Metal4 (%) | Metal5 (%) | DRC items |
|---|---|---|---|---|
| routed run | 1.2 um | 44.5 | 34.1 | 1 (M5.j/k) |
| e | 1.0 um | 44.5 | 38.7 | 0 |
| f | 0.8 um | 44.5 | 43.9 | 0 |

## Fix
flow/fill.json spaces the Metal5 fillers 0.8 um apart and from wires (trial f), which leaves the layer near the middle of its 35 to 60 % window. The kit's minimum is 0.42 um, so the spacing remains the knob if the layer nears either end.
