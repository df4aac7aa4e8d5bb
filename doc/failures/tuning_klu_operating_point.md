# KLU loses the tank deck's operating point at slow

## What happened
The clean-clone CI of commit fb11f5e stopped the tuning bench at slow and 125 C. In deck carries_1 the fourth run's operating point failed ("Transient op failed, timestep too small", trouble with the bias fixture's xqbias), so every tuning row at that end gave no value. The same bench had passed at that end before the drawn divider's identical fingers were merged into one instance for runs without mismatch. `make band-sweep` at slow and 125 C, on the netlist with every finger, had already failed the same way on two of its 32 bands (coarse 21 and 22 at fine 0).

## Cause
KLU's factorisation takes a different path through gmin stepping than the default sparse solver. It misses an operating point for a few codes at slow and 125 C, and which codes depends on the netlist. Adding rshunt=1e9 or leaving out noopiter did not help. The same deck on the default solver ran all eight runs.

## Fix
The tank decks run on the default solver. KLU had saved about 10 % of a deck's CPU (drift_here at tt and 125 C, 18.1 s against 16.2 s). The bank deck, which has no such operating point, keeps KLU.

## The bank deck with the bias cell
Once the dco's tail took vbd from the bias cell, the bank deck carried the bias cell too, and its operating point failed on KLU at fast and 125 C (clean-clone CI of a9f542f, 2026-12-23). On the default solver it converged there but failed at tt and -40 C (clean-clone CI of 6117922), where KLU converges in 49 s. Neither solver holds every corner, so the bank deck keeps KLU and the tuning bench runs a deck whose operating point fails on KLU again on the default solver, keeping the KLU run's log as bank_klu.log. Any other failure still fails the bench. With that, `signoff sim signoff/aegquadclock.toml tuning` at tt and -40 C ran the bank on KLU, and at fast and 125 C ran it again on the default solver (2026-12-23).

In the clean-clone CI of 7d81e23 (2026-12-23) the bank deck at fast and 125 C ran again on the default solver and the bench printed every figure, but it had also printed ngspice's KLU message as a failed deck, and signoff read that line as a run that gave no value. The bench now keeps the message of an operating point that fails on KLU out of its output, as the loop bench does, and prints a failure of the run on the default solver.
