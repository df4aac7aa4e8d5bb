# Oscillator banks and tuning bench

## Coarse bank

Each coarse bit switches 2^k units of two 6.2 x 6.2 um cap_cmim with a 48 um thick-oxide nmos between them. The code from the buffers is inverted at vdd, level-shifted to vcc by a thick-oxide cross-coupled pair, and then drives two thick-oxide inverters sized with the bit: one on the switch gates and one on the line that biases the inner nodes through 50 kOhm a unit. An inner node is held at 0 V while its switch is on and at vcc while it is off. Nothing in the bank is pulled up by a static resistor, so the tank reaches its new frequency within tens of nanoseconds.

The tail has 30 unit tails in every band, 8 more with c3 and 15 more with c4, so the lowest band carries the most current. It is biased from the bias cell's vbd output, which copies the core's delta-Vbe onto an rppd resistor, so its current follows absolute temperature: a unit carries 120 uA at tt and 25 C, 99 uA at -40 C and 151 uA at 125 C. The coil and the switches lose Q as they warm, and this keeps the tank near 0.40 V peak differential at slow and 125 C at the lock codes, which iqdiv's clock pairs need to hold the I-to-Q error. The other CML blocks stay on vbn, whose nearly flat current over rsil holds their swing over process.

## Fine bank

Each fine unit is a minimum lv nmos capacitor (0.15 x 0.13 um) behind a 2.6 x 4.0 um cap_cmim on each side, with the channel driven by the bit's own inverter. Bits f0 to f2 share one inner node and f3 to f10 another. The high node is biased from fvb (0.71 vdd) through about 20 kOhm, and the low node is fed from the high node through 10 kOhm, so the charge of a carry nets out within about 2 ns. The coupling capacitor is about 30 times the MOS capacitor: the MOS capacitor sets the LSB, and one unit's charge moves the inner node too little to matter.

## Tuning bench

`benches/tuning.py` runs the oscillator with its coil, code buffers and its real load: the drawn quadrature divider, both outbufs with 0.3 pF on each output pin, and both c2c converters, each loaded by a kit capacitor of div8's 11 fF clock input. vbn comes from a fixture of twenty diode-connected unit tails fed at 2 mA, and the dco's tail from the bias cell's vbd. The bench runs two deck files, which you can also run by hand from the repository root with the kit's .spiceinit in the working folder:

| Deck | Circuit | Parameters the bench sets |
|---|---|---|
| `benches/decks/tuning_tank.sp` | the loaded oscillator at one code, or across one code change | coarse, fine, next_coarse, next_fine, change, kick, and the slow nodes fvb, fxh, fyh, fxl, fyl and vbb |
| `benches/decks/tuning_bank.sp` | five unloaded oscillators driven from one source, for the fine bank's transient | coarse, first, second, third, change, frequency, swing, and the same slow nodes |

The bench replaces each deck's corner block with the run's header and netlists and writes the runs of its .control block. The first run of a deck takes its values from the .param lines. Every later run sets its code sources and kick in place with alter, so that its operating point starts from the run before, and keeps the deck's slow-node values. A reset before each run would restart every operating point from zero, which took 42.0 s of CPU against 39.7 s on a deck of eight carries (tt, 125 C). The tank decks use ngspice's default solver. KLU saved about 10 % of a deck's CPU, but its operating point failed at slow and 125 C on a few codes (failure note "KLU loses the tank deck's operating point at slow"). The bank deck keeps KLU.

The bench measures, at one corner and temperature:

