# bbpd: kit NAND latch over the thin-oxide rating

## Seen
The rating check over every device of the IP in the loop bench's transistor runs finds its least margin inside bbpd's output latch: xpll.xbbpd.x2.xp1 sees 1.43 V drain to source at tt and 1.50 V at fast, against the 1.32 V thin-oxide rating (signoff sim of the loop bench at tt and the trial run at fast, 2026-12-20).

## Cause
The latch is built from the kit's NAND cells. Their series stack node floats while both devices of the stack are off, and the sense amplifier's fast edges couple onto it through the gate overlap, as they did in div8's kit flip-flops (doc/failures/div8_flop_rating.md).

## Fix
Not done. The latch must be drawn from devices with no floating stack node, as div8's flip-flops now are. The ip_rating_margin row stays open until then.
