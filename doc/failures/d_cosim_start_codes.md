# Oscillator starts at code 0 under d_cosim

## Seen
In the behavioural loop the first fb period was 7992.5 ps and every later one 8000.0 ps. A reference placed for a clean 4.000 GHz start would have met a phase step 7.5 ps away from the intended 20 ps.

## Cause
d_cosim sets every output to 0 when it starts and passes the Verilog values only after its own output delay (200 ps in the loop bench). For that time the oscillator runs at code 0, which is 4.35 GHz.

## Fix
rtl/loop_cosim.sv drives the preset codes from time 0, and the reference's lock position (tlock) is measured from a run with no phase step. The 20 ps step then reads 20.000 ps on the first reference edge.
