# Density rules of the routed logic

## Seen
The flow's KLayout DRC (the platform's sg13g2_minimal.lydrc) checks the kit's density rules over the whole block: Activ 35 to 55 % (AFil.g/g1), Metal1 to Metal5 35 to 60 % (Mn.j/k), TopMetal1 and TopMetal2 25 to 70 % (TMn.c/d), and 25 to 75 % of every metal in any 800 um window (MnFil.h/k). Without fill the routed logic broke 13 of them (doc/failures/logic_flow_slack.md, run 2).

## Cause
The stock flow's metal fill (USE_FILL) reads the platform's fill.json, which places one 5 x 2 um shape a layer, 1.0 um from every wire and 1.2 um from other fill, and only inside the core. Between the routed wires and the cells' own Metal1 it finds almost no room on Metal1 to Metal4, and the 17.5 um margin between core and die stays empty. Activ is not a layer of the flow's technology, so the flow cannot fill it at all, and the cells alone give 27.7 %.

## Attempts
Densities are of the final GDS over its whole extent, drawn shapes and fill together. Every run is on the monitor logic (commit 9101b4d and later) with two threads.

| Run | Change | Activ | M1 | M2 | M3 | M4 | M5 | TM1, TM2 | DRC items |
|---|---|---|---|---|---|---|---|---|---|
| 1, `make flow`, 2026-12-21 | USE_FILL = 1 with the platform's fill.json | 27.7 | 23.0 | 18.3 | 19.3 | 29.5 | 37.3 | 35.2 | 8 (AFil.g/g1, M1.j/k to M4.j/k, M1Fil.h/k to M3Fil.h/k) |
| trial on run 1's routed block | the kit's filler rules (0.42 um to wires and to other fill, 5 x 2, 4 x 1 and 2 x 2 um shapes) on Metal1 to Metal3, 5 x 2 um at 1.0 um on Metal4 and 1.2 um on Metal5, core only | | 42.3 | 30.6 | 35.1 | 32.6 | 36.4 | | not run |
| trial on run 1's routed block | flow/fill.json as kept (Metal4 with the Metal1 shapes at 0.6 um), and the four margin strips filled after the core (flow/margin_fill.tcl) | | 50.0 | 38.1 | 42.6 | 55.2 | 40.3 | 36.5 | not run |
| trial on run 1's GDS | Activ squares of 5 um at 0.42 um in KLayout (flow/activ_fill.py), grid from the die's corner | 34.9 | | | | | | | not run |
| trial on run 1's GDS | grid from the die's edge plus 0.42 um, then a pass of 2 um squares | 36.8 | | | | | | | not run |
| trial on a copy of run 1 | flow/fill.json with the margin strips and the Activ fill of the row above together, from the fill step through the GDS and the DRC | 36.8 | | | | | | | 0 |
| 2, `make flow` at 160a63f, 2026-12-21 | flow/fill.json, flow/margin_fill.tcl and flow/activ_fill.py in the flow | 27.7 | 50.0 | 38.1 | 42.6 | 55.2 | 40.3 | 36.5 | 1 (AFil.g/g1) |
| 2, steps after the final report rerun (`FLOW_FROM=activ_fill flow/run.sh`) | DRC of a filled copy, 6_filled.gds, run by flow/run.sh itself | 36.8 | 50.0 | 38.1 | 42.6 | 55.2 | 40.3 | 36.5 | 0 |

The metal trials ran density_fill in OpenROAD on run 1's 5_route.odb and added the fill records' area to the drawn densities of run 1's GDS. The last trial reran the flow's fill and final report, its GDS merge, the Activ fill and the KLayout DRC on a copy of run 1's results.

In run 2 the Activ fill was placed (1320 squares, 36.8 %) but then lost. The flow's drc target depends on the GDS merge, whose own prerequisites include a phony check of KLayout, so `make drc` merged the GDS again and copied it over 6_final.gds before the check. Run 2's detailed routing passed through the same violation counts as run 1's (3449, 1688, 1352, 34 and 0), and its drawn densities, slacks and power match run 1's to the digits given here.

## Fix
flow/fill.json holds the kit's filler rules (width 1 to 5 um, 0.42 um to metal and to other fill) for Metal1 to Metal4, a wider spacing on Metal5 so that it stays under 60 %, and the platform's TopMetal rules. config.mk overrides the platform's FILL_CONFIG with it, and flow/margin_fill.tcl, the flow's POST_DENSITY_FILL_TCL, fills the margin strips and writes the filled block again. flow/run.sh then copies 6_final.gds to 6_filled.gds, runs flow/activ_fill.py on the copy and runs the platform's KLayout deck on it directly, not through `make drc`. The script places Activ:filler squares with the kit's keep-outs from Activ, GatPoly, Cont, TRANS and well edges, which in practice leaves only the margin.
