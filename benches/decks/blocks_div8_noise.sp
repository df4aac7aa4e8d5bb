* div8's noise with its clock held at its threshold, loaded by refbuf and bbpd, for the blocks bench

* From the repository root, with the kit's .spiceinit in the working folder:
*   ngspice -b benches/decks/blocks_div8_noise.sp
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
.include ../../build/netlist/div8.spice
.include ../../build/netlist/refbuf.spice
.include ../../build/netlist/bbpd.spice
.include sg13g2_stdcell.spice
* end corner

vvdd vdd 0 {vdd}
vclk fbclk 0 dc {vdd/2} ac 1
xdiv8 fbclk fb fbb s0 s1 s2 s3 vdd 0 div8
xrefbuf 0 ref_clk vdd 0 refbuf
xbbpd ref_clk fb fbb early earlyb vdd 0 bbpd

* begin control
.control
set num_threads=1
noise v(fb) vclk dec 20 1e4 2e10
setplot previous
wrdata div8_noise_00.txt onoise_spectrum inoise_spectrum
.endc
* end control
.end
