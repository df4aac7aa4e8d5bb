# Start of the monitor bench's XOR run

## Seen
The XOR run was cut from 14 ns to 6 ns with the monitor enabled at 0.1 ns, as before, and its first point at tt failed with "the XOR level moved -92.695 mV between the last two windows". With the monitor on from the operating point, runs of 6.5 ns at tt and 7.5 ns at slow still failed the same check by 0.224 mV and 0.203 mV. Holding the divider's clock bias at its settled value as well as the thermal nodes stopped the operating point of the first point at tt ("Transient op failed, timestep too small").

## Cause
mon_enable's level shifter raises en_hv slowly: in the nominal run at tt it reached 1.03 V 1 ns after mon_en, 2.39 V after 3 ns and 2.49 V after 4 ns, and vbm settled with it, so xp settled only about 4.5 ns after the enable. With the monitor on from the start, xp still follows the tank replica, whose swing builds up from rest with a time constant near 0.7 ns, and at slow it settled to within 0.03 mV only after about 5 ns. A kick that started the replica at its swing did not shorten that, because the replica's settled swing (0.172 V at slow) lies well below the swing it is sized for (0.250 V).

The operating point with both XOR cells on, which failed with the first NaN at a thermal node (the note on the monitor's operating point), converges with KLU when every HBT thermal node is held by .ic at its settled value.

## Fix
The XOR run starts with the monitor on, from a start state per corner that holds the thermal nodes and the filter's output at the values that a 30 ns nominal run with the monitor on and no skew capacitor settles to. The clock bias is not held. At 8 ns every point at tt and slow passed, but at fast the point with 8.2 um on each leg of Q failed the check by 0.238 mV. Its XOR transistors dissipate differently from the middle point's, whose temperatures the start state holds, and still warmed by about 0.04 mV of xp a ns at 6 ns. The run is 10 ns long at every corner.