| Figure | How it is measured |
|---|---|
| fmin_ghz, fmax_ghz, overlap_steps, fine_span_steps | coarse codes 0, 1, 2, 3, 4, 7, 8, 15, 16, 23, 24, 27 and 31 at fine 0 and 2047, direct runs with a 1.2 ns window; every other band from the sum of its bits |
| fine_step_khz | every carry in band 0, with a 1.4 ns window, and 1023 again after its neighbours |
| rating_margin_v | every device on the tank over the last nanosecond of the four corner runs (bands 0 and 31, fine 0 and 2047, 4 ns each) |
| drift_steps, headroom_steps | the codes nearest 3.9, 4.0 and 4.1 GHz at fine 1024, at -40 and 125 C |
| tank_swing_v | least peak-to-peak swing of ip, in, qp and qn over the last 1.5 ns of the corner runs |
| coarse_settle_ns | coarse 16 to 15 and 15 to 16 at fine 1024, each against its own settled end |
| fine_tail_pct | fine-bank transient, 1023 to 1024 and 1024 to 1025 |

### Bands from the bank's bit capacitances

Each coarse bit adds its own capacitance, and so its own share of 1/f^2. The top bits c3 and c4 also add tail current, and the swing that comes with it moves the tank by more than their capacitance does, so the four codes that share c3 and c4 form a tail group (0 to 7, 8 to 15, 16 to 23, 24 to 31). A band is its group's base code plus the shares of 1/f^2 that codes 1, 2 and 4 add to code 0, scaled so that the group's top code (7, 15, 23 or 31) is met exactly. The bench simulates every base and top, codes 1, 2 and 4, and codes 3 and 27, which are compared with their sums. It fails when either misses by more than 0.02 coarse step (the local step of the summed bands), and it prints the worst miss. Both ends of the range, band 0 at fine 0 and band 31 at fine 2047, are direct runs.

Over all 32 direct bands this sum lies within 0.013 step of every band (tt and 125 C, fast and -40 C). A plain sum of the five bits missed by up to 0.13 step (failure note "Bands from the sum of all five bits miss where the tail current steps"). `python/aegquadclock/bands.py` holds the sum, so that other benches can take their bands the same way.

### Start of each run

Each run starts from its operating point with a 21 ps charge kick across the tank, sized for the settled swing of its code. The bench first runs the four corner codes and band 16 at fine 1024 for 4 ns each from a fixed kick, and takes from them the swing, the frequency and the slow nodes' averages over whole tank cycles. For any other code it takes 1/f^2 as linear along the coarse code, the swing as the tail's unit count times a conductance that goes as a power of the frequency, and every value as linear along the fine code. The kick is 0.94 of that swing times the tank capacitance, and the slow nodes are set by .ic to the blended averages. The drift runs at the other temperature end set their slow nodes from their own operating point.

A swing 1 % off its settled value moves the tank by about 45 ppm for the first nanosecond, so the frequency windows start 0.8 ns after the kick, where the error was at most 42 ppm at tt and 125 C and 49 ppm at fast and -40 C (0.01 coarse step). The slow bias nodes settle within a few millivolts of their operating point and hardly move the tank (failure note "Tank frequency moves for 2 ns after the start of every tuning run"). Every deck prints the time it spends before its window, and the bench prints each deck's time before its window and its length before the deck runs.

### Settling

The settling runs change the code 2 ns after the start and run 40 ns beyond it. The step is the frequency before the change (from 0.8 to 2 ns) against the run's last 4 ns, and the figure is the time until the tank stays within 0.05 of that step, the worse of the two directions. The run fails if any 1 ns window of its last 10 ns lies more than a quarter of that tolerance from its end, so a tail too slow for the run cannot read short.

The fine tail comes from the bank deck, in which five oscillators at coarse 16 are driven at the frequency and swing that the loaded tank settles to at band 16 and fine 1024 in the first stage. One steps 1023 to 1024 and one 1024 to 1025, 1.5 ns after the start, and three hold 1023, 1024 and 1025. The capacitance of each is taken cycle by cycle from the drive current, and the share of the step still to come is averaged from 8 to 10 ns after the change. The held copies are the settled ends, because the inner node's pole near 0.66 us leaves the moved copies far from their own end within any affordable run (failure note "Fine tail cannot be read against its own run's end").

### Recorded sweeps

