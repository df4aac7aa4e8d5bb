# Plots

Every PNG here is generated and committed beside its generator. Do not edit a PNG by hand. Draw it again from a run instead.

| Plot | Generator | Drawn from |
|---|---|---|
| `tuning.png` | `plots.py` (`make plots`) | the tuning bench's logs at every corner and both temperature ends |
| `lock.png` | `plots.py` | the blocks bench's tt figures, which set the plant of one cold start of the logic in Icarus (seed 1) |
| `phase_noise.png` | `plots.py` | the blocks bench's tt log and the `phase_noise.csv` that it leaves beside the log |
| `layout.png` | `layout.py` | `build/gds/quadrature_divider.gds` (`make layout` first) |

`make plots` reads the logs that `signoff run signoff/aegquadclock.toml` leaves in `build/signoff/aegquadclock/spec/BENCH/CORNER/`. Set `PLOT_RUNS` to read another run folder of the same form, and `PLOTS` to draw some of the plots only (for example `make plots PLOT_RUNS=build/signoff/aegquadclock.sim.blocks/spec PLOTS=lock,phase_noise` after `signoff sim signoff/aegquadclock.toml blocks --corner tt`). The script stops with an error when a log or a line that it needs is missing, and then leaves every plot as it was.

The tuning bench prints each band's frequency at fine 0 and 2047 and the band-0 curve over the fine carries. The plot draws a straight line between each band's two measured ends, so the curvature of a band shows only in the band-0 dots.

The cold start uses the plant that the blocks bench builds, but the bench prints only the two end bands, the fine gain and the scalar figures. The script therefore spreads the 32 bands by the tank's capacitance law between the printed ends and takes the fine curve as a straight line at the printed gain. Its lock time can differ from the bench's own cold start of the same seed by a few microseconds.

The phase noise is an estimate from simulated sensitivities and device noise, not a periodic noise analysis, which ngspice lacks.

## Present plots

The tuning, lock and phase-noise plots were drawn with `make plots PLOT_RUNS=...` from the run folder of the clean-clone CI of commit 94275cd (2026-12-22). Its benches simulated the drawn divider's extraction with the couplings under 0.1 fF grounded and, in runs without mismatch, its identical fingers merged. The tuning bench there takes most bands from the sum of the bank's bits and prints every band's two ends, and the plot draws the printed ends.

| Plot | Run |
|---|---|
| `tuning.png` | the tuning bench at every corner and both temperature ends |
| `lock.png` | the blocks bench's tt figures, seed 1, lock after 33.6 us |
| `phase_noise.png` | the same blocks run at tt, 0.188 ps rms in all |
| `layout.png` | `python3 doc/plots/layout.py` on the drawn divider with four units a clock transistor, 2026-12-23 |
