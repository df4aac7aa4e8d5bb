# outbuf: tail transistor over its Vce rating at the fast corner

## Seen
With the tail collector tied straight to the emitters of the input pair, the tail npn13G2 of both buffers reached Vce 1.445 V against the 1.4 V rating (margin -0.045 V, xobq.xq3) in deck cml_outbuf at the fast corner (ff, bcs, 2.625 V, -40 C, 0.35 V tank, schematic).

## Cause
The pair's emitters follow the higher input, which iqdiv holds within a few tens of millivolts of vcc, and the degeneration keeps the tail's emitter near 0.2 V. At 2.625 V and -40 C nearly the whole of vcc less one Vbe lands across the tail.

## Fix
A 64 ohm rppd (w=6u l=1.2u) is placed between the emitters and the tail collector, as in the oscillator. It drops about 0.2 V at every corner because the tail current is set against rppd as well. The swing and edges do not move by more than a few percent.

| Run (deck cml_outbuf, schematic) | Tail Vce max | Margin | Swing | 20 to 80 % edge |
|---|---|---|---|---|
| fast, without the resistor | 1.445 V | -0.045 V | 0.368 V | 41.9 ps |
| fast, 64 ohm | 1.258 V | 0.142 V | 0.367 V | 42.2 ps |
| tt, 64 ohm | 1.183 V | 0.217 V | 0.337 V | 49.1 ps |
| slow, 64 ohm | 1.134 V | 0.266 V | 0.309 V | 56.1 ps |

The margin is taken by `aegquadclock.ratings.worst_margin` over both buffers after 6 ns, and the fast run without the resistor is the case that it exists to catch.
