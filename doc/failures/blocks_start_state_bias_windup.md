# Blocks bench: held vbn winds up the bias cell

## Seen
The loaded oscillator was started with the slow nodes held by .ic at their averages from an earlier run at the same code. With vbn held, the tank's swing grew from 1.00 to 1.12 V peak to peak over 2 ns and the frequency drifted by more than it did from a plain operating point (blocks bench decks, tt, band 16, fine 1024).

## Cause
vbn is the output of the bias cell's loop. Held 1 mV below its own level in the operating point, the loop's high-gain node (r, on a 1.9 pF cap_cmim) settles far from where it runs. Once released it lifts vbn by about 35 mV, and the tail current with it.

## Fix
vbn is held together with the cell's node r, and the tail node (xdco.tailc), whose collector capacitance otherwise charges over about 2 ns once the tank swings, is held too. The pair's bases and vbb are held as before. From that start the tank reads within 50 ppm of its settled frequency 0.5 ns after the kick, where a plain operating point reads 87 ppm off. The rest of the approach is the bias loop's own answer to the swing starting, which .ic cannot hold.
