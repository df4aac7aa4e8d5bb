# bias: vbn pulled up by its own load

## Seen
In the first bias bench at typical, vbn settled at 1.30 V instead of 0.99 V and the 150 unit tails drew 38 mA.

## Cause
The load tails had their collectors tied to vcc. At 2.3 V of Vce the npn13G2 is past its collector-emitter breakdown, and avalanche current leaves through the base, so the load drove vbn instead of loading it.

## Fix
The bench puts the load tails under CML pairs whose bases sit 0.3 V below vcc, which leaves them at about 1.15 V as in the real blocks. In the cell the replica tail gets a 4 kOhm collector resistor and the follower a 5 kOhm one, so neither sees more than 1.4 V.
