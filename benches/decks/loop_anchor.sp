* aegquadclock whole loop on transistors at static codes, with no reference

* Run from the repository root on the header and netlists of a loop bench run at tt
* (signoff sim signoff/aegquadclock.toml loop --corner tt):
*   SPICE_USERINIT_DIR=build/signoff/aegquadclock.sim.loop/spice ngspice -b benches/decks/loop_anchor.sp
* The loop bench writes this deck with its own .param values and corner includes. Its fb
* edges place the transistor pair's reference, and its last cycles are the pair's start.

* begin corner
.include ../../build/signoff/aegquadclock.sim.loop/spec/loop/tt/header.spice
.include ../../build/signoff/aegquadclock.sim.loop/spec/loop/tt/cells.spice
* end corner
.include ../../spice/coil.spice
* begin core
.include ../../build/signoff/aegquadclock.sim.loop/spec/loop/tt/pll_core_probed.spice
* end core

* Codes and run
.param coarse=15
.param fine=1059
.param tstop=21n
.param tmax=5p
.param tlead=2n

* Start near the steady state, as in loop_oscillator.sp
.param ic_tankp={vcc+0.020}
.param ic_tankn={vcc-0.023}
.param ic_fxh={0.707*vdd+0.021}
.param ic_fxl={0.707*vdd+0.021}
.param ic_fyh={0.707*vdd-0.020}
.param ic_fyl={0.707*vdd-0.020}
.param ic_vbn={0.816*vdd}
.param ic_vbb={vcc-0.272}
.param ic_vbr={vcc-0.776}
.param ic_vbd={0.851*vdd}
.param ic_vbdr={vcc-0.736}
.param ic_tailc={0.877*vdd}

* Supplies
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}

* Static codes at the logic's levels
vc4 c4_in 0 {vdd*(floor(coarse/16)-2*floor(coarse/32))}
vc3 c3_in 0 {vdd*(floor(coarse/8)-2*floor(coarse/16))}
vc2 c2_in 0 {vdd*(floor(coarse/4)-2*floor(coarse/8))}
vc1 c1_in 0 {vdd*(floor(coarse/2)-2*floor(coarse/4))}
vc0 c0_in 0 {vdd*(coarse-2*floor(coarse/2))}
vf10 f10_in 0 {vdd*(floor(fine/1024)-2*floor(fine/2048))}
vf9 f9_in 0 {vdd*(floor(fine/512)-2*floor(fine/1024))}
vf8 f8_in 0 {vdd*(floor(fine/256)-2*floor(fine/512))}
vf7 f7_in 0 {vdd*(floor(fine/128)-2*floor(fine/256))}
vf6 f6_in 0 {vdd*(floor(fine/64)-2*floor(fine/128))}
vf5 f5_in 0 {vdd*(floor(fine/32)-2*floor(fine/64))}
vf4 f4_in 0 {vdd*(floor(fine/16)-2*floor(fine/32))}
vf3 f3_in 0 {vdd*(floor(fine/8)-2*floor(fine/16))}
vf2 f2_in 0 {vdd*(floor(fine/4)-2*floor(fine/8))}
vf1 f1_in 0 {vdd*(floor(fine/2)-2*floor(fine/4))}
vf0 f0_in 0 {vdd*(fine-2*floor(fine/2))}

* Output pins, 0.3 pF each
xload_clk_ip clk_ip 0 cap_cmim w=14.1u l=14.1u m=1
xload_clk_in clk_in 0 cap_cmim w=14.1u l=14.1u m=1
xload_clk_qp clk_qp 0 cap_cmim w=14.1u l=14.1u m=1
xload_clk_qn clk_qn 0 cap_cmim w=14.1u l=14.1u m=1

* Loop with its reference input held low
vref ref_in 0 0
xpll ref_in ref_clk early fb s0 s1 s2 s3 c0_in c1_in c2_in c3_in c4_in
+ f0_in f1_in f2_in f3_in f4_in f5_in f6_in f7_in f8_in f9_in f10_in
+ clk_ip clk_in clk_qp clk_qn 0 vcc vdd 0 pll_core

* Start div8 in state 0000 with its slaves holding, and the rest near the steady state
.ic v(xpll.xdiv8.sl0)=0 v(xpll.xdiv8.slb0)={vdd} v(xpll.xdiv8.sl1)=0 v(xpll.xdiv8.slb1)={vdd}
+ v(xpll.xdiv8.sl2)=0 v(xpll.xdiv8.slb2)={vdd} v(xpll.xdiv8.sl3)=0 v(xpll.xdiv8.slb3)={vdd}
+ v(xpll.tankp)={ic_tankp} v(xpll.tankn)={ic_tankn}
+ v(xpll.xdco.fxh)={ic_fxh} v(xpll.xdco.fxl)={ic_fxl} v(xpll.xdco.fyh)={ic_fyh} v(xpll.xdco.fyl)={ic_fyl}
+ v(xpll.vbn)={ic_vbn} v(xpll.xdco.vbb)={ic_vbb} v(xpll.xbias.r)={ic_vbr} v(xpll.vbd)={ic_vbd} v(xpll.xbias.rd)={ic_vbdr}
+ v(xpll.xdco.tailc)={ic_tailc}

* Self-heating nodes of every npn13G2 from the run before
* The bench writes each run's own copy into its run folder (for example anchor_thermal.spice).
* Copy one to start_thermal.spice there to run this deck by hand, or leave this line out to
* start those nodes from the operating point.
* begin thermal
.include ../../build/signoff/aegquadclock.sim.loop/spec/loop/tt/start_thermal.spice
* end thermal

* Run
.options method=trap klu
.tran 1p {tstop} 0 {tmax}
.meas tran lead_in param='tlead'
.save all
.control
set num_threads=1
set filetype=binary
run
* begin raw
write loop_anchor.raw
* end raw
rusage tranpoints trantime
.endc
.end
