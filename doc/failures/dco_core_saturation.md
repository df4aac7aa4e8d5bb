# Oscillator core saturating at the fast corner

## Seen
With the bases tied to the opposite collectors, the tank swung 0.92 V peak differential at the fast corner and -40 C in band 0. The tuning bench then reported the fine step from code 127 to 128 as 139 kHz the wrong way, other carries scattered by about 40 kHz between runs, the frequency still moved 0.6 % between 1 and 8 ns, the tail transistor's Vce exceeded 1.4 V by 38 mV, and the fine capacitors' inner node reached 1.35 V.

## Cause
A 0.46 V swing on each side forward biases the collector-base junction of the conducting transistor by 0.9 V. The pair's capacitance then depends strongly on swing, so small differences in the start-up transient (bias line and self-heating settling) outweigh a 14 ppm step. The swing itself varies about 3.5 times from the fast corner in band 0 to the slow corner in band 31, because the coil's resistance and the tank impedance both follow temperature and frequency.

## Fix
The bases are now driven through 300 fF cap_cmim from the opposite collectors and biased 0.27 V below the collectors from a divider, which lifts the saturation limit to about 0.43 V a side while keeping the off transistor's Vce under 1.3 V. The tail is split so that bands 0 to 7 run at 3.0 mA and each step of c3 and c4 adds 0.5 and 1.0 mA, which evens out the swing across the bands. The fine bank's inner node is biased at 0.65 vdd instead of 0.75 vdd. The same fast-corner carries now agree within 1 kHz and every step goes the right way.
