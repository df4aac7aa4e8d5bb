# Transistor pair parted by its own breakpoints

## Seen
The two closed transistor runs of the loop bench, stepped +20 and -20 ps at the same reference edge, took 32292 and 32280 time points at tt (`signoff sim` at tt, 5 ps steps, before the decks below). Their time vectors parted 128 ps before the step edge, and the half difference of their tank crossings was 2.6 fs at the first crossing after the step and reached -5.5 fs before the first code change, although no node that could carry the step to the tank had moved. At fast the same effect took the response to 0.024 ps against the model's 0.354 ps (`loop_model_agreement_fast.md`).

## Cause
Each deck's reference is a PWL source, and each corner of a PWL is a breakpoint. The stepped edges of the +20 ps run and of the -20 ps run are 40 ps apart, so trap took different steps in the two runs from the first stepped edge on. Trap's frequency error depends on the step, so the tanks parted on numerical grounds alone.

## Fix
Each deck of the pair (`benches/decks/loop_pair.sp`) carries the other run's stepped edges on a second PWL source that drives only a resistor, so both decks hold the same breakpoints. At tt the time vectors of the two runs are now equal up to 8.21 ns after the step edge, where the logic's first output event differs between them (the later reference clocks the logic 40 ps later). The half difference of the tank crossings is exactly 0 fs for the first two reference cycles after the step, and the time points differ by 15 (27610 and 27595), all of them after that event.

Once the logic has acted the runs differ as circuits, and their steps may differ. At tt the fine code dithers between 1055 and 1056 there, a carry that switches six bank bits, and the two runs switch it 40 ps apart. That gives a phase kick of -44 fs for one cycle in the third cycle after the step, which is physical and is the same in the model's terms as a quiet-cycle difference. The sign test still passes with margin (the response ends at 385 fs against three times 44 fs).
