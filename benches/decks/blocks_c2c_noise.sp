* c2c's noise with its input held at its crossing, loaded by div8, for the blocks bench

* From the repository root, with the kit's .spiceinit in the working folder:
*   ngspice -b benches/decks/blocks_c2c_noise.sp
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

* Input level at the crossing of div2's output in the oscillator run
.param level=2.2

* Every node held through 1 GOhm: at its crossing c2c clocks div8 at mid-rail, and at fast the
* operating point otherwise ends in the HBTs' NaN
.options rshunt=1e9

vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vdp d2p 0 dc {level} ac 1
vdn d2n 0 dc {level}
xbias 0 vbn vbd vcc vdd 0 bias
xc2c d2p d2n fbclk vbn vcc vdd 0 c2c
xload fbclk fb fbb s0 s1 s2 s3 vdd 0 div8

* begin control
.control
set num_threads=1
noise v(fbclk) vdp dec 20 1e4 2e10
setplot previous
wrdata c2c_noise_00.txt onoise_spectrum inoise_spectrum
.endc
* end control
.end
