# Tuning decks drift over their windows from the shared start state

## Seen
The tuning bench was moved to the loop bench's start state: the tank at the coil's voltages at its peak current, the fine bank's inner nodes at fvb plus their share of the tank's offset, and the slow and self-heating nodes at their settled values. Each tank run must then hold its frequency within 0.05 ppm a reference cycle over the window it is read in. None does.

## Runs
Each run is the tuning bench's drive deck (band 16, fine 1024, tt, 125 C, 5 ps steps), run by hand with ngspice on the header and netlists of `signoff sim signoff/aegquadclock.toml tuning --corner tt` (2026-12-22, run by hand, decks not kept). The start comes from a 30 ns run from the operating point with the bench's old kick (a.sp). The error is the frequency over the band window (0.8 to 2.0 ns) against the run's last 4 ns, and the drift is `start_state.drift_ppm` over one window (fit="window").

| Run | Start | Band window error | Drift, 0.8 to 2.0 ns | Drift, 1.2 to 3.5 ns | Drift, 4 to 8 ns | Analysis time |
|---|---|---|---|---|---|---|
| a.sp, 30 ns | operating point and a 21 ps kick of the first stage (not the trimmed kick of the band runs) | +457 ppm | -5550 ppm | -1530 ppm | -3.6 ppm | 40.9 s |
| b.sp, 12 ns | the loop bench's start state from a.sp | +20.3 ppm | -392 ppm | -74.1 ppm | +2.1 ppm | 17.9 s |
| c.sp, 12 ns | as b, with the pair's bases, the coarse bank's inner nodes and iqdiv's clock inputs at their settled levels plus their share of the tank's offset, and iqdiv's tails at their settled values | +1.5 ppm | -36.3 ppm | -11.5 ppm | +0.14 ppm | 19.4 s |
| d.sp, 12 ns | as c, with the coupled nodes at their own values at the coil's peak current | +5.9 ppm | -77.9 ppm | -15.8 ppm | -2.8 ppm | 13.6 s |

From 8 to 12 ns run c drifts by +0.01 ppm a cycle.

## Cause
In run b the tank starts where the loop bench starts it, but the nodes that a capacitor joins to the tank start at their operating point. The tank's offset at the release (22 mV on outp, -28 mV on outn) then couples onto the pair's bases (+13 mV from 0.6 to 1.6 ns), the coarse bank's inner nodes (-11.5 mV on ca0 to ca3, +11.3 mV on cb0 to cb3) and iqdiv's clock inputs (+9 to +13 mV), and they return through their bias resistors over several nanoseconds, the coarse bank's over about 10 ns. These are the nodes that the fine bank's inner nodes were in the loop bench, and the same rule mends them.

Run d sets each coupled node to its value at the instants of the coil's peak current. The tank's start is the coil's node voltage, which is not the tank's own voltage at that instant, so those values leave the coarse bank's inner nodes about 8 mV off. Run c's shares of the tank's offset are kept.

From run c the tank still settles by about 3 ppm over its first nanosecond. The pair's bases start 2 to 3 mV off their mean in the first 1.6 ns, iqdiv's clock inputs and internal collectors 2 mV, and c2c, which starts static from its operating point, takes about 0.5 ns to switch. The two core transistors' self-heating nodes part by 0.1 K in the first nanosecond and come back. This tail, and not the slow nodes, sets the drift over the bench's windows.

A drift of 0.05 ppm a cycle is also below what a window of 1.2 ns can read. On the steady part of run c, the window fit reads +-5 ppm a cycle over 1.2 ns windows, +-0.6 ppm over 2.3 ns and +-0.15 ppm over 4 ns. The period alternates by about 3.4 fs from cycle to cycle as div2 loads the tank, and the linear crossings of the interval method add a beat of up to 7 fs with the 5 ps step, which reads +-1 ppm over 2.3 ns and +-0.5 ppm over 4 ns.

## Runs in the bench
Each attempt below is `signoff sim signoff/aegquadclock.toml tuning --corner tt` on 2026-12-22, on a machine shared with other runs, with its CPU as user plus system time of the whole run. The bench before the change took 774 s in the same conditions. The drifts are those of the band runs at tt and 125 C over their 1.2 ns windows, in ppm a reference cycle, at fine 0.

| Attempt | Band 0 | Band 7 | Band 8 | Band 15 | Band 16 | Band 24 | CPU of the run |
|---|---|---|---|---|---|---|---|
| corner runs of 4 ns, swing in proportion to the tail's unit count | +18.6 | -41.9 | -366 | -183 | -363 | -257 | 914 s, and no figures |
| corner runs of 16 ns | -32.0 | -54.9 | -370 | -197 | -362 | -236 | 1012 s |
| the swing as the unit count to the power 0.77 from the band 16 run, the switched tails' self-heating nodes by their own bit | -32.0 | -515 | -158 | -372 | -105 | +58.1 | 1130 s |
| the swing model scaled within each tail group by the swing measured at 7, 8, 15, 23 and 24 (8 ns runs) | -32.0 | +28.8 | -99.8 | -18.6 | -103 | -83.2 | 1366 s |

The first attempt also stopped in its report, which still read the corner runs' slow-node averages of the previous start (KeyError 'slow'), so it gave no figures. From 4 ns runs the self-heating nodes of iqdiv's latches and the output buffers were far from settled, and their blend missed band 16's own by up to 3.9 K (xbufi's xq1). The corner runs now last 16 ns. With them the blend at band 16 still started the tank's offset 2 % high, because the swing does not grow in proportion to the tail's unit count (0.365 V at band 16 against 0.373 V predicted), and the tail transistor that c3 switches started 0.42 K warm at band 16, where it is off. The third attempt mends both, and the tank's offset at band 16 then lies within 0.1 mV of band 16's own run. Within each tail group the swing moves with the coarse code otherwise than between bands 0 and 31, so the model read it 4 % high at band 7, 2.9 % at band 15 and 1.8 % at band 23, and 1.3 % low at band 24 (tt, 125 C). The fourth attempt measures those swings and scales the model within each group, and the worst band run then drifts by -110 ppm a cycle (band 1 at fine 2047) in place of -571 ppm (band 7 at fine 2047).

## Fix, not kept
The change below was built and run at tt, and not kept. It meets the drift limit in no tuning deck, and it raised the tuning bench's CPU at tt from 774 to 1366 s, which over its six runs in CI would take the run past its 200 core-minutes. The tuning and blocks benches keep their own start schemes, and the limit stays open in `signoff/pending` as deck_drift.

The change started every tank run from the shared start state with the coupled nodes of run c (`start_state.oscillator_start` with coupled nodes), blended between codes from the corner runs, band 16 and the swings at the other ends of each tail group (`start_state.CodeStarts`). From a start taken at its own code, the band window reads 1.5 ppm from the settled frequency in place of 20 ppm. The drift was read over each run's own window by a fit of the tank's crossings with a term for div2's alternate cycles. The drift limit was not met over the bench's windows of 1.2 to 2.3 ns: no run of the last attempt holds it, and the median drift of the runs at the bench's own temperature is 52 ppm a cycle at 125 C and 85 ppm at -40 C. Meeting the limit would take about 4 ns before each window and windows of 4 ns, so about four times the simulated time of the bands and carries, and that change was not made. The drift runs at the other temperature end start from this end's state and drift by 64 to 207 ppm a cycle, and a start of their own at that temperature is not built either.
