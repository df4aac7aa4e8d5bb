# Blocks bench: kicks bunched in part of the cycle at slow

## Seen
At slow the impulse sensitivity from the 24 kicks was not a cycle of a sinusoid. Its values rose from -0.038 to +0.043 ps/fC and then stayed near +0.08 ps/fC, and the oscillator's share of the detector's input jitter read 0.27 ps, against 0.075 ps from the tank's own waveform and 0.087 ps from 8 kicks in one deck (blocks bench, slow, lock band 8). The same shape was behind the oscillator's jitter of 1.1 ps at slow that the datasheet gave without a cause.

## Cause
Kick k fell at start + k (2.5 ns + T/24), which moves each kick by 1/24 of a cycle only where 2.5 ns is a whole number of periods T. At the slow lock band 2.5 ns is 9.974 periods, so each kick moved 0.017 of a cycle and all 24 fell between phases 0.17 and 0.56. The sensitivity over the rest of the cycle was interpolated across the gap, which lost its negative lobe and gave it a large mean, and the mean folds flicker noise into the band. At tt the lock band's period happened to make 2.5 ns about 10.004 periods.

## Fix
The spacing is rounded to whole periods before the 1/24 of a period is added, so the kicks land on every 24th of the cycle at any period (`tests/test_noise.py` checks a 250.65 ps period).
