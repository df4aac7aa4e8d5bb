# Bias core transistors over their Vce rating at fast

## Seen
In the clean-clone CI of commit 913bf4a (2026-12-23), stopped before its verdict, the loop bench's transistor runs at fast gave an ip_rating_margin of -0.269 V at the bias cell's q5: 1.669 V from collector to emitter against the 1.4 V of an npn13G2. q5 belonged to vbd, the dco tail bias of that commit, and copied the core's delta-Vbe onto its own resistor.

## Cause
q5's collector sat one PMOS diode below vcc (2.625 V at fast) and its emitter about 70 mV above ground. The core's q2 stands the same way in the present cell and reads 1.55 V in a DC run of the cell at fast and -40 C (150 unit tails on vbn). The loop bench does not report it, because bbpd's latch is the worse device of the IP.

## Fix tried
An rppd of about 11 kOhm between each PMOS diode and the collector of q2 and of q5 (commit a9f542f). In DC runs of the cell, q5 read 1.244 V at fast and -40 C and q2 1.004 V, no transistor of the cell exceeded 1.37 V at tt, slow and fast at either temperature end, the unit tail currents moved by less than 0.4 %, and the cell started in both supply orders in 1.55 us (benches/decks/cmos_bias.sp at tt). That commit was taken back with the dco tail on vbd (`iq_slow_mismatch.md`), so q2 on the present design still reads 1.55 V at fast, and the fix waits on the branch iq-vbd-two-unit.
