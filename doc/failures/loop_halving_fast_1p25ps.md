# Loop pair at fast stops at 1.25 ps

## Seen
In the halving study at fast, the loop bench at 1.25 ps (`make loop-halving HALVING_CORNER=fast HALVING_STEPS=1.25e-12`, 2026-12-22, commit 655ddff) ran its sweep, anchor, settling run and the search behind div8, and then the pair's plus run stopped at 59.7 ns with a time step too small (1.6e-24 s), at xbufi's xq1. The bench stopped with it and gave no figures, so the study's 2.5 and 1.25 ps comparison at fast has no result. The run had used 1026 s of CPU by then.

## Cause
Not found. The same deck runs at 2.5 and 5 ps, and the minus run at 1.25 ps was still running when the plus run stopped. xbufi is the I output buffer. The stop came 16 ns after the plus run's reference step (edge 5, at 43.4 ns), so it is not at the step itself.

## Fix
None yet. A run at 1.25 ps costs about twice the 2.5 ps run (the fast corner's ngspice runs took 1614 s at 2.5 ps), so the study at fast rests on the 5 and 2.5 ps pair.
