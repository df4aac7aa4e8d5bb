# The drawn divider's extraction doubled the cost of every oscillator deck

## Seen
After every bench moved from the schematic divider to Magic's extraction of the drawn one, the loop bench's transistor runs took about 42 ms of CPU a time point against about 20 ms on the schematics (transistor pair 2743 s at tt and 3601 s at fast), and the clean-clone CI of 2026-12-21 lost the blocks and tuning benches to their time-outs (`ci_bench_timeouts.md`).

## Cause
Measured on the drawn divider's own quadrature deck at tt (the extracted cell on a tank replica with its outbufs and converters, 3 ns at 2 ps, ngspice's `rusage all`, one thread, 2026-12-21, in a scratch folder):

| Netlist | Instances | Couplings | CPU | Matrix load | Matrix factor |
|---|---|---|---|---|---|
| Magic's, as written | 204 | 700 | 113 s | 38 s | 60 s |
| the same with KLU in place of the sparse solver | 204 | 700 | 44 s | 29 s | 7 s |
| parallel fingers merged, couplings under 1 fF grounded | 87 | 66 | 30 s | 21 s | 3.6 s |

Most of the cost is the 700 couplings between two wires: they fill the sparse matrix, and ngspice's default solver factors it 16 times slower. 448 of them are under 0.1 fF and add up to 18.6 fF of the cell's 763 fF. The rest is the fingers: every finger of the tails (18 in each of iqdiv's latches, 5 in each of div2's) is its own npn13G2 and rppd, so the divider holds 101 npn13G2 instances against 45 in the schematics.

KLU would have cut the factoring as well, but it breaks .noise in the blocks bench (the tools notes) and stopped the tuning bench's deck at fast and 125 C (`tuning_fast_hot_timestep.md`), so the solver stays.

## Fix
`python/aegquadclock/extraction.py` writes build/extracted/quadrature_divider_reduced.spice from Magic's netlist (`make extracted`, part of `make all`), and the models configuration's cell entry simulates that file. A coupling under 0.1 fF becomes the same capacitance from each of its nets to ground, so every net keeps its total capacitance. The drawn divider's own configuration (DRC, LVS and its quadrature bench) keeps Magic's netlist as it is.

The full 20 ns quadrature deck at tt, nominal devices (2026-12-21, scratch folder; the first five rows on a quiet machine, the last three side by side on a loaded one):

| Netlist | CPU | iq_error_deg | duty_min_pct | duty_max_pct |
|---|---|---|---|---|
| Magic's | 161 s | 0.0419 | 49.9951 | 50.0122 |
| fingers merged | 133 s | 0.0419 | 49.9951 | 50.0122 |
| fingers merged, couplings under 0.1 fF grounded | 48 s | 0.0470 | 49.9933 | 50.0135 |
| fingers merged, couplings under 0.3 fF grounded | 46 s | 0.0792 | 49.9764 | 50.0114 |
| fingers merged, couplings under 1 fF grounded | 47 s | 0.0237 | 50.0053 | 50.0171 |
| Magic's, loaded machine | 191 s | 0.0419 | 49.9951 | 50.0122 |
| couplings under 0.1 fF grounded (the benches' netlist), loaded machine | 78 s | 0.0470 | 49.9933 | 50.0135 |
| fingers merged, couplings under 0.1 fF grounded, loaded machine | 55 s | 0.0470 | 49.9933 | 50.0135 |

Each row differs from Magic's netlist, or from the fingers-merged row, only in the reduction. Grounding the couplings under 0.1 fF moved the I-to-Q error by 0.005 degrees; the larger limits moved it by up to 0.04 degrees for no more speed, so the limit is 0.1 fF.

## A second failure: merged fingers draw too much mismatch
The first reduction also merged parallel fingers (instances of one device with the same terminals and sizes) into one instance with their summed m. With nominal devices that is exact, as the table shows. The clean-clone CI of commit f6847f1 (2026-12-21), which simulated the merged netlist, then gave 2.029 degrees of I-to-Q error at slow in mismatch sample 3, above the 2.0-degree limit, where Magic's netlist had given at most 1.95 degrees over the ten samples of the same seeds (signoff sim of the iq bench at slow, 2026-12-21). The kit draws an npn13G2's mismatch once an instance (`qarea = agauss(1, 0.1, ...)` in its mismatch library), so an instance with m = 18 carries the mismatch of one finger at full size, where 18 fingers average theirs to about a quarter. The same holds for rppd. The merge was dropped: every finger stays its own instance, and only the couplings are reduced.
