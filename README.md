# aegquadclock

aegquadclock is a 4.0 GHz LC phase-locked loop in IHP SG13G2 that gives 2.0 GHz I and Q clocks to the DQ and DQS paths of a 4 Gb/s DRAM interface. A bang-bang digital loop locks an npn13G2 LC oscillator to a 125 MHz reference through a fixed divide-by-32. A CML divide-by-two makes the quadrature clocks, so the quarter-cycle shift of the strobe comes from divider symmetry. A dummy divider on Q matches the load that the feedback divider puts on I.

```
 ref_in 125 MHz --> refbuf --> ref_clk ---------------+--> logic (loop filter; sequencer to come)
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

RESULTS_TABLE

Every figure is from the schematics with estimated wire loads, and from the `signoff run` named below the table. The loop figures use the specification's two-run form, because one time step of the whole transistor loop costs about 20 ms of CPU and a tracking settling run would take some 7 hours a corner (see `doc/loop_swaps.md`). Rows that are not met or not built yet are listed with their reasons in `signoff/pending`, which CI prints.

## Running it

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with the kit's OSDI models, xschem, Icarus Verilog, Yosys with read_slang, Python 3.10 or newer, and `signoff`, the project's sign-off tool. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

Set up and run the closed transistor loop at typical:

```
make all && make loop
```

Run the tests:

```
python3 -m pytest -q
```

`bash .ci/run` installs what the project uses, builds everything from source, runs the tests and then `signoff run signoff/aegquadclock.toml` over every corner.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem schematics of the leaf blocks, one block a file |
| `spice/` | the coil model and `pll_core`, which joins the blocks |
| `rtl/` | the loop filter in SystemVerilog and its co-simulation wrapper |
| `benches/` | the tuning, blocks and loop benches and the plain ngspice decks |
| `python/aegquadclock/` | the loop model, the edge extractors and the measurement code |
| `tests/` | pytest cases; inputs written here are in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the datasheet, the design review table and notes on design failures |
