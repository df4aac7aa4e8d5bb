# HBT logs: "The temperature limiting function received NaN."

## Seen
Nearly every ngspice log with the kit's HBTs prints this message once, followed by "Please check your power dissipation and improve your heat sink Rth!". It names no device.

## Cause
The message comes from ngspice's logarithmic temperature limiter (`DEVlimitlog` in `devsup.c`). The VBIC model calls it on the thermal node of every instance that has self-heating, during Newton iterations. When it receives a NaN, it sets the temperature rise to zero, marks the iteration as not converged and prints the message the first time only. The kit's npn13G2 subcircuit turns self-heating on (`selft=1`, Rth = 3.26e3 (4/Nx)^0.9 K/W, about 11.4 kK/W at Nx=1).

No single device is at fault. In an operating-point-only copy of deck cml_outbuf at tt, self-heating was turned off (`selft=0` on the instance line) on every HBT line of the netlist but one. Each of the 40 lines (in iqdiv, div2, c2c, outbuf and the bias fixture) alone still brought the message. With `selft=0` on every HBT it did not appear. The arithmetic inside the model that yields the NaN was not traced.

One-transistor decks (`benches/decks/hbt_selfheat_nan.sp` is the active case at 125 C) show when it happens. Each cell is for hbt_typ, hbt_wcs and hbt_bcs in that order, with "yes" where the message appeared. With `selft=0` it appeared in none of them, and a deck with an rppd in place of the HBT never printed it.

| Temperature | Forward active (3 mA, Vce 1 V) | Base floating | Base at the emitter | All terminals at 0 V |
|---|---|---|---|---|
| -40 C | no, no, no | no, no, no | no, no, no | no, no, no |
| 25 C | no, no, no | no, no, no | yes, no, yes | yes, no, yes |
| 27 C (tnom) | no, no, no | no, no, no | yes, yes, yes | yes, yes, yes |
| 125 C | yes, yes, yes | yes, yes, yes | yes, yes, yes | yes, yes, yes |

## Effect on the figures
None of the figures depends on it. The limiter only replaces one iterate, and the operating point still converges to the self-consistent solution. In the active case at 125 C the thermal node settles at 33.76 K, which is Rth times the 2.97 mW dissipated. A second run seeded by `.nodeset` with that solution never meets the NaN and agrees to 1e-7.

Whole decks were checked in the same way. Each was run as is and again with a `.nodeset` of its own operating point, which keeps the message away from the operating point and from the transient that follows, because the message would otherwise show that a later NaN had occurred.

| Deck, corner (schematic) | Message as is | Message when seeded | Largest change of a printed figure |
|---|---|---|---|
| cml_outbuf, tt | yes | no | 0 |
| cml_outbuf, fast | yes | no | 0 |
| cml_outbuf, slow | yes | no | 0 |
| cml_iq, slow and cold (ss, wcs, 2.375 V, -40 C) | yes | no | 0 |
| cmos_bias, tt | no | no | 4e-6 (relative) |

The message therefore stays harmless noise in the logs. It should not be silenced by turning self-heating off, because that changes every HBT's operating point.
