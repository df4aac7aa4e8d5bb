# Fine bank carries wide with the code buffers on the gates

## Seen
With the MOS capacitor gates driven straight from the sg13g2_buf_2 code buffers, the 1023 to 1024 step in band 0 was 107 kHz against a 59 kHz LSB (tt, 25 C, 4.2 GHz). With ideal drivers in place of the buffers it was 53 kHz.

## Cause
Both tank sides of a bit share one gate line, so the line carries the common-mode ripple at twice the oscillator frequency. A buffer holds a small bit's line at ground for that ripple while the 2048 gates of the top bit float it, so the large-signal weight of a unit depends on which bit it belongs to.

## Fix
Each fine bit now has its own inverter inside the dco, sized with the same m as its capacitors, so every line presents the same impedance per unit. The MOS capacitors sit with their gates on the shared inner node and their channels on the inverter outputs. The carries now follow the local LSB (75.7 kHz worst at tt and 125 C against a 75.5 kHz first LSB, tuning bench).
