# Bands from the sum of all five bits miss where the tail current steps

## Seen
The tuning bench takes the coarse bands from a few simulated codes and fails when a simulated band misses its sum by more than 0.02 coarse step. A plain sum in 1/f^2 of code 0 and the five single-bit codes missed code 31 by -0.063 step at fine 0 and -0.053 step at fine 2047 (32 direct bands of the previous bench, tt and 125 C). A single curvature term set by code 31 brought every band at tt within 0.008 step, but the 32 direct bands of `make band-sweep` at fast and -40 C (2026-12-22) still missed band 24 by -0.135 step at fine 0, where the bench would have read the least overlap 0.47 step too large.

## Cause
c3 and c4 add 8 and 15 unit tails as well as capacitance. The larger swing moves the tank through the nonlinear capacitances of the core and the fine bank, so the tank steps at 7 to 8, 15 to 16 and 23 to 24 by more than the bits' capacitance, and the step from 23 to 24 at fast and -40 C was 23.2 MHz against 20.2 and 19.2 MHz beside it. No sum of five bit capacitances holds that, and a curvature term fitted at one end spreads the error over the other bands.

## Fix
Each tail group (codes that share c3 and c4) is summed from its own simulated base code, with the low bits' shares of code 0's group scaled to meet the group's simulated top code (Oscillator banks and tuning bench, section Tuning bench). Codes 3 and 27 are simulated only to be compared with their sums. Over all 32 direct bands of `make band-sweep` this sum lies within 0.0020 and 0.0031 step at tt and 125 C and within 0.0097 and 0.0124 step at fast and -40 C (fine 0 and 2047), at 13 simulated codes a fine end against 32. The least overlap is the same to four decimals from the sums and from the direct bands (4.1089 and 4.844 steps), and the least fine span differs by 0.005 and 0.001 step.
