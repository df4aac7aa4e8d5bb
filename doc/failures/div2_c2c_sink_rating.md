# div2 and c2c: current sinks over their Vce rating

## Seen
With the rating measurement applied to the oscillator's loads at static codes (the oscillator deck of `benches/crossings.py`, schematic), the follower sinks of div2 (xq2, xq4) reached Vce 1.528 V at tt and 1.592 V at fast. The c2c tail (xq3) reached 1.555 V at tt and 1.616 V at fast. The rating is 1.4 V, so both blocks failed at every corner, and the dummy failed with them.

## Cause
Both sinks hang from nodes one Vbe below inputs that sit within a few tens of millivolts of vcc. The sink's emitter is held near 0.1 V by its unit degeneration, so vcc less one Vbe appears across it. This is the outbuf fault in another place.

## Fix
A 4 kohm rppd (w=1u l=15.1u) is placed in the collector of each sink. At the 100 uA unit current it drops 0.4 V at every corner, because the unit current is set against rppd too.

| Run (oscillator deck, top band, schematic) | div2 xq2 Vce | c2c xq3 Vce |
|---|---|---|
| tt, before | 1.077 to 1.528 V | 1.408 to 1.555 V |
| fast, before | 1.198 to 1.592 V | 1.457 to 1.616 V |
| slow, before | 0.990 to 1.498 V | 1.394 to 1.526 V |
| tt, 4 kohm | 0.694 to 1.131 V | 1.069 to 1.158 V |
| fast, 4 kohm | 0.795 to 1.180 V | 1.106 to 1.201 V |
| slow, 4 kohm | 0.620 to 1.106 V | 1.064 to 1.145 V |

div2 still divides and c2c still gives 48.7 to 49.1 % duty cycle at tt, fast and slow (decks cml_iq and cmos_c2c).

## Converter output
The dummy's c2c first drove nothing, and its output nmos then saw 1.333 V drain to source at fast (vdd 1.26 V) against the 1.32 V thin-oxide rating. A 3.4 um cap_cmim (about 17 fF, div8's four clock pins and wire) now loads it, and the worst converter device in the oscillator deck is the feedback c2c's xm12 at 1.306 V.
