# Tail current lost to base current on vbn

## Seen
In the first iq bench, vbn came from one diode-connected unit tail fed through 14.4 kohm of rppd. At the slow corner the units carried about 70 uA instead of about 91 uA, and iqdiv drew 2.80 mA instead of about 3.6 mA.

## Cause
The iq bench puts 116 unit bases on vbn (iqdiv 36, div2 12, dummy 12, two outbufs 56). npn13G2 beta near 80 uA is about 800 at typical and 267 at hbt_wcs and 125 C, so the bases draw about 43 uA, half of what the single fixture supplies.

## Fix
The bench fixture is now ten diode-connected unit tails in parallel, fed at 1 mA, so the base current costs a few percent (benches/decks/cml_iq.sp). The bias block must hold vbn against at least 50 uA of base current at the slow corner for these blocks alone, before the dco tail is counted.
