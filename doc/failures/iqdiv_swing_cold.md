# Quadrature divider swing at the cold corners

## Seen
With 1.6 mA tails and 234 ohm rsil loads, ip swung 0.29 V peak to peak at the slow-and-cold crossing (ss, wcs, 2.375 V, -40 C) when the tank amplitude was 0.14 V, below the 300 mV needed at 2.05 GHz. Its settled levels were only 0.31 V apart at the fast corner.

## Cause
The rsil loads are set by the specification. rsil is 20 % low at -40 C and another 14 % low at res_bcs, while the tails follow rppd, so the swing falls at cold corners and rises at hot ones.

## Fix
The tails went to 1.8 mA (18 units), using part of the current that the followers no longer take. ip now swings at least 0.325 V at a 0.14 V tank amplitude and 0.40 V at 0.46 V. The price is 0.68 V at the slow corner, where the hold pairs are forward biased by about 0.6 V at 125 C; the divider still divides from 1 to 24 GHz there at 0.2 V drive.
