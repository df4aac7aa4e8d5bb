# Transistor pair's operating point on KLU at slow

## Seen
With every loop deck started from the shared start state (self-heating and bias nodes at their settled values, `python/aegquadclock/start_state.py`), the two pair decks and the jitter deck at slow stopped at their operating point on KLU ("Transient op failed, timestep too small", trouble with xpll.xbias.xq1). The run was `signoff sim signoff/aegquadclock.toml loop --corner slow` on commit 77b8f54, 2026-12-22. The anchor deck, which holds the same start but no logic, bridges or reference, converged.

## Checked
Each variant below is the pair's plus deck cut to 0.2 ns and run by hand in ngspice with the run's own .spiceinit:

| Variant | Operating point |
|---|---|
| as written (KLU, self-heating nodes held) | fails |
| KLU, no self-heating .ic | converges |
| KLU, the anchor's own self-heating values | converges |
| KLU, the bias cell's self-heating nodes left free | converges |
| default solver, as written | converges |
| KLU with itl1 500, gminsteps 100 or srcsteps 100 | fails |
| KLU, the start made the old way (means of the last 8 cycles) from the same anchor run | fails |

So the old start fails on this anchor run too, and the failure is KLU's operating point, not the start's values.

## Fix
The loop bench runs a deck whose operating point fails on KLU again on the default solver and says so in its log (`run_side_by_side` in `benches/loop.py`, with tests of the retry, of a failure on both solvers and of a deck without KLU). The retry has not yet been run on the whole bench.

## The retry in CI
In the clean-clone CI of commit 2a90915 all three decks at slow (plus, minus and the jitter run) failed on KLU and ran again on the default solver, and every figure of the corner was printed: locked 1, model_error_pct 2.02 %, ip_rating_margin_v -0.009 V. The sign-off still counted the corner as giving no value, because the bench's progress line quoted ngspice's own "Timestep too small" message, which marks a log as worthless. The bench now keeps the KLU run's log as NAME_klu.log and says only that the operating point did not converge on KLU.
