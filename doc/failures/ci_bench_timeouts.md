# Bench time-outs in CI after the move to the drawn divider's extraction

## Seen
The clean-clone CI of commit d156c1e (started 2026-12-21 10:44, with one long loop run of the halving study beside it on the machine) lost the blocks bench at all three corners: each run stopped at its 60-minute time-out while its band decks, at niceness 10, waited behind the loop's transistor runs. After 81 minutes the tuning runs at tt and at fast and -40 C were still in their first stage, against a 90-minute time-out, so that CI could not pass.

## Cause
The loop bench on the extraction costs far more CPU than on the schematics: 78, 80 and 100 CPU minutes at tt, slow and fast in that CI (transistor pair 2743 s at tt and 3601 s at fast, sweeps 15 to 20 minutes), against 41 to 49 minutes a corner in the CI of cde89dc. Its six transistor runs at niceness 0 held six of the eight core slots for over 45 minutes, and the monitor bench (about 15 CPU minutes a corner) and the flow with its fill (61 minutes on two threads) were new. The time-outs of the lower-priority benches had been sized for the shorter loop.

## Fix
The time-outs now cover the wait behind the loop: loop 120 minutes, blocks 120, tuning 150 and iq 90. No bench, limit or deck changed. By the CPU sums above, a whole run on 8 cores now takes some 95 minutes or more, and the cost of the extraction in the transistor runs is the first thing to look at.

The cost of the extraction was then found in its couplings under 0.1 fF, and the benches now simulate a reduced netlist (`extraction_solver_cost.md`).

## Result
The clean-clone CI of commit c73c3fa (2026-12-21), with the raised time-outs and the reduced netlist, ran every bench to its end: no bench timed out, and aegquadclock gave SIGNOFF OPEN after 103 minutes of benches and 16 minutes of faults. The whole run took 120 minutes, at CI's limit, so the bench time is still the open problem (the datasheet's Bench cost).
