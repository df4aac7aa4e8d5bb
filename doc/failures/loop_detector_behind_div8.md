# Transistor runs started far from the detector's real flip point

## Seen
The first pair of closed transistor runs at tt (reference steps of +20 and -20 ps at edge 8, 12 cycles after the step) never parted. The detector output stayed early in every cycle of both runs, so the codes were the same to the end. The tank crossings still moved apart by 0.058 ps over the 12 cycles, with the right sign, and the sign test of that version passed the run.

## Cause
The aperture was taken from a deck that drives fb and fbb from ideal complementary sources. In the loop, fbb comes from the QN output of div8's last flip-flop and falls 32 ps before fb rises, and the detector's kickback moves fb further when the reference edge comes close. The loop's own flip point lay about 20 ps later than the aperture deck's, so the runs started 19 ps early of it and the -20 ps step only brought fb to the flip point. The tank difference without any code change is the reference step's own coupling into the tank, about 5 fs a cycle.

## Fix
The flip point for the transistor runs is now found on refbuf and bbpd behind the real div8, clocked at 1 GHz, with fb timed where fb - fbb rises through zero (65.3 ps after ref_clk at tt, with 1.7 ps of kickback on fb). The anchor run's fb edges are timed the same way and shifted by that kickback to place the reference. The sign test now also needs the codes of the two runs to part after the step, with the run stepped later holding the higher fine codes, so a stuck code or a detector that never flips fails.
