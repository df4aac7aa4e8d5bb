# Oscillator settling from code 0 at the loop's start

## Seen
In the first held run of the transistor loop the tank ran at 4.32 GHz for the first 5 ns and only reached 4.0006 GHz after 120 ns, although the codes were at their lock values from the first picosecond.

## Cause
d_cosim drives every output to 0 at the operating point and until its own output delay. The banks were therefore biased for code 0, and their inner nodes then settled through the bias resistors for tens of nanoseconds after the codes arrived.

## Fix
A source in series with each code bridge holds the preset level at the operating point and hands over to the bridge's own edge between 200 and 250 ps. The held run now starts on frequency.
