# Fine tail cannot be read against its own run's end

## Seen
The coarse settling figure is now read against the settled end of the same run, with no twin. The same form for fine_tail_pct, a fine-bank transient of 11 ns whose last 2 ns serve as the settled end, reads a share near zero for every carry.

## Cause
The fine bank's inner node fxh carries about 32 pF and is fed through about 21 kOhm, a pole near 0.66 us. The part of a step that arrives late arrives with that pole, so 8 to 10 ns after the change less than 2 % of it has come, and the run's own end still lacks nearly all of it. A share taken against that end would read low and pass falsely. A run long enough for its own end to settle would be some 3 us at 5 ps steps, about 300 times the present deck.

## Fix
The fine-bank deck keeps the copies that hold each code from the start, because a held copy is the settled end of a moved one. The two carries share one deck of five copies driven from one source: one steps 1023 to 1024, one steps 1024 to 1025, and three hold 1023, 1024 and 1025. The earlier two decks of three copies each held 1024 twice. Driven at the same 4.0043 GHz and 0.342 V as before (tt, 125 C), the deck took 41 s of CPU against 64 s for the two decks, and gave +0.773 % and +0.420 % against +0.778 % and +0.421 %.

That drive was a swing blended linearly along the coarse code, 6 to 8 % below the settled swing at band 16 (0.490 V against 0.522 V at slow and -40 C). The drive now comes from a 4 ns run of the loaded tank at band 16 and fine 1024, and the share moves with it: at slow and -40 C a drive 3 % above the settled swing read 1.010 % against 1.054 % for the old drive.
