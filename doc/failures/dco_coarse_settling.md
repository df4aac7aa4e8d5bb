# Coarse bank settles for hundreds of nanoseconds

## Seen
After a coarse change, bit 4's switch gate took 98 ns to reach a Vgs of 1.0 V and 427 ns to reach 90 %, and its inner nodes took 844 ns to return to vcc when the switch turned off (first-loop review, tt). A band-search compare that starts at the change counts up to about four coarse steps wrong.

## Cause
Every switch gate was pulled up by a 192 um rppd of about 100 kOhm, and every inner-node feed line by another. Bit 4's line carries 16 switches of 48 um thick-oxide gate and 32 inner nodes of about 90 fF each, so the pull-ups gave time constants of hundreds of nanoseconds.

## Fix
Each coarse bit now has a thin-oxide inverter for the complement of its code, a thick-oxide cross-coupled level shifter to vcc, and two thick-oxide inverters, one on the switch gates and one on the inner-node feed line. Both are sized with the bit's weight, so every bit sees the same drive per unit. The inner nodes now settle through their own 50 kOhm feeds in about 5 ns. The level shifter flips at 0.81 V of code input at ss, -40 C and vcc 2.625 V (DC sweep of the cell alone), well below the 1.14 V that the code buffers give at the slow corner.

The tuning bench measures the MSB transition (coarse 16 to 15, bit 4 turning off) against a twin that holds coarse 15 from the start, as coarse_settle_ns. The tank is within 0.05 coarse step after 18.8 and 20.3 ns at tt (-40 and 125 C) and 21.8 and 22.8 ns at slow (schematic). An earlier bench version compared 15 to 16 and 16 to 15 with static runs and gave 21.3 and 27.8 ns at slow and -40 C, but the loaded tank still drifts by about 150 ppm over its first 10 ns, which the twin removes.
