# Coarse step wide at the 15 to 16 transition

## Seen
The coarse step from band 15 to band 16 was 25.9 MHz against 21.1 MHz from band 14 to 15 (tuning bench, tt, 125 C), and the least overlap and least fine span both fell there.

## Cause
Each coarse bit had one 50 kohm rppd from each inner node to its bias line, whatever its weight. The resistor's own 4.6 fF to substrate adds the same absolute capacitance to every bit's off state, so the four small bits together lost about four times what the largest bit lost.

## Fix
The bias resistors are now one 50 kohm unit per capacitor unit (m equal to the bit weight), so their parasitic scales with the bit. The off-state loss rises but stays below 2.5 kohm a side at band 0. The steps now fall smoothly from 27 MHz at the top to 17 MHz at the bottom.
