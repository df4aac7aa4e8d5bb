# Stopped oscillator reads as on target

## Seen
With the oscillator held off in the plant testbench, the counter returned exactly 1024 for every 128-cycle gate, which is the target that the start check of "within 25 %" accepts.

## Cause
The counter adds 8 plus the wrapped difference of successive div8 states each reference cycle. An oscillator that does not run leaves the state unchanged, so every cycle adds exactly 8, the same as an oscillator at exactly 32 times the reference.

## Attempts
A first check ran at coarse 0 and fine 0 only and needed the count to be at least 8 away from 1024. At the highest reference (128.1 MHz, a target of 4.099 GHz) an oscillator whose range just reaches 4.10 GHz would count within 8 of 1024 there and be flagged as never started.

## Fix
The start check counts at the top (coarse 0, fine 0) and the bottom (coarse 31, fine 2047) of the range in turn. It passes when two successive counts lie within 25 % of 1024 and the top one exceeds the bottom one by at least 16. The two ends lie at least 200 MHz (about 51 counts) apart, while a stopped oscillator reads 1024 at both. tests/test_logic_counter.py holds the stopped reading at 1024. tests/test_logic_sequence.py shows that an oscillator which never starts raises osc_fail and cal_fail with the codes at 16 and 1024, and that one whose top sits exactly on the target starts, which the first check failed.
