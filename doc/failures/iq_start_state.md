# Start state of the iq bench

## Seen
The iq bench was to start near its steady state, with the slow bias nodes held at their settled values by .ic, so that its window could start early. At slow with ten samples, starting every sample's HBT thermal nodes at the values that the nominal devices settle to raised the worst sample (sample 9) from 1.958 to 2.017 degrees, over the 2.0 degree limit. Holding only iqdiv's clock bias (xiqdiv_clock_p and xiqdiv_clock_n) at its settled value gave 2.009 degrees for the same sample.

With KLU, the operating point of the loaded oscillator failed in gmin stepping (singular matrix in c2c, then "Transient op failed, timestep too small"). With gmin raised to 1e-11 S it passed on sample 9 and failed on 3 of the 10 samples at slow. With the clock bias held by .ic, KLU failed the operating point of sample 9 as well.

## Runs
Sample 9 at slow, the decks of `signoff sim signoff/aegquadclock.toml iq --corner slow`, run again by hand with ngspice (2026-12-22).

| Start | Worst edge (deg) | Window |
|---|---|---|
| operating point, 11.5 ns run (bench before the change) | 1.958 | 1.47 to 11.5 ns |
| operating point, trimmed kick, 10.5 ns run (bench now) | 1.969 | 0.47 to 10.5 ns |
| thermal nodes at the nominal run's settled values | 2.017 | 0.47 to 10.5 ns |
| clock bias at its settled value | 2.009 | 0.47 to 10.5 ns |
| thermal nodes at sample 9's own settled values, 30 ns run | 1.962 | 1.47 to 30 ns |
| operating point, 30 ns run | 1.965 | 1.47 to 30 ns |

## Cause
Each transistor's temperature settles to its own dissipation with a time constant of 5 ns in the kit's model (rth times cth of npn13G2), about 12 ns as seen with the electrical feedback. In the operating point each latch of iqdiv holds one side on, so its transistors start 2 to 10 K apart and even out over some 40 ns. Mismatch moves the settled temperatures as well: sample 9's xq13 in iqdiv settles at 12.4 K above ambient against 10.4 K for the nominal devices. A start state taken from the nominal devices therefore puts a sample in a state that it never reaches, and its phase error then moves by about 0.06 degree. The clock bias of iqdiv shifts by 8 mV with a time constant near 3 ns as the tank's swing rectifies at the divider's inputs, and held alone it leaves the latches' temperatures inconsistent with the settled bias.

The edge errors also carry a beat between the 5 ps step and the tank's period. For sample 9 at slow (tank at 4.0007 GHz) it has a period of about 28 ns and moves the worst edge by about 0.05 degree either way.

## Fix
The iq deck starts from each sample's own operating point, as before, and only its kick is trimmed so that the tank starts at its settled swing. The deck keeps ngspice's default solver, which took the same transient time as KLU on this deck. The worst sample at slow, 1.969 degrees, has a margin to the limit that is smaller than the start and step effects above.
