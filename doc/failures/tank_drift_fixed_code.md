# iq and monitor decks: tank drift at a fixed code

## Seen
Every transistor deck of the iq and monitor benches prints its tank's drift at its fixed code over its measured window, in ppm a reference cycle (8 ns). None holds the 0.05 ppm a reference cycle asked of every transistor deck.

| Deck | Window | Drift (ppm a reference cycle) |
|---|---|---|
| iq, ten samples at tt | settled window, 0.46 to 0.96 ns up to 10.5 ns | -15.4 to +11.4 |
| monitor XOR run, seven points at tt | last eight cycles of I, about 6 to 10 ns | +13.8 to +18.7 |

## Runs
`signoff sim signoff/aegquadclock.toml iq --corner tt -j 2` and `signoff sim signoff/aegquadclock.toml monitor --corner tt -j 2`, both at commit c80faa7 (2026-12-22).

## Cause
The iq deck starts from each sample's operating point with a kick, because a start state taken from the nominal devices put the samples in a state that they never reach (`doc/failures/iq_start_state.md`). Its transistors are still warming through the window. Split into five intervals from 1 to 10.5 ns, the tank's frequency of samples 9 and 10 moves by 15 to 20 ppm from the first interval to the second and by 1 to 13 ppm between later ones, so the figure shows the start of the run more than a steady drift. On an 8.5 ns window the interpolated crossings at 5 ps steps resolve the drift to about 2 ppm (a pure sine reads -1.7 ppm at 3.995 GHz).

The monitor's tank replica is driven at 4.0 GHz by its source and starts from rest, so its own response at its resonance beats with the drive until it dies away. In point 3 at tt the replica's period was 93 fs longer than 250 ps at 2.5 ns and came within 0.3 fs only over the last 2 ns, which reads as a rising frequency in the window.

## Fix
None yet, and the figure is printed and gates nothing. The replica could start at its driven steady state by .ic (the tank's voltages and the coil's current at the drive's phase), as the loop decks start the oscillator. A start state for each iq sample would need a long run for each sample, which costs more than the window.
