# dummy: hand copy of div2 with a capacitor for the converter

## Seen
The dummy was a transistor-by-transistor copy of div2 with a 3.6 um cap_cmim on each output in place of c2c. Any later change to div2 or c2c would have left Q loaded differently from I without a failing check.

## Fix
The dummy now holds one instance of div2 and one of c2c, with the same ports as before, so Q sees exactly the load that I sees. The decks cml_iq and cml_sensitivity load their div2 with a real c2c too, so the bench stays symmetric. The converter in the dummy drives a 17 fF cap_cmim in place of div8's clock pins (see div2_c2c_sink_rating.md). It costs 0.10 mA from vcc and 0.16 mA from vdd, about 0.45 mW at tt (deck cmos_c2c).

| Run (deck cml_iq, tt, schematic) | I/Q error rise | I/Q error fall | Power |
|---|---|---|---|
| hand copy, real c2c on I | -0.0005 deg | 0.0014 deg | 29.14 mW |
| div2 and c2c instances | 0.0028 deg | -0.0009 deg | 29.38 mW |

Both are far inside the 2.0 degree limit, so the change guards against drift rather than mending an error. The power figure of the deck counts vcc alone.
