# Loop bench: div8's state at the operating point

## Seen
In the signoff run of .ci/run on a clean clone (2026-12-20), the loop bench stopped at tt with "the detector behind div8 does not decide early and late at the ends of its search". After that deck was mended, the two transistor runs at tt started 1998 ps from the reference they were placed against, the codes parted the wrong way, and locked was 0.

## Cause
div8 is now drawn from pass-gate flip-flops whose latches are symmetric. The operating point of each deck left every latch at whatever state the solver settled on, and that state differed between the free-running deck that places the reference and the decks that use the placement, and between the anchor run and the transistor runs. fb then moved by whole 1 GHz cycles from one run to the next. The kit flip-flops that div8 had before settled the same way in every run, so the loop bench had never set the state.

## Fix
Every deck of the loop bench that holds div8 starts it in state 0000 with its slaves holding (`divider_start` in benches/loop.py). The detector deck behind div8 then flips at 47.4 ps at tt, and the loop bench was run again at every corner (`signoff sim`, 2026-12-20).
