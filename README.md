# aegquadclock

aegquadclock is a 4.0 GHz LC phase-locked loop in IHP SG13G2 that gives 2.0 GHz I and Q clocks to the DQ and DQS paths of a 4 Gb/s DRAM interface. A bang-bang digital loop locks an npn13G2 LC oscillator to a 125 MHz reference through a fixed divide-by-32. A CML divide-by-two makes the quadrature clocks, so the quarter-cycle shift of the strobe comes from divider symmetry. A dummy divider on Q matches the load that the feedback divider puts on I.

```
 ref_in 125 MHz --> refbuf --> ref_clk ---------------+--> pll_logic (sequencer, counter, PI filter, registers)
                                                      |        | coarse[4:0]  fine[10:0]
                                                      v        v  (codebuf: kit buffers)
                               fb --> bbpd --> early -+     dco 3.90-4.10 GHz (vcc 2.5 V) + coil
                                ^                              | tank
      state[3:0] <----------  div8 <-- c2c <-- div2 <-- I <-- iqdiv --> Q --> dummy
                            (1 GHz, CMOS)  (1 GHz CML) |              |
                                                       v              v
                                               outbuf -> clk_i    outbuf -> clk_q   (0.3 pF each pin)
```

## Results

The table follows the results table of the datasheet (`doc/datasheet.md`), which gives every figure by corner. The margin is to the limit at the worst corner, and a negative margin is a miss. Every figure is from the clean-clone CI of ba0b645, 2026-12-24, whose circuits are the present ones, except the I-to-Q error over 40 samples, from `make iq-samples` on the same circuits. The clean-clone CI of bb8e01a, on the same circuits, gave the same judged figures and SIGNOFF OPEN with every failing row pending, and SIGNOFF PASS for the drawn divider. The quadrature divider is drawn, and every bench that holds it simulates its extraction with the couplings under 0.1 fF grounded. Runs without mismatch merge its identical fingers into one instance, and the mismatch samples keep every finger. The other blocks are simulated from their schematics with estimated wire loads.

| Row | Limit | Worst figure | Margin | Source | Status |
|---|---|---|---|---|---|
| Lowest frequency (range_low) | at most 3.90 GHz | 3.812 GHz (fast, -40 C) | 0.088 GHz | extracted divider, tuning bench | met |
| Highest frequency (range_high) | at least 4.10 GHz | 4.242 GHz (slow, 125 C) | 0.142 GHz | the same | met |
| Band overlap (band_overlap) | at least 0.25 step | 3.18 steps (slow, 125 C) | 2.93 steps | the same, bands from the bank's bit sums | met |
| Fine span (fine_span) | at least 2.0 steps | 4.18 steps (slow, 125 C) | 2.18 steps | the same | met |
| Largest fine step (fine_step) | at most 100 kHz | 107.0 kHz (fast, -40 C) | -7.0 kHz | the same | pending |
| Tank rating margin (tank_rating) | at least 0 V | 0.017 V (slow, 125 C) | 0.017 V | the same | met |
| Fine headroom (project row) | at least 0 steps | 0.16 step (slow, 125 C) | 0.16 step | the same | met |
| Fine tail (project row) | at most 1 % | 1.008 % (slow, -40 C), 1.000 % (slow, 125 C) | -0.008 % | the same, fine-bank transient | pending |
| Coarse settling (project row) | at most 100 ns | 23.0 ns (slow, 125 C) | 77.0 ns | the same, both directions | met |
| Swing at iqdiv (project row) | at least 0.3 V | 0.392 V (slow, -40 C) | 0.092 V | the same | met |
| div8 join from 16 start states (project row) | at most 5 clocks | 5 clocks | 0 | schematics, div8 bench at each corner | met |
| Lock at typical (lock_tt) | locked | locked |  | extracted divider, loop bench in the two-run form at tt | met |
| Lock at every corner (lock_corners) | locked | locked at tt, slow and fast |  | the same, at 5 ps at every corner | met |
| Model agreement (model_agreement) | at most 20 % | 15.1 % (slow) | 4.9 % | the same, 5.8 % at tt and 6.4 % at fast, the model on the bank's measured steps around the lock code | met |
| Device ratings of the IP (project row) | at least 0 V | -0.183 V (fast), bbpd's kit NOR latch | -0.183 V | the same runs | pending |
| Deterministic jitter at slow (dj_slow) | at most 6 ps | 0.308 ps | 5.69 ps | extracted divider, the loop bench's 64-cycle jitter run in lock at slow | met |
| Power at typical (power) | at most 50 mW | 42.9 mW without the logic. With the routed logic 51.4 mW (inputs held) to 64.3 mW (10 % input activity), so the whole PLL misses 50 mW with the logic | 7.1 mW without the logic, -14.3 mW at 10 % input activity | extracted divider, loop bench's transistor runs at tt, and OpenSTA on the routed logic | pending |
| Power of the logic (project row) | at most 2 mW | 8.41 mW with inputs held | -6.41 mW | OpenSTA on the routed and extracted logic, flow in the same CI | pending |
| Cold start to lock (lock_time) | at most 60 us | 36.8 us (fast) | 23.2 us | model with the logic in Icarus, fitted on the extracted divider, blocks bench | met |
| Tracking bandwidth (bandwidth) | 1.4 to 2.6 MHz | 1.45 MHz (slow), 2.47 MHz (fast) | 0.05 MHz | model, the same blocks runs | met |
| Bandwidth within 15 % (stretch) | 1.7 to 2.3 MHz | 1.45 MHz (slow) | -0.25 MHz | model, the same blocks runs | printed, gates nothing |
| Jitter peaking (peaking) | at most 1.0 dB | 0.79 dB (slow) | 0.21 dB | model, the same blocks runs | met |
| Acquisition gear (project row) | 3.6 to 4.4 | 3.57 (slow) | -0.03 | model, the same blocks runs | pending |
| Integrated jitter of I (jitter) | at most 2.0 ps rms at tt | 0.176 ps (estimate) | 1.824 ps | .noise and impulse sensitivity on the extracted divider with the model, the same blocks run at tt | met |
| Jitter of 1.5 ps (stretch) | at most 1.5 ps rms at tt | 0.176 ps (estimate) | 1.324 ps | the same | met, gates nothing |
| I-to-Q error (iq_error) | at most 2.0 deg | 1.200 deg at slow, over CI's ten and over 40 samples; 1.355 deg over 40 at tt and 125 C | 0.645 deg | extracted divider with every finger, iq bench over ten samples at each corner in CI and over 40 with `make iq-samples` | met |
| Duty cycle (duty_low, duty_high) | 48 to 52 % | 49.847 % (slow) to 50.059 % (slow) | 1.847 % | the same | met |
| Monitor error (monitor) | at most 2.5 deg | 2.277 deg (slow) | 0.223 deg | schematic monitor on a tank replica and the extracted divider, monitor bench at each corner | met (1.627 at tt, 1.228 at fast) |
| Monitor in pll_core (project row) | built | not joined |  | the whole cell's operating point does not converge | pending |
| Logic bench (logic_bench) | no failed case | 0 of 28 failed |  | logic bench, Icarus and cocotb | met |
| Reset test (logic_reset) | no unknown output | 0 |  | logic bench, Icarus | met |
| Setup slack of the routed logic (flow_setup) | at least 0 ns | 0.193 ns (slow) | 0.193 ns | flow bench, stock OpenROAD flow with metal and Activ fill, routed and extracted | met |
| Hold slack of the routed logic (flow_hold) | at least 0 ns | 0.113 ns (fast) | 0.113 ns | the same | met |
| Routing and DRC violations (flow_violations) | none | 0 |  | the same | met |

