# Detector bench: the first cycle decides apart

## Seen
The aperture search of the blocks bench stopped at its third round with decisions that did not turn once from early to late. In that round the 16 fb leads were 0.15 ps apart, and the first cycle (fb 40.07 ps after ref_clk) read early while the next one (39.83 ps) read late (blocks bench, tt, schematic).

## Cause
The kit buffers that drive fb and fbb and the latch start from the operating point, so the first reference cycle sees other edges and another latch history than every later one.

## Fix
Each detector deck now starts with one cycle with fb 300 ps ahead, which is dropped. The flip point is then taken from the metastability deck itself, as the fb offset where the decision time diverges, between the latest early and the earliest late offset.
