# Plant phase error after many slips

## Seen
In the first cold starts of the logic around the plant, every pull-in stage ran to its 1024-cycle limit. The plant's phase error jumped by about 350 ps in one reference cycle whenever the fine code moved by 150 LSB, which a 4 GHz tank cannot do.

## Cause
During band search the tank runs far off frequency and fb slips hundreds of reference periods, so the oscillator's phase advance grows to hundreds of cycles. The plant, like the model, divided the whole advance by the present frequency. A 0.2 % change of frequency then moved the computed edge by 0.2 % of 170 ns.

## Fix
The plant and `model.run_loop` now time the nearest fb edge from the phase advance modulo 32 oscillator cycles and add the whole periods apart. `tests/test_plant.py` (`test_phase_after_many_slips`) slips 68 periods on a band 6 steps off, returns to the lock code and holds the move per cycle under 25 ps. With the old timing it reads 17.9 ns. After the fix the cold starts at 121.9, 125 and 128.1 MHz lock in 31 to 35 us.
