# iq bench: mismatch moves the tank off 4.0 GHz

## Seen
The iq bench runs every mismatch sample at the loop bench's lock codes, which come from the nominal devices. With the tank's frequency checked against 4.0 GHz, sample 10 at tt read 4.00902 GHz (+2254 ppm) at coarse 15 and fine 1058, beyond the bench's 0.2 %. A plain check therefore fails the bench at tt on a sample whose divider is sound. The ten samples at tt spread from -802 to +2254 ppm at those codes.

## Run
`signoff sim signoff/aegquadclock.toml iq --corner tt -j 2` at commit c80faa7 (2026-12-22), run folder of each sample under `spec/iq/tt_sample_N`.

| Sample 10 at tt | Fine code | Tank | iq_error_deg | CPU (s) |
|---|---|---|---|---|
| lock codes | 1058 | 4.00902 GHz (+2254 ppm) | 0.1407 | 15.7 |
| retuned | 1222 | 4.00024 GHz (+60 ppm) | 0.1427 | 16.0 |

The figure at fine 1058 was read again from that run's raw file with the bench's own measurement.

## Cause
Each sample draws its own mismatch for every kit device of the oscillator, its code buffers and its loads, so its tank sits at its own frequency for the same codes. A loop in lock takes such an offset out with its fine code, and the bench held the nominal codes.

## Fix
A sample whose tank is more than 0.2 % off at the lock codes is run again at the fine code that the loop would choose, the lock code plus the offset over the loop bench's fine gain (55.13 kHz a code at tt), and only that run is judged. A larger code lowers the tank, so sample 10 went from 1058 to 1222 and landed 60 ppm high. Its figure moved by 0.002 degree. One sample in ten needed the retune at tt, at 16.0 s of CPU. Slow and fast were not run with the check.
