# Tuning bench loaded by a stale replica of iqdiv

## Seen
The tuning bench loaded each tank node with a 400 uA emitter follower and 30 fF, about -111 kOhm and 2 fF at 4 GHz. The quadrature divider actually couples through cap_cmim into 5 kOhm feeds, about 6 kOhm and 19 fF a side (first-loop review). About 17 fF a side, 0.4 coarse step, and a loss were missing from every tuning row.

## Cause
The replica was written for an earlier iqdiv input stage and was not updated when the divider changed to capacitive coupling.

## Fix
The bench now instantiates the real blocks as pll_core joins them: bias, iqdiv, both outbufs with 0.3 pF cap_cmim on each output pin, the dummy on Q, and div2 with c2c and div8 as its load. Every tuning row was measured again with this load.
