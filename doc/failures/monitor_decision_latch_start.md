# Monitor bench: decisions turned over near a tap

## Seen
After the monitor bench's decks were rewritten, its codes at slow moved by one tap at four of the seven points, two of them upward and one downward, although every XOR level had moved the same way (0.12 to 0.27 mV lower). Run alone at the bench's level of 2.11030 V (slow, 5.6 um on each leg of I), tap 8 decided 0 in the earlier deck and 1 in the new one. Swept over xp with the earlier deck, its decision at tap 8 was not monotonic:

| xp (V) | 2.1098 | 2.1101 | 2.1104 | 2.1107 | 2.1110 | 2.1113 | 2.1116 | 2.1119 |
|---|---|---|---|---|---|---|---|---|
| Decision, latch from the operating point | 1 | 1 | 1 | 0 | 1 | 0 | 0 | 0 |
| Decision, latch reset by .ic | 1 | 1 | 1 | 1 | 0 | 0 | 0 | 0 |

At 2.1119 V the output rose to 1.14 V 0.5 ns after the clock edge and fell back to 0 after 0.9 ns.

## Cause
With the clock low both of the sense amplifier's outputs sit at vdd, so set and reset are low and the comparator's NOR latch (mon_comparator) keeps its state. The operating point has no state to keep, and it put both latch outputs at 0.56 V, the latch's balance point. Near a tap the sense amplifier regenerates for some 0.4 ns with both outputs near 0.5 V, so both set and reset rise, and the latch's own race from its balance point coupled back into the sense amplifier and decided the result within about 0.7 mV of the tap. The circuit itself never starts from that state, because the latch holds the previous decision.

## Fix
The decide deck resets the latch in the operating point by .ic (q at 0, qb at vdd). The decision at tap 8 is then monotonic, with its threshold between 2.1107 and 2.1108 V, and starting the latch set instead gives the same threshold. The figures of the monitor before this fix carry the effect, up to one tap (0.5 degree) at a point.
