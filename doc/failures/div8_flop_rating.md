# div8: kit flip-flops over the thin-oxide rating inside

## Seen
In the oscillator deck of `benches/crossings.py` (schematic, c2c driving div8 at a quarter of the tank frequency), the worst device of div8 saw 1.497 V drain to source at the fast corner (vdd 1.26 V) against the 1.32 V thin-oxide rating. The crossings gave 1.375 V (slow_cold), 1.427 V (ss_bcs_passives) and 1.390 V (ff_wcs_passives). In the cmos_c2c deck the same cells also failed at tt (1.416 V) and at slow (1.322 V, in the kit's a21o).

## Cause
The devices were inside the kit's sg13g2_dfrbp_1. The series nodes of its clocked feedback stacks (net7 between two pmos, net12 between two nmos) float while both devices of the stack are off, and each clock edge couples onto them through the gate overlap and the channel charge. At fast, net7 of the third flip-flop reached 1.484 V and net12 fell to -0.221 V, so xp6 and xn10 saw the whole excursion from drain to source. The correction gate (sg13g2_a21o_1) has the same weakness in its nmos stack, where the falling edge of Q0 or Q2 drives the floating node below ground.

## Fix
div8 is now drawn from pass gates and inverters only, with no series stack anywhere. Each stage is a master-slave flip-flop. The master has an input gate, two inverters (mb and mr) and a hold gate. The slave takes both mb and mr through its own pass gates, so q and qn are each one pass gate and one inverter from the clock, and its two output inverters close the hold loop through two more pass gates. Every storage node is connected to an inverter output through a pass gate at all times. One shared driver makes ckp and ckn for all four stages. The ckn path has an always-on pass gate in place of the first inverter of the ckp path, so the two phases cross near mid-supply.

The correction D2 = Q1 or (Q0 and Q2) is made of pass gates too. q02 is pulled to ground by an nmos while Q0 is low and follows Q2 through a pass gate while Q0 is high. D2 is pulled to vdd by a pmos while Q1 is high and follows q02 through a pass gate while Q1 is low. No device has a complementary pair (Q0 and Q0N) on its gate and source. The state buffers are minimum inverter pairs, and each state bit has 2 fF of wire to the cell's edge.

The remaining excursions are the Miller and clock-feedthrough kicks of driven nodes, about 50 mV beyond the rail at fast. They set the margin there.

## Results
The comparison runs differ only in the div8 netlist (the kit version is the netlist of the previous schematic). The cmos_c2c figures come from `benches/div8_rating.py --corner CORNER`, which runs the cmos_c2c deck, writes its waveforms and takes `worst_margin` over xdiv from 5 ns. The oscillator figures come from the oscillator deck of `benches/crossings.py` with the same netlist swap, over both code settings. All runs are on the schematics.

| Corner | cmos_c2c, kit cells | cmos_c2c, new | oscillator, kit cells | oscillator, new |
|---|---|---|---|---|
| tt | 1.416 V | 1.254 V | 1.418 V | 1.257 V |
| slow | 1.322 V | 1.192 V | 1.328 V | 1.194 V |
| fast | 1.497 V | 1.315 V | 1.497 V | 1.317 V |
| slow_cold | 1.376 V | 1.214 V | 1.375 V | 1.217 V |
| fast_hot_low | 1.293 V | 1.184 V | 1.283 V | 1.183 V |
| ss_bcs_passives | 1.425 V | 1.266 V | 1.427 V | 1.269 V |
| ff_wcs_passives | 1.403 V | 1.248 V | 1.390 V | 1.251 V |

The margin at fast is 5 mV in the cmos_c2c deck (2 mV when the same deck is run at 2 ps steps) and 3 mV in the oscillator deck. At fast the clock from c2c itself reaches 1.314 V, which is a gate voltage of div8's first inverter, so div8 alone cannot raise the margin much further.

## Attempts
Every attempt below is the cmos_c2c deck at fast, schematic, through `benches/div8_rating.py`.

| Change | Worst | Where |
|---|---|---|
| Kit cells | 1.497 V | net6 to net9 of the kit flip-flop |
| Pass-gate flip-flop, one inverter pair for ckp and ckn, kit a21o kept | 1.483 V | a21o nmos stack. The master nodes reached 1.362 V while ckp lagged ckn by 40 ps |
| Matched phases (pass gate in the ckn path), a21o replaced by pass-gate muxes | 1.388 V | q02, floating while Q0 and Q0N switch 25 ps apart |
| Wider pmos in the ckn pass gate, skew of the phases 5 ps | 1.332 V | q02 |
| Q0 and Q1 no longer passed by the muxes, rails instead | 1.316 V | mr, Miller kick from mb |
| Master inverters at twice the channel length | 1.360 V | mr. Weaker inverters let the clock feedthrough stand longer |
| Clock inverters and state buffers reduced, s nets with their wire load | 1.315 V | slave gate of stage 0 |
| From there, the mr inverter at 0.3/0.6, at 0.2/0.8, at minimum, and both master inverters at minimum | 1.319 to 1.321 V | mr, or the slave node sl |

The committed design is the row with the reduced clock inverters and state buffers. The kicks on the state buffers first showed in the oscillator deck, where s0 to s3 have no load. Kit buf_1 cells there reached 1.348 V, and 1.335 V with the 2 fF wire load.
