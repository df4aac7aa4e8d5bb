# Blocks bench: div8 timed from a replay of div2's output

## Seen
A deck of c2c, div8, refbuf and bbpd driven by one recorded period of div2's output, so that div8 could leave the oscillator decks, failed in three ways (blocks bench, tt):
- Its operating point ended in the HBTs' NaN ("Transient op failed, timestep too small", naming the bias cell's xq1) when the recorded period began at div2's crossing.
- Replayed as a PWL of 200 points a period, it stepped at about 1 ps (15906 time points in 18 ns, 31 s of CPU).
- Replayed as its first 9 harmonics, it missed the recorded output by 50 mV, and 48 harmonics are needed to come within 4 mV. c2c's delay then read 284 ps, against 254 ps in the oscillator run that holds div8.

## Cause
At its crossing c2c holds div8's clock at mid-rail, as in the c2c noise deck. div2's output carries the tank's 4 and 8 GHz feedthrough, so its period has sharp corners. c2c's delay also depends on vbn, which in the oscillator run is loaded by every CML block.

## Fix
The replay was dropped. The lock band's run with the whole chain (div8 from state 0000, refbuf and bbpd as its load) times the four stages. It starts from the start state and runs 10.5 ns, long enough for div8's first fb edges. The kicked decks and their twin keep the kit capacitor of div8's clock pin on c2c.
