# Output buffer edges at the slow corner with rsil loads

## Seen
The first outbuf had rsil loads of 127 ohm (w=2u l=35u) on a 2.8 mA tail. At the slow corner its 20 to 80 % differential edges into 0.3 pF were 79.9 ps against an 80 ps limit, and at the fast corner the swing was only 0.30 V. That run still used the single-diode vbn fixture, which starved the slow corner (see vbn_base_current.md).

## Cause
rsil rises 14 % at res_wcs and another 31 % at 125 C (3100 ppm/K), and falls by as much at the fast corner, so the load spans more than 2:1 between corners. The tails are referenced to rppd and move the other way. A value that keeps the swing at the fast corner gives a slow time constant at the slow corner.

## Fix
The loads are rppd (120 ohm, w=3u l=1.12u), the same material as the tail resistors, so the swing follows the tail current and stays within 0.29 to 0.37 V at every corner and crossing. The worst differential edge is now 58.6 ps (slow and cold). div2 and dummy use rppd loads for the same reason.
