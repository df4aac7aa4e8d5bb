# Model detector that never wraps

## Seen
After a 1 MHz step in tracking gear the model's phase error reached 6.93 ns against a half reference period of 4 ns, and the loop still pulled in, 66 ppm off over the last 2000 of 20,000 cycles (typical band, sigma 0.35 ps). A circuit whose fb has a 50 % duty cycle slips cycles in the same case.

## Cause
`model.run_loop` compared the unwrapped fb edge time with the detector's offset, so an fb edge 5 ns late still read as late. The real sense amplifier samples fb, which is high for half a period after each rising edge, so that edge reads as 3 ns early.

## Fix
The detector now wraps at half a reference period around its flip point (`model.detect`), and the plant uses the same function. With the wrap, the same step slips 4 periods in 20,000 cycles and stays 210 ppm off (`tests/test_model.py`, `test_large_step_slips_cycles`), while a 0.1 MHz step does not slip. A test with the loop open checks that the decision flips every half slip period.