Two make targets run outside CI on the header and netlists of a finished tuning run (SWEEP_RUN, by default the run at tt and 125 C):

| Target | Runs | Prints |
|---|---|---|
| `make band-sweep` | all 32 bands at fine 0 and 2047 and every fine carry of band 0, each a direct run | each band's miss from the sum of its bits, the largest fine step |
| `make settling-sweep` | every coarse transition both ways at fine 1024, each against its own end, and every fine carry of band 0 beside a twin | each settling time and the frequency still to come one reference cycle after each carry |

`make band-sweep` was run once at each corner on the header and netlists of the clean-clone CI of commit 0321967 (2026-12-22), with the tank decks on the default solver:

| Run | Worst miss from the sum of its bits, fine 0 | fine 2047 | Largest fine step | CPU |
|---|---|---|---|---|
| tt, 125 C | 0.0020 step | 0.0031 step | 83.8 kHz | 242 s |
| slow, 125 C | 0.0015 step | 0.0012 step | 69.2 kHz | 224 s |
| fast, -40 C | 0.0098 step | 0.0125 step | 107.8 kHz | 274 s |

Every band lies within 0.013 step of its sum, against the bench's limit of 0.02 on its checked codes, and the largest fine step is the one that CI's carries give. Two earlier sweeps at slow and 125 C failed: on KLU the operating point of coarse 21 and 22 at fine 0 was not found (failure note "KLU loses the tank deck's operating point at slow"). An earlier sweep at fast and -40 C with the plain sum of all five bits missed by up to 0.135 step. `make settling-sweep` has not been run.

## Results

The figures below come from `signoff sim signoff/aegquadclock.toml tuning --corner CORNER --at temp=T` on 2026-12-22 (drawn divider's extraction, c2c loaded by div8's input capacitance), each beside the previous bench on the same design. The previous bench ran in signoff at tt and 125 C, and outside signoff on the header and netlists of the signoff run at fast and -40 C and at slow and -40 C. The fast corner runs at 4.5 ps (failure note "Tuning bench stops at fast and 125 C with the real divider load").

| Figure | tt, 125 C before | now | fast, -40 C before | now | slow, -40 C before | now |
|---|---|---|---|---|---|---|
| fmin_ghz | 3.6334 | 3.63315 | 3.82251 | 3.82237 | 3.52194 | 3.52163 |
| fmax_ghz | 4.42393 | 4.42366 | 4.6426 | 4.64241 | 4.29427 | 4.29402 |
| overlap_steps | 4.11315 | 4.10823 | 4.84204 | 4.83951 | 3.30347 | 3.27412 |
| fine_span_steps | 5.11919 | 5.10373 | 6.04979 | 6.03998 | 4.30435 | 4.27779 |
| fine_step_khz | 84.2361 | 83.8168 | 106.519 | 107.804 | 70.7614 | 70.5889 |
| rating_margin_v | 0.119172 | 0.119173 | -0.00550745 | -0.00542854 | 0.0892301 | 0.0892457 |
| drift_steps | 1.50316 | 1.45415 | 1.60859 | 1.61779 | 1.39872 | 1.35311 |
| headroom_steps | 0.456431 | 0.497717 | 0.816309 | 0.802204 | 0.153454 | 0.185782 |
| fine_tail_pct | 0.778326 | 0.778554 | 0.696479 | 0.68092 | 1.05355 | 1.00836 |
| coarse_settle_ns | 20.3 | 20.5 | 16.3 | 16.0 | 22.3 | 22.0 |
| tank_swing_v | 0.599141 | 0.599237 | 0.418014 | 0.418023 | 0.370689 | 0.370653 |

The other three ends ran only with the present bench (same date and design):

