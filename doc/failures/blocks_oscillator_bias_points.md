# Oscillator noise: the pair never left its balance point

## Seen
The tank's noise current was the same to three figures at all eight bias points of the cycle (5.3e-11 A/sqrt(Hz) at 4 GHz), so the noise carried no trace of the pair switching (blocks bench, tt, schematic).

## Cause
The bias points held only the tank nodes with sources. The pair's bases are fed from the other side of the tank through cap_cmim, so at DC they stayed at their own bias and the pair stayed balanced at every point.

## Fix
Each bias point now also sets the bases to their voltages at that moment of the cycle. A first deck finds the base currents that hold them there with sources, and the noise deck applies those currents from current sources, so that the base bias network keeps its own noise.
