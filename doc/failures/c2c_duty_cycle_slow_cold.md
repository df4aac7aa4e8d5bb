# c2c: duty cycle of 39 to 44 % at slow and cold

## Seen
With the npn preamplifier in place the AC-coupled inverter chain toggled at every corner, but at ss, 1.14 V and -40 C the output duty cycle was 39.4 to 43.6 % in the first c2c bench. Wider first inverters and a larger swing moved it only to 45.3 to 47.8 %, and a set-reset latch fed by falling-edge pulses from both halves gave 36.5 % even at typical because its set path is one gate shorter than its reset path.

## Cause
The duty cycle of an inverter chain rests on the difference between its rise and fall delays. In weak inversion those differ by tens of picoseconds a stage and do not cancel.

## Fix
The AC-coupled signals now drive an NMOS comparator with a mirror load. It switches at the crossings of ga and gb, which lie exactly half a period apart whatever the edge shapes. The duty cycle is 48.7 to 50.5 % over the five corners (deck cmos_c2c).
