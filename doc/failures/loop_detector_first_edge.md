# Detector flip point taken on its first decision

## Seen
After the transistor runs were started near their steady state, the loop bench at fast (2.5 ps steps) gave model_error_pct 24.0 % against its limit of 20 %, with the transistors' response at 0.349 ps and the model's at 0.414 ps. In both runs of the pair bbpd decided late in every one of the four locked cycles before the step, although fb lay 1.5 to 1.95 ps early of the flip point that the bench had found behind div8 (33.52 ps). The model, started from that phase, decided early in the same cycles, and from there its staircase ran one step ahead of the transistors'. Recomputing the model from the same start with the phase taken anywhere from 0 to +0.5 ps gave 2 to 10 %, and from -2.5 to -0.25 ps 24 %. The same contradiction was in the earlier runs: at tt the pair decided late at -0.5 to -1.4 ps.

## Cause
The search behind div8 placed the reference at div8's first fb edge after the operating point, so every decision it tested was bbpd's first. In the loop bbpd decides every reference period, after a decision of its own. The same search deck at fast, run on for one more period at the same lead, decided late on the second edge where it had decided early on the first: at the second edge the flip point lies 2.03 ps earlier (31.53 ps against 33.52 ps), which is where the pair's decisions put it.

## Fix
The search still bisects on the first edge (12 steps from -400 to +600 ps), and then refines within -4 to +2 ps of that result on the second edge, one reference period later at the same lead (5 steps, 0.19 ps). A bracket that misses the flip point is moved by its own width, at most four times. The flip point and the kickback are taken on the second edge. The shift from the first edge was -2.97 ps at tt, -2.03 ps at fast and -4.28 ps at slow, where the bracket moved once (the first slow run, with a fixed bracket, failed there). The refinement adds eight to ten decks of about 12 ns to each corner.

With the second-edge flip point the model starts on the same side of it as the transistors, and model_error_pct came out at 5.7 % at tt and 2.3 % at fast (2.5 ps).
