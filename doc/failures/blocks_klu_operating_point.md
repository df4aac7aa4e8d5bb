# Blocks bench: KLU loses the oscillator's operating point at slow

## Seen
With `.options klu`, the loaded oscillator's start run at slow stopped before its transient with "Transient op failed, timestep too small", naming the bias cell's xq1, after the HBTs' temperature NaN. The same deck without KLU found its operating point, as the bench's decks always had (blocks bench, slow, band 16, fine 1024). gmin stepping first (noopiter), larger iteration limits and more gmin steps did not help.

## Cause
KLU orders and pivots the matrix differently from the default sparse solver, and on this deck Newton's first steps from zero then take the bias cell's HBTs far enough for their self-heating nodes to overflow, as the c2c decks do at their crossing.

## Fix
The oscillator deck sets rshunt=1e9 (1 nA at 1 V on every node), as the c2c decks do, and its operating point converges under KLU at every corner. gmin=1e-15 also worked and was not kept.
