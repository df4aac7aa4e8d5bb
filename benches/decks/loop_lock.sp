* aegquadclock whole loop on transistors held in lock, for the deterministic jitter of I

* Run from the repository root on the header and netlists of a loop bench run at tt
* (signoff sim signoff/aegquadclock.toml loop --corner tt), after make logic:
*   SPICE_USERINIT_DIR=build/signoff/aegquadclock.sim.loop/spice ngspice -b benches/decks/loop_lock.sp
* The loop bench writes this deck with its own .param values, d_cosim arguments and corner
* includes. pll_core_probed.spice is pll_core with a 0 V probe in each block's supply, which
* the bench writes into its run folder.

* begin corner
.include ../../build/signoff/aegquadclock.sim.loop/spec/loop/tt/header.spice
.include ../../build/signoff/aegquadclock.sim.loop/spec/loop/tt/cells.spice
* end corner
.include ../../spice/coil.spice
* begin core
.include ../../build/signoff/aegquadclock.sim.loop/spec/loop/tt/pll_core_probed.spice
* end core

* Preset codes and run
* coarse and fine must match the d_cosim arguments below (fine is the integral over 65536).
.param coarse=15
.param fine=1059
.param tstop=540.5n
.param tmax=5p
.param tlead=11.5n

* Reference
* tref is the first edge. The logic loads the preset at the second, and the run then holds
* lock with no reference step.
.param tref=3.5n
.param tper=8n
.param tedge=100p

* Start near the steady state, as in loop_oscillator.sp, from the anchor run's last cycles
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

* Output pins, 0.3 pF each
xload_clk_ip clk_ip 0 cap_cmim w=14.1u l=14.1u m=1
xload_clk_in clk_in 0 cap_cmim w=14.1u l=14.1u m=1
xload_clk_qp clk_qp 0 cap_cmim w=14.1u l=14.1u m=1
xload_clk_qn clk_qn 0 cap_cmim w=14.1u l=14.1u m=1

* Reference, 100 ps edges through its source resistance
vref refsource 0 pulse(0 {vdd} {tref} {tedge} {tedge} {tper/2-tedge} {tper})
xrsource refsource ref_in 0 rppd w=5u l=0.9u b=0 m=1

* Loop
xpll ref_in ref_clk early fb s0 s1 s2 s3 c0_in c1_in c2_in c3_in c4_in
+ f0_in f1_in f2_in f3_in f4_in f5_in f6_in f7_in f8_in f9_in f10_in
+ clk_ip clk_in clk_qp clk_qn 0 vcc vdd 0 pll_core

* Logic in d_cosim, with bridges to the code inputs
abridge_in [ref_clk early] [ref_d early_d] bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
alogic [ref_d early_d] [dc4 dc3 dc2 dc1 dc0 df10 df9 df8 df7 df6 df5 df4 df3 df2 df1 df0] logic
.model logic d_cosim simulation="ivlng" delay=200p
+ sim_args=["build/logic/loop_cosim.vvp" "+coarse=15" "+integral=69410000" "+kp=23715" "+ki=198" "+gear=0" "+hold=1"]
abridge_out [dc4 dc3 dc2 dc1 dc0 df10 df9 df8 df7 df6 df5 df4 df3 df2 df1 df0]
+ [c4_bridge c3_bridge c2_bridge c1_bridge c0_bridge f10_bridge f9_bridge f8_bridge f7_bridge f6_bridge f5_bridge f4_bridge f3_bridge f2_bridge f1_bridge f0_bridge] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=50p t_fall=50p

