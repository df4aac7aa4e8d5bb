# Notes for the datasheet and design review: CML loads and ratings

## Rating measurement
`aegquadclock.ratings.worst_margin(netlist_text, data, start)` gives the least margin below the rated voltage over every device of a deck in a transient. It expands the subcircuits of the netlist itself, tells each device's kind from the kit's model name, and raises when a node that a device needs is missing from the data. You can narrow it to one instance with `within` (for example `within="xpll"`). `read_deck` inlines a deck's .include files first.

| Kit device | Terminal pairs | Rating |
|---|---|---|
| npn13G2 | collector to emitter, collector to base, emitter to base | 1.4 V, 3.8 V, 1.0 V |
| sg13_lv_nmos, sg13_lv_pmos | every pair, either sign | 1.32 V |
| sg13_hv_nmos, sg13_hv_pmos | every pair, either sign | 3.63 V |
| cap_cmim, cap_rfcmim | plus to minus, either sign | 15 V |

rppd, rsil, rhigh and cparasitic carry no rating. Any other kit subcircuit, and any bare M, Q or N element, makes the measurement fail.

## Changes to the blocks

| Block | Change | Reason |
|---|---|---|
| outbuf | 64 ohm rppd in the tail collector | tail Vce 1.445 V at fast, now 1.258 V |
| div2 | 4 kohm rppd in each follower sink's collector | sink Vce 1.592 V at fast, now 1.180 V |
| c2c | 4 kohm rppd in the tail collector | tail Vce 1.616 V at fast, now 1.201 V |
| dummy | one div2 and one c2c instance, c2c loaded by 17 fF | Q sees exactly the load of I |

The ports are unchanged. The dummy now draws 0.10 mA more from vcc and 0.16 mA from vdd (about 0.45 mW at tt), so the power table's dummy row rises by that. The other currents do not change.

For the design review's F6 row, the fix is in place and the outbuf margin is 0.142 V at fast (deck cml_outbuf, schematic). The same fault was found in div2 and c2c, at every corner, and is mended in the same way. The notes in doc/failures/ give the runs.

## Open
div8's kit flip-flops exceed the thin-oxide rating inside their feedback stacks at fast and at three of the four crossings (worst 1.50 V against 1.32 V). The loop's rating row over the whole IP will show it.