The loop figures use the specification's two-run form, because one time step of the whole transistor loop costs about 20 ms of CPU and a tracking settling run would take some 7 hours a corner (see `doc/loop_swaps.md`). The loop bench runs at 5 ps at every corner. The halving study of the time step at tt, slow and fast found no corner where the pair's per-cycle response holds within 10 % of its RMS from 5 to 2.5 ps, because the two steps make different decisions, so it stays pending (`doc/loop_swaps.md`). Rows that are not met or not built yet are listed with their reasons in `signoff/pending`, which CI prints. `make plots` draws the datasheet's plots from the logs of a signoff run (`doc/plots/README.md`). `doc/open_rows.md` lists every open row with its best figure and the attempts on record, and no release run (`signoff run signoff/aegquadclock.toml --release`) has been made.

## Running it

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with the kit's OSDI models, xschem, Icarus Verilog, Yosys with read_slang, OpenROAD-flow-scripts (`$FLOW_HOME`) with OpenROAD and KLayout, Python 3.10 or newer with numpy, numba and cocotb, and matplotlib for the tests and plots (installed from `pyproject.toml`), and `signoff`, the project's sign-off tool. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

Set up and run the closed transistor loop at typical:

```
make all && make loop
```

Run the logic bench (the logic in Icarus under cocotb around the model) and the corner crossings, which stay outside CI:

```
python3 benches/logic.py
make crossings
```

Draw the datasheet's plots from the logs of a finished `signoff run`:

```
make plots
```

Run the tests:

```
python3 -m pytest -q
```

`bash .ci/run` installs what the project uses, builds everything from source, starts the logic's OpenROAD flow, runs the tests and then `signoff run signoff/aegquadclock.toml` over every corner, with `signoff run signoff/quadrature_divider.toml` (DRC, LVS and the extracted divider) beside it. It sizes its runs from the machine's core count. The clean-clone CI of commit 3aa8cd2 took 29.7 minutes and 172.2 core-minutes on 8 cores, and that of 81ca184, alone on the machine with the same figures, 30.9 minutes and 182.0 core-minutes. The clean-clone CI of aab387f (2026-12-23, with the shared lock beside it), with the same circuits and figures, took 29.2 minutes and 176.4 core-minutes, while that of 3ab4d5d earlier the same day took 37.6 minutes and 230.0 core-minutes, over the 200 that CI may spend, because every bench ran 10 to 40 % slower on the machine then. The clean-clone CI of b613715 later that day, with the same circuits and figures, took 72.5 minutes and 428.3 core-minutes on a slower machine, and that cost is listed as pending. The datasheet's bench cost section says where the time goes.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem schematics of the leaf blocks, one block a file |
| `layout/` | the script that draws the quadrature divider (iqdiv with the feedback and dummy div2) as a GDS, described in `doc/layout.md` |
| `spice/` | the coil model and `pll_core`, which joins the blocks |
| `rtl/` | pll_logic in SystemVerilog, one part a file, and the loop bench's co-simulation wrapper |
| `benches/` | the tuning, blocks, loop, iq, monitor, div8, flow and logic benches, the drawn divider's quadrature bench, the crossings runner and the plain ngspice decks |
| `python/aegquadclock/` | the loop model, the plant for cocotb, the fit, noise and rating measurements and the edge extractors |
| `tests/` | pytest cases, the cocotb cases of the logic bench, and the planted faults in `tests/faults/`; inputs written here are in `tests/cases/` |
| `signoff/` | the sign-off configurations (the models configuration and the drawn divider's analog one), the locked limits and the pending list |
| `doc/` | the datasheet, pages on the oscillator, div8, logic, model, blocks bench, loop bench, iq bench, monitor, layout, flow and crossings, the design review table, notes on design failures and the plots |
