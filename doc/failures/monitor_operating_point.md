# Monitor: operating point of the whole cell

## Seen
An operating point of the whole monitor cell (mon_enable, mon_front and mon_decide together) on ideal sources, with ip, in, qp and qn all at 2.32 V and vbn from the bias fixture, did not converge at tt. Dynamic and true gmin stepping, source stepping and the transient operating point all failed, and the first node to go to NaN was the thermal node of a lower-pair HBT in the second XOR cell (xq.xq5.t). The same happened with the monitor off (mon_en at 0 V) and with I and Q held 0.3 V apart.

## Runs
Each run was a one-deck operating point with `.options noopiter`, as in the benches, at tt on 2026-12-21.

| Deck | Operating point |
|---|---|
| mon_enable and mon_decide, xp held at 2.2 V, on | converged (hi 0.905 V, lo 0.676 V, tap 32 at 0.790 V) |
| mon_enable and mon_decide, xp held at 2.5 V, off | converged |
| mon_enable and one mon_xor with its loads, on | converged |
| mon_enable and one mon_xor, driving mon_decide, on | converged |
| mon_enable and two mon_xor cells, with or without mon_decide, on | failed |
| the same with a second mon_enable or an ideal vbm for the second cell | failed |
| mon_enable and two mon_xor cells, off | converged |
| whole monitor, on or off | failed |
| whole monitor with `gmin=1e-10` or `rshunt=1e10` | failed |

A first level shifter (a cross-coupled pair, as in the dco) also failed with one XOR cell whose followers had their thick-oxide switches. The mirror level shifter that replaced it converged there, so it was kept.

## Consequence
The monitor is not yet in pll_core nor on the oscillator of every bench, because the loop, tuning and iq benches start from an operating point. The monitor bench avoids the whole cell. Its XOR run holds mon_enable, mon_front and the signal path's mon_filter on the drawn divider and starts with the monitor off, which converges, and enables it 0.1 ns into the transient. Its comparator runs hold mon_enable and mon_decide with xp at the level the XOR run settled to, which also converges.

## Next
The cause of the NaN was not found. The next things to try are a resistor of a few hundred kOhm from each follower output to ground, which gives the floating nodes of the off cells a path, and a `.nodeset` of the loop's operating point taken from the monitor's parts.
