# Monitor: code low against the skew

## Seen
The monitor's code reads below the measured skew at every point, by about 1 degree at tt and about 2.5 degrees at slow, so error_deg is 1.126 at tt and 3.211 at slow against the specification's 2.5. At slow the point with no skew capacitor (skew +0.03 degree) read -2.5 degrees, so the miss is an offset and not the range of the sweep.

## Runs
`signoff sim signoff/aegquadclock.toml monitor --corner tt` and `--corner slow`, 2026-12-21, with the cells of this commit. The points are in the monitor's page.

| Attempt | Change | Figure |
|---|---|---|
| 1 | first build | error_deg 1.657 at tt, on a sweep of -5.84 to +1.06 degrees |
| 2 | 1.4 kOhm under the replica's thick-oxide switch, to bring its tail's Vce to the XOR tails' | every decision 1 at tt (the replica's tail saturated), error_deg 26 |
| 3 | the resistor above the switch | xl moved by 0.6 mV in an operating point at tt, so the Early effect was not the cause; error_deg 1.126 at tt and 3.211 at slow |

## Cause
At tt the XOR level at zero skew is 2.5 mV above the middle of the replica's span, which matches the two base currents that the XOR's current loses in the lower and upper pairs, against one in the replica. The cause of the larger offset at 125 C was not found. A forward-biased base-collector junction in the upper pair is one candidate, because xp sits about 0.3 V below the clock's high level.

## Next
A replica that passes the same stack (a third XOR cell with static inputs, at the clocks' levels), and a smaller drop across the XOR load.