* Preset codes at the operating point
* d_cosim drives 0 until its first output delay, so a source in series with each bridge
* holds the preset level and hands over to the bridge between 200 and 250 ps.
vpreset_c4 c4_in c4_bridge pwl(0 {vdd*(floor(coarse/16)-2*floor(coarse/32))} 200p {vdd*(floor(coarse/16)-2*floor(coarse/32))} 250p 0)
vpreset_c3 c3_in c3_bridge pwl(0 {vdd*(floor(coarse/8)-2*floor(coarse/16))} 200p {vdd*(floor(coarse/8)-2*floor(coarse/16))} 250p 0)
vpreset_c2 c2_in c2_bridge pwl(0 {vdd*(floor(coarse/4)-2*floor(coarse/8))} 200p {vdd*(floor(coarse/4)-2*floor(coarse/8))} 250p 0)
vpreset_c1 c1_in c1_bridge pwl(0 {vdd*(floor(coarse/2)-2*floor(coarse/4))} 200p {vdd*(floor(coarse/2)-2*floor(coarse/4))} 250p 0)
vpreset_c0 c0_in c0_bridge pwl(0 {vdd*(coarse-2*floor(coarse/2))} 200p {vdd*(coarse-2*floor(coarse/2))} 250p 0)
vpreset_f10 f10_in f10_bridge pwl(0 {vdd*(floor(fine/1024)-2*floor(fine/2048))} 200p {vdd*(floor(fine/1024)-2*floor(fine/2048))} 250p 0)
vpreset_f9 f9_in f9_bridge pwl(0 {vdd*(floor(fine/512)-2*floor(fine/1024))} 200p {vdd*(floor(fine/512)-2*floor(fine/1024))} 250p 0)
vpreset_f8 f8_in f8_bridge pwl(0 {vdd*(floor(fine/256)-2*floor(fine/512))} 200p {vdd*(floor(fine/256)-2*floor(fine/512))} 250p 0)
vpreset_f7 f7_in f7_bridge pwl(0 {vdd*(floor(fine/128)-2*floor(fine/256))} 200p {vdd*(floor(fine/128)-2*floor(fine/256))} 250p 0)
vpreset_f6 f6_in f6_bridge pwl(0 {vdd*(floor(fine/64)-2*floor(fine/128))} 200p {vdd*(floor(fine/64)-2*floor(fine/128))} 250p 0)
vpreset_f5 f5_in f5_bridge pwl(0 {vdd*(floor(fine/32)-2*floor(fine/64))} 200p {vdd*(floor(fine/32)-2*floor(fine/64))} 250p 0)
vpreset_f4 f4_in f4_bridge pwl(0 {vdd*(floor(fine/16)-2*floor(fine/32))} 200p {vdd*(floor(fine/16)-2*floor(fine/32))} 250p 0)
vpreset_f3 f3_in f3_bridge pwl(0 {vdd*(floor(fine/8)-2*floor(fine/16))} 200p {vdd*(floor(fine/8)-2*floor(fine/16))} 250p 0)
vpreset_f2 f2_in f2_bridge pwl(0 {vdd*(floor(fine/4)-2*floor(fine/8))} 200p {vdd*(floor(fine/4)-2*floor(fine/8))} 250p 0)
vpreset_f1 f1_in f1_bridge pwl(0 {vdd*(floor(fine/2)-2*floor(fine/4))} 200p {vdd*(floor(fine/2)-2*floor(fine/4))} 250p 0)
vpreset_f0 f0_in f0_bridge pwl(0 {vdd*(fine-2*floor(fine/2))} 200p {vdd*(fine-2*floor(fine/2))} 250p 0)

* Start div8 in state 0000 with its slaves holding, and the rest near the steady state
.ic v(xpll.xdiv8.sl0)=0 v(xpll.xdiv8.slb0)={vdd} v(xpll.xdiv8.sl1)=0 v(xpll.xdiv8.slb1)={vdd}
+ v(xpll.xdiv8.sl2)=0 v(xpll.xdiv8.slb2)={vdd} v(xpll.xdiv8.sl3)=0 v(xpll.xdiv8.slb3)={vdd}
+ v(xpll.tankp)={ic_tankp} v(xpll.tankn)={ic_tankn}
+ v(xpll.xdco.fxh)={ic_fxh} v(xpll.xdco.fxl)={ic_fxl} v(xpll.xdco.fyh)={ic_fyh} v(xpll.xdco.fyl)={ic_fyl}
+ v(xpll.vbn)={ic_vbn} v(xpll.xdco.vbb)={ic_vbb} v(xpll.xbias.r)={ic_vbr} v(xpll.vbd)={ic_vbd} v(xpll.xbias.rd)={ic_vbdr}
+ v(xpll.xdco.tailc)={ic_tailc}

* Self-heating nodes of every npn13G2 from the run before
* The bench writes each run's own copy into its run folder (for example transistors_lock_thermal.spice).
* Copy one to start_thermal.spice there to run this deck by hand, or leave this line out to
* start those nodes from the operating point.
* begin thermal
.include ../../build/signoff/aegquadclock.sim.loop/spec/loop/tt/start_thermal.spice
* end thermal

* Run
.options method=trap klu
.tran 1p {tstop} 0 {tmax}
.meas tran lead_in param='tlead'
.save v(ref_clk) v(fb) v(xpll.fbb) v(early) v(xpll.tankp) v(xpll.tankn) v(clk_ip) v(clk_in)
+ v(c4_in) v(c3_in) v(c2_in) v(c1_in) v(c0_in) v(f10_in) v(f9_in) v(f8_in) v(f7_in) v(f6_in) v(f5_in) v(f4_in) v(f3_in) v(f2_in) v(f1_in) v(f0_in)
.control
set num_threads=1
set filetype=binary
run
* begin raw
write loop_lock.raw
* end raw
rusage tranpoints trantime
.endc
.end