| Figure | tt, -40 C | fast, 125 C | slow, 125 C |
|---|---|---|---|
| fmin_ghz | 3.66215 | 3.7948 | 3.49203 |
| fmax_ghz | 4.4571 | 4.61115 | 4.25891 |
| overlap_steps | 4.23215 | 5.23997 | 3.2076 |
| fine_span_steps | 5.23398 | 6.23484 | 4.19525 |
| fine_step_khz | 86.9176 | 102.73 | 69.1927 |
| rating_margin_v | 0.0866301 | 0.0589531 | 0.157886 |
| drift_steps | 1.47482 | 1.56369 | 1.35849 |
| headroom_steps | 0.542174 | 0.953726 | 0.139132 |
| fine_tail_pct | 0.74839 | 0.712855 | 0.997028 |
| coarse_settle_ns | 18.5 | 18 | 23 |
| tank_swing_v | 0.39814 | 0.646717 | 0.54522 |

The fast corner at 125 C ran through at 4.5 ps with no "Timestep too small".

Three changes of method move figures by more than their scatter. The drift codes are now the bands nearest 3.9, 4.0 and 4.1 GHz (19, 14 and 10 at tt and 125 C), where the previous bench's frequency blend, linear in the code, picked bands up to two steps away (21, 16 and 12). The fine-bank deck is now driven at the swing that the loaded tank settles to at band 16 (0.366, 0.885 and 0.522 V at the three corners above) instead of a blend 6 to 8 % lower (0.342, 0.823 and 0.490 V), and the fine tail at slow and -40 C reads 1.008 % against 1.054 %, still above its 1 % limit. At fast and -40 C the largest fine step came at 127 to 128 (107.8 kHz) in this run and at 7 to 8 (106.5 kHz) in the previous one, where 127 to 128 read 104.1 kHz, so a single carry scatters by a few kHz at fast and every carry stays in the bench.

Coarse settling is now the worse of both directions. 16 to 15 settled in 20.5, 16.0 and 22.0 ns and 15 to 16 in 18.0, 15.0 and 20.5 ns at tt and 125 C, fast and -40 C, and slow and -40 C. The codes compared with their sums missed by at most 0.0018, 0.0052 and 0.0030 step.

## Bench run time

The four corner decks and the bank's drive run go first, one run each, because the start kicks, slow-node averages and the bank's drive come from them. The other twelve decks then run side by side, at most four at once, each ngspice process on one thread:

| Decks | Runs |
|---|---|
| bands_0 to bands_3 | the 13 simulated coarse codes at fine 0 and 2047, 2 ns each |
| carries_0 to carries_2 | every carry of band 0, 2.2 ns each, with 1023 again after its neighbours |
| drift_here, drift-40 or drift+125 | the drift codes at both ends, 3.5 ns each |
| settle_16_15, settle_15_16 | one 42 ns run each way |
| bank | the fine-bank transient, five copies for 12 ns |

CPU seconds of the decks (ngspice, user plus system) at tt and 125 C, before and now:

| Cut | Decks before | CPU before | Decks now | CPU now |
|---|---|---|---|---|
| bands from bit capacitances | edges_0 to edges_5, 64 runs | 234 s | bands_0 to bands_3, 26 runs | 83 s |
| settling without twins | settle_coarse and its twin, settle_carry and its twin, msb | 152 s | settle_16_15, settle_15_16 | 94 s |
| one fine-bank deck, 1.5 ns before its window | bank_1023_1024, bank_1024_1025 | 64 s | bank (and its 4 ns drive run) | 37 s (and 7.5 s) |
| KLU | drift_here on the sparse solver | 18.1 s | drift_here on KLU | 16.2 s |

KLU gave the same frequencies within 0.1 ppb. The carries (86 s before, 107 s now over three decks) keep all eleven carries. The whole bench took 598 s of ngspice CPU at tt and 125 C before and 385 s now (10.0 and 6.4 core-minutes), 650 s and 419 s at fast and -40 C, and 554 s and 353 s at slow and -40 C. The other ends took 364 s (tt, -40 C), 453 s (fast, 125 C) and 312 s (slow, 125 C), so the six runs of CI take about 2290 s, or 38 core-minutes. The settling runs, at about 47 s each, are the longest decks.
