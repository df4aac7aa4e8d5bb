# Quadrature error from the follower clock input

## Seen
The first iqdiv took the tank through two emitter followers of 0.4 mA, each with a 512 ohm rppd and 152 fF cap_cmim level shift in front of the clock pairs. The nominal I-to-Q error was 0.001 degree, but with the kit's mismatch libraries (iq bench, tt, 4.1 GHz, seeds 1 to 6) it reached -1.36 degrees, about 1 degree rms, against the 2.0 degree limit. Runs with mismatch on one group of devices at a time put about 0.6 degree rms on the followers, 0.3 on their sinks and 0.3 on the clock pairs.

## Cause
The clock nodes carry about 50 fF, and a 10 V/ns falling edge needs 0.5 mA, so the 0.4 mA sinks slew on every falling edge. A mismatch between the two followers or their sinks then moves the rising and falling clock crossings by different amounts. In the sample at -1.10 degrees the clock at the clock pairs had a 49.46 % duty cycle, and the master-slave divider turns 0.54 % of clock duty cycle into 0.54 % x 180 = 0.97 degree.

## Fix
The tank now drives the clock pairs through 123 fF cap_cmim coupling capacitors. A diode-connected npn13G2 on 5.5 kohm, fed with about 100 uA from vcc, sets the clock common mode through 5 kohm rppd feeds, which also gives the tails 0.5 V of headroom at every temperature. Over ten mismatch samples at tt the worst error is now 0.54 degree (0.29 degree rms), and over five samples each 0.46 degree at slow and 0.33 degree at fast. The 0.8 mA of the followers is saved. The tank now sees about 19 fF and 6 kohm a side at 4.1 GHz (fundamental of the measured current at tt); the follower version was not measured this way.
