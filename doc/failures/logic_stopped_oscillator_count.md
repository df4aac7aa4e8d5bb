# Stopped oscillator reads as on target

## Seen
With the oscillator held off in the plant testbench, the counter returned exactly 1024 for every 128-cycle gate, which is the target that the start check of "within 25 %" accepts.

## Cause
The counter adds 8 plus the wrapped difference of successive div8 states each reference cycle. An oscillator that does not run leaves the state unchanged, so every cycle adds exactly 8, the same as an oscillator at exactly 32 times the reference.

## Fix
The start check runs at coarse 0 and fine 0, the top of the oscillator's range, and needs a count within 25 % of 1024 that is also at least 8 counts away from it. A running oscillator there is at least 2.5 % fast (26 counts), and a stopped one fails. tests/test_logic_counter.py holds the stopped reading at 1024, and tests/test_logic_sequence.py shows that an oscillator which never starts raises osc_fail and cal_fail with the codes at 16 and 1024.
