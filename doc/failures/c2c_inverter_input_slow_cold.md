# c2c: self-biased inverter input stalls at slow and cold

## Seen
The first c2c coupled the CML input through 20 fF cap_cmim capacitors straight onto inverters biased at their own trip point. At typical its output had a 49.7 % duty cycle, but at ss, 1.14 V and -40 C the inverters passed no clock at all in the first c2c bench.

## Cause
At that corner the NMOS and PMOS thresholds add up to about the supply, so an inverter at its trip point runs in weak inversion (0.5 uA each, against 4 uA at typical). With 0.25 V of signal it cannot slew at 1 GHz.

## Fix
An npn pair on a unit tail now amplifies the CML input to 0.45 V in the vcc domain before the coupling capacitors, so the gain ahead of the CMOS stages does not depend on the MOS corner.
