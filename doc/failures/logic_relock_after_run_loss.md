# Relock after a run loss

## Seen
The logic bench's F7 cases failed. After a 1 MHz frequency step in tracking the loop dropped lock and took 202 us to lock again, and after a 5 ns reference step it had not locked again within 60 us.

## Cause
A run of more than 512 equal decisions in tracking, or more than 64 in acquisition, sent the sequencer back to the acquisition gear. That gear is four times the tracking bandwidth and has no large proportional step, so from a phase error of nanoseconds it circles around lock. The model gives 224 us and 274 us for the same two cases with the acquisition gear alone.

## Fix
A run loss now goes back through the pull-in stages from stage 0, with the 64-decision loss test off, and then through the acquisition gear. The integral is kept, so the preset from calibration is not loaded again. The logic bench (benches/logic.py, run on the RTL with the typical plant) then relocks in 13.6 us after the 1 MHz step and in 22.6 us after the 5 ns step, and every one of its 21 cases passes.
