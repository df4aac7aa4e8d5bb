# Oscillator start-up in the tuning bench

## Seen
Starting the tank with .ic on outp and outn, a 0.58 V initial difference stopped the run with a time step too small after 28 ps, and a 0.3 V difference gave a 1.3 V first swing and a frequency that settled by 600 ppm over 4 ns. A later start from a DC current through the coil, released at t = 0, left one core transistor 20 K hotter than the other, and the frequency then moved by 0.4 % over 3 ns as the two cooled toward each other.

## Cause
In the operating point with .ic the coil is a short, so holding the tank nodes apart drives hundreds of milliamps through it. A DC kick current unbalances the pair in the operating point, and the transistors' self-heating then settles over nanoseconds.

## Fix
The bench injects a 21 ps current pulse across the tank after the operating point, which leaves the bias untouched. Its charge is set from the swing and frequency that the bench first measures at the four corner codes, so each run starts within a few percent of its settled swing.
