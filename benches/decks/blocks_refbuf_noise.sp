* refbuf's noise at its threshold, loaded by bbpd, for the blocks bench

* From the repository root, with the kit's .spiceinit in the working folder:
*   ngspice -b benches/decks/blocks_refbuf_noise.sp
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
.include ../../build/netlist/refbuf.spice
.include ../../build/netlist/bbpd.spice
.include sg13g2_stdcell.spice
* end corner

vvdd vdd 0 {vdd}
vin ref_in 0 dc {vdd/2} ac 1
xrefbuf ref_in ref_clk vdd 0 refbuf
vfb fb 0 dc {vdd/2}
vfbb fbb 0 dc {vdd/2}
xbbpd ref_clk fb fbb early earlyb vdd 0 bbpd

* begin control
.control
set num_threads=1
dc vin 0 1.2 0.001
meas dc vth find v(ref_in) when v(ref_clk)=0.6
alter vin dc = $&vth
op
noise v(ref_clk) vin dec 20 1e4 2e10
setplot previous
wrdata refbuf_noise_00.txt onoise_spectrum inoise_spectrum
.endc
* end control
.end
