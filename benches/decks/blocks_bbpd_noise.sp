* bbpd's noise in its evaluation phase with equal inputs, referred to fb, for the blocks bench

* From the repository root, with the kit's .spiceinit in the working folder:
*   ngspice -b benches/decks/blocks_bbpd_noise.sp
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
.include ../../build/netlist/bbpd.spice
.include sg13g2_stdcell.spice
* end corner

vvdd vdd 0 {vdd}
vclk ref_clk 0 dc {vdd}
vfb fb 0 dc {vdd/2} ac 1
vfbb fbb 0 dc {vdd/2}
xbbpd ref_clk fb fbb early earlyb vdd 0 bbpd

* begin control
.control
set num_threads=1
op
noise v(xbbpd.xd,xbbpd.xdb) vfb dec 20 1e4 2e10
setplot previous
wrdata bbpd_noise_00.txt onoise_spectrum inoise_spectrum
.endc
* end control
.end
