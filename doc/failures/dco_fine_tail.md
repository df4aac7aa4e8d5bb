# Fine bank delivers part of every step late

## Seen
With all fine units on one inner node biased through about 21 kOhm, a fine step of one LSB at coarse 16 still had 2.8 % of itself to come one reference cycle (8 ns) after the change (fine-bank transient, tt, 25 C, schematic). The first loop's review saw 3 to 4.5 % of a 1024-LSB step arrive over about 0.25 us.

## Cause
A MOS capacitor that changes state moves charge onto the inner node. The node then sits a little off its bias until the 21 kOhm feed restores it, and every other unit's capacitance follows the node along the slope of its C(V) curve. The late share is roughly the slope of all units times one unit's charge, divided by the node capacitance and the unit's step, so it does not depend on how many units switch.

## Attempts
Every figure below is the share of the step still to come 8 ns after the change, from the fine-bank transient prototype at tt and 25 C on the schematic, with the tank driven at 4.0 GHz and 0.6 V differential. The major carry is 1023 to 1024, the LSB is 1024 to 1025.

| Attempt | Change | Major carry | One LSB |
|---|---|---|---|
| 0 | first-loop bank, one inner node, 21 kOhm, fvb 0.65 vdd | | 2.8 % |
| 1 | separate inner nodes for f0 to f2 and f3 to f10, high node held by an npn follower at 200 uA through a 20 kOhm base feed | -45 % (rings) | |
| 2 | follower at 400 uA through 6.3 kOhm | 11 % | |
| 3 | as 2 with 0.9 pF on the followers' shared base | 19 % | |
| 4 | followers removed, low node fed from the high node through 21 kOhm, high node through 21 kOhm | 5.1 % | |
| 5 | fvb raised to 0.71 vdd | 4.4 % | 3.0 % |
| 6 | coupling cmim twice as large | 2.0 % | |
| 7 | coupling cmim five times as large | 0.75 % | 0.55 % |
| 8 | as 7 with 2.3 pF fixed cmim on each inner node | | |
| 9 | coupling cmim 2.5 times, MOS capacitor at 0.15 um | 1.4 % | 0.91 % |
| 10 | as 9 with one shared inner node | 2.3 % | 0.84 % |
| 11 | coupling cmim five times, MOS capacitor at 0.15 um | 0.62 % | |
| 12 | as 11 with the low bits' coupling cmim at 2.6 x 7.6 um | | 0.43 % |
| 13 | as 12 with fvb at 0.74 vdd, bank transient at slow and -40 C | 0.91 % | |

The follower of attempts 1 to 3 holds the node well below 100 MHz, but its base parasitics make it lossy at 4 GHz: an AC run at tt showed it costing about 4.7 mS a side on the tank, half again the coil's own loss, so it was dropped. Attempt 8 lowered the share further but added 1.6 pF a side of fixed tank capacitance, far beyond what the fixed capacitor can give back. Attempt 7 raised the LSB by 10 %, which the fine step limit cannot afford at the fast corner, so attempt 11 takes the minimum MOS width with the larger coupling capacitor. Attempt 12 evens out the low bits' weight (see the note on the low node's weight). In the tuning bench, attempt 11 gave 0.76 % for the major carry and 0.52 % for one LSB at slow and -40 C, and 0.59 % and 0.45 % at tt and -40 C.

## Fix
The coupling cmim is now 2.6 x 4.0 um a unit, about 30 times the MOS capacitor, so a unit's charge moves the inner node five times less. The MOS capacitors are at the minimum width of 0.15 um, which keeps the LSB under its first-loop value. fvb sits at 0.71 vdd, where the inverted state is past the steep part of its C(V) curve while the gate still stays under 1.32 V at the fast corner. The dithered low bits (f0 to f2) have their own inner node, returned to the high bits' node through 10 kOhm in about 2 ns, so a carry's charge nets out there. A separate node alone does not help: with one shared node (attempt 10) the major carry did worse than with two.

The tuning bench measures the share at every corner and both temperature ends as fine_tail_pct, for the major carry and for one LSB. With attempt 12 it reads 0.77 % and 0.78 % at tt (-40 and 125 C), 1.05 % at slow and -40 C and 1.00 % at slow and 125 C, always from the major carry (schematic). The row is not yet met at slow. Attempt 13 shows that raising fvb to 0.74 vdd would bring the slow corner to 0.91 % (against 1.05 % for attempt 12 in the same deck and corner), but the gate then comes within a few tens of millivolts of 1.32 V at the fast corner, which the bench cannot yet simulate at its CI step, so it is not taken.
