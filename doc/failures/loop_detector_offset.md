# Loop settling toward the detector's aperture

## Seen
The first settling runs of the loop bench started fb 20 ps ahead of ref_clk and never met the lock rule in 800 reference cycles. The phase error ended at +62 ps at tt and +76 ps at slow, still slewing, with every decision of the last 64 cycles equal.

## Cause
The sense-amplifier flip-flop decides at its aperture, not at the ref_clk crossing. Its decision flips when fb crosses 42 to 68 ps after ref_clk, so the loop's lock point lies there. A 20 ps step measured from ref_clk was a 62 ps step from the lock point, which takes the tracking gear far longer than the run.

## Fix
The loop bench finds the aperture first, by bisection on a refbuf and bbpd deck at the corner, and measures every phase error from it. The 20 ps step is placed from the aperture, and the lock rule judges the phase error from the aperture.
