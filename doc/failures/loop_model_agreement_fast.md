# Model agreement at fast

## Seen
At the fast corner the transistor loop answers the 20 ps reference step by more than the model predicts, so model_error_pct misses its limit of 20 %. Three loop bench runs at fast are on record, each after a design change that was not aimed at this row (schematics, signoff sim of the loop bench, 2026-12-20).

| Run | Design | Transistor response after 12 cycles | Model | model_error_pct |
|---|---|---|---|---|
| 1 | first fine banks, kit NOR latch in bbpd | | | 11.5 % |
| 2 | present fine banks with split inner nodes, kit NOR latch | 0.417 ps | 0.353 ps | 20.8 % |
| 3 | present banks, bbpd latch without a series stack (not kept) | 0.558 ps | 0.353 ps | 40.5 % |
| 4 | run 2 with the drawn divider's extraction in place of the iqdiv, div2 and dummy schematics (commit 876936d, 2026-12-21) | 0.153 ps | 0.354 ps | 266 % |
| 5 | run 4 with the extraction's couplings under 0.1 fF grounded and its fingers merged (clean-clone CI of f6847f1, 2026-12-21) | 0.024 ps | 0.354 ps | 449 %, and the sign test failed, so lock_corners read 0 |
| 6 | run 5 at 2.5 ps in place of 5 ps (`LOOP_STEP=2.5e-12 signoff sim` at fast on f6847f1, 2026-12-21) | 0.391 ps | 0.354 ps | 16.2 %, met |

## Cause
The time step. In run 5 the tank's half difference moved by about -9 fs at each of fb's edges from the step on, before the codes parted six cycles later: -0.018 and -0.037 ps in the first two cycles, so the sign test (the last response above three times the largest quiet one) failed. None of the nodes that could carry the step to the tank moved: the code lines were equal in both runs until the codes parted, and the averages of the bias, fine-bank and code-buffer nodes differed by at most 10 uV. The runs did differ in their time points: after the step the plus run took 47 more than the minus run at fast (32385 against 32338), 12 more at tt and 3 more at slow, in the order of the quiet responses at the three corners (-0.037, -0.005 and +0.002 ps in the raw difference). Trap reads the tank low by about (2 pi / N)^2 / 12 at N steps a cycle (design review G3), so two runs that step differently also run at slightly different frequencies, and at 5 ps the difference is of the order of the loop's own proportional step at fast. At 2.5 ps (run 6) the two runs took 64247 and 64253 points, the quiet responses were -0.002 ps, and the response rose in the bang-bang staircase that the model predicts, one cycle ahead of it.

## Fix
The loop bench runs at 2.5 ps at fast, in every run of the corner's chain (sweep, anchor, flip point and the pair), since codes found at one step walk off lock at another. tt and slow stay at 5 ps, where the time points of the pair differ by 12 and 3. The fast corner's loop bench then takes about twice the CPU. model_agreement is met at every corner on the present design: 18.3 % at tt, 6.8 % at slow and 16.2 % at fast in the clean-clone CI of c73c3fa, where the fast corner ran at 2.5 ps (12.8 % and 13.5 % at tt and slow in the CI of f6847f1, and 16.2 % at fast in run 6). At fast the transistor response runs one cycle ahead of the model's, which is most of the 16.2 %, and the cause of that one-cycle advance is not known.

## Local steps of the bank
### Seen
With the dco's tail on vbd and two units a clock transistor in iqdiv, model_error_pct read 26.7 % at fast in the clean-clone CI of a9f542f and 24.1 % in a `signoff sim` of the loop bench at fast on the same circuits (2026-12-23), against 8.4 % in the CI of 3aa8cd2. The lock code was 982.54 in band 24. The pair's fine codes dithered between 982 and 983, and the transistors' response (0.310 ps after 12 cycles) fell short of the model's (0.356 ps) by about one step of its staircase.

### Cause
The model ran on the quadratic through fine 512, 1024 and 1536, whose slope at the lock code is 59.4 kHz a code. Code 982 to 983 switches the LSB alone. Oscillator runs of the loop bench's own deck at fine 981 to 984, all from the sweep's start at fine 1024, read steps of 52.2, 51.4 and 57.4 kHz, so the pair's one switching code moved the tank by 0.86 of the quadratic's step. The bank's own steps differ from its mean slope by the way a code switches its units (the LSB alone, or a carry through several bits; the fine_step row's largest step is a carry). At tt in the CI of 3aa8cd2 the pair dithered across 1055 to 1056, a carry through six bits, so which code the loop locks on decides how far the model's curve is from the bank.

### Fix
The bench measures the codes from one below the anchored lock code to two above it, on four more oscillator runs of 20 ns, and the model's fine curve carries those measured steps in place of the quadratic's (`loopbench.local_table`). The modulator holds every code of the pair within them, and the bench fails a pair that leaves them. The logic's gains and the settling run's behavioural oscillator keep the quadratic. The bench prints the model on the quadratic alone as model_error_quadratic_pct. On the same circuits, `signoff sim` of the loop bench (2026-12-23):

| Corner | Lock code | Measured steps | Quadratic's slope | model_error_pct | on the quadratic alone |
|---|---|---|---|---|---|
| fast | 982.54 | 52.20, 51.37, 57.43 kHz | 59.40 kHz | 11.1 % | 24.1 % |
| tt | 988.97 | 54.42, 54.48, 54.61 kHz | 55.08 kHz | 15.1 % | 14.9 % |

The four runs took 64 s of wall time at fast and 54 s at tt, two at a time.

With four units a clock transistor in iqdiv (clean-clone CI of ba0b645, 2026-12-24) the lock codes moved and model_error_pct read 5.8 %, 15.1 % and 6.4 % at tt, slow and fast, against 8.5 %, 18.6 % and 4.8 % on the quadratic alone.
