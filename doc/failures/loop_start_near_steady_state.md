# Loop decks started far from their steady state

## Seen
Every transistor deck of the loop bench started its tank from `.ic` at vcc + 0.05 V and vcc - 0.05 V. The oscillator with its loads (band 15, fine 1024, tt, 5 ps steps, 40 ns, run outside the bench on the header and netlists of a `signoff sim` loop run at tt) then swung 1.50 V peak to peak differential in its first cycle against 0.85 V in steady state, its period moved by 0.6 ps over the first 20 cycles, and the fine bank's inner nodes fell to 48 mV below fvb (fxh, fxl) and rose 47 mV above it (fyh, fyl). Those nodes settle through 20 kOhm with a time constant of about 0.85 us, so every run saw them drift, and the transistor runs held the preset for four reference edges (38 ns from the start to their first judged edge) to let the rest settle.

## Cause
At the operating point the coil's inductance is a short, so a tank held 50 mV off vcc puts 50 mA through the coil's 1 Ohm, about 2.4 times its steady peak current. The 50 mV offset also charges the large coupling capacitors of the fine bank, and when the tank returns to its mean the inner nodes keep that charge.

## Fix
The decks start from the run before. In the last 8 tank cycles of that run the bench takes the coil's node voltages at the positive side's peak current and sets the tank to them, which puts exactly that current through the coil at the operating point (21 mV and 2.519 V on tankp at tt). Each inner node starts at fvb's mean plus its share of the tank's offset (its swing over the tank's), so that it swings about fvb after the release, and vbn, vbb, the bias cell's filter node and the tail's collector start at their means (`loopbench.steady_start`). The band search runs from the deck's own typical values, the fine-curve runs from the band run's end, and the anchor run and the transistor pair from the fine-curve run at fine 1024.

The same oscillator deck started this way swung 0.857 V in its first cycle and held its inner nodes within 0.1 mV of fvb over 40 ns, and its period was within 0.015 ps of its final value from the third cycle on. The transistor runs now hold the preset for one reference edge, and at tt their first reference edge came 3.5 ns after the start, 11.5 ns before the first judged edge. The start phase at tt was -0.95 ps (worst 1.76 ps before the step), within the 3 ps of the lock rule.

The npn13G2 self-heating nodes of the dividers and output buffers still move by a few kelvin over the first 40 ns. They are left at the operating point, because both runs of the pair and the anchor run carry the same drift.
