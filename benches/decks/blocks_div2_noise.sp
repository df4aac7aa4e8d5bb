* div2's noise with its clock held at its crossing, loaded by c2c, for the blocks bench

* From the repository root, with the kit's .spiceinit in the working folder:
*   ngspice -b benches/decks/blocks_div2_noise.sp
* The blocks bench replaces the corner block with its run's header and netlists, sets the
* parameters below and writes the runs of the .control block.

* begin corner
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2 vcc=2.5
.include ../../build/netlist/bias.spice
.include ../../build/netlist/c2c.spice
.include ../../build/netlist/div8.spice
.include sg13g2_stdcell.spice
* end corner

* div2 from its schematic, because the drawn divider's extraction holds it only inside the cell
.include ../../build/netlist/div2.spice

* Clock level at the crossing of iqdiv's output in the oscillator run
.param level=2.2

vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vip ip 0 dc {level} ac 1
vin in 0 dc {level}
xbias 0 vbn vbd vcc vdd 0 bias
xdiv2 ip in d2p d2n vbn vcc 0 div2
xload d2p d2n fbclk vbn vcc vdd 0 c2c

* begin control
.control
set num_threads=1
noise v(d2p,d2n) vip dec 20 1e4 2e10
setplot previous
wrdata div2_noise_00.txt onoise_spectrum inoise_spectrum
.endc
* end control
.end
