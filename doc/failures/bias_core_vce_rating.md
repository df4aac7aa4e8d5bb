# Bias core transistors over their Vce rating at fast

## Seen
In the clean-clone CI of commit 913bf4a (2026-12-23), stopped before its verdict, the loop bench's transistor runs at fast gave an ip_rating_margin of -0.269 V at the bias cell's q5: 1.669 V from collector to emitter against the 1.4 V of an npn13G2. q5 is the transistor that copies the core's delta-Vbe onto r7 for vbd.

## Cause
q5's collector sat one PMOS diode below vcc (2.625 V at fast) and its emitter about 70 mV above ground. The core's q2 stood the same way and read 1.55 V in a DC run of the cell at fast and -40 C, which the loop bench had not reported because bbpd's latch was the worse device.

## Fix
An rppd of about 11 kOhm (r12 and r13) now sits between each PMOS diode and the collector of q2 and of q5. In DC runs of the cell with 150 unit tails on vbn and 60 on vbd, q5 reads 1.244 V at fast and -40 C and q2 1.004 V, and no transistor of the cell exceeds 1.37 V at tt, slow and fast at either temperature end. The unit tail currents moved by less than 0.4 %, and the cell still starts in both supply orders in 1.55 us (benches/decks/cmos_bias.sp at tt).

The resistors were taken back once with the dco tail on vbd and came back with it (`iq_slow_mismatch.md`).
