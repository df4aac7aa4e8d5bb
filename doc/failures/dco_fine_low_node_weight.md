# Fine carries wide after the low bits got their own inner node

## Seen
With f0 to f2 on their own inner node and every unit on the same 2.6 x 4.0 um coupling cmim, the tuning bench measured 72 kHz for the carries into f0, f1 and f2 and 101 to 105 kHz for every carry into f3 and above, in band 0 at tt and -40 C (schematic). The largest step, 105.1 kHz, broke the 100 kHz limit.

## Cause
The low node holds only 7 units but carries its own 2 fF of wire and the 10 kOhm feed's parasitic, so its units pass about 5 % less of their capacitance change to the tank. A carry into f3 or above adds eight high units and removes seven low ones, so the 5 % shortfall of seven units lands on one step.

## Fix
The low bits' coupling cmim is 2.6 x 7.6 um, which brings their weight back to the high bits'. In the fine-bank transient at tt and 25 C (schematic) one LSB (1024 to 1025) is now 53.6 aF and the carry 1031 to 1032 is 58.8 aF, 1.10 LSB, against 1.45 LSB before. The tuning bench then gave 86.1 kHz as the largest step at tt and -40 C, and 74.9 kHz for the carries into the low bits.
