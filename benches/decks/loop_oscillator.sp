* aegquadclock oscillator with its loads at static codes

* Run from the repository root on the header and netlists of a loop bench run at tt
* (signoff sim signoff/aegquadclock.toml loop --corner tt):
*   SPICE_USERINIT_DIR=build/signoff/aegquadclock.sim.loop/spice ngspice -b benches/decks/loop_oscillator.sp
* The loop bench writes this deck with its own .param values and corner includes.
* The divider's loads stop short of div8, which is a kit capacitor of its clock-pin size.

* begin corner
.include ../../build/signoff/aegquadclock.sim.loop/spec/loop/tt/header.spice
.include ../../build/signoff/aegquadclock.sim.loop/spec/loop/tt/cells.spice
* end corner
.include ../../spice/coil.spice

* Codes and run
.param coarse=15
.param fine=1024
.param tstop=20n
.param tmax=5p
.param tlead=6n

* Start near the steady state
* The tank starts at the coil's voltages at its peak current, which the operating point then
* puts through the coil, since its inductance is a short there. fvb is left at its operating
* point, which no direct current moves. The fine bank's inner nodes (fx on tankp's side, fy on
* tankn's) start where that offset leaves them swinging about fvb, and the bias nodes at their
* means. The loop bench takes every value from the run before, and the values here, near
* those at tt, serve its band search at every corner.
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

* Oscillator, bias, code buffers and coil
xbias 0 vbn vbd vcc vdd 0 bias
xcodes c0_in c1_in c2_in c3_in c4_in f0_in f1_in f2_in f3_in f4_in f5_in f6_in f7_in f8_in f9_in f10_in
+ c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 vdd 0 codebuf
xdco tankp tankn c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 vbd vcc vdd 0 dco
xcoil tankp tankn vcc coil

* Quadrature divider, output buffers and both converters
xdivider tankp tankn ip in qp qn d2_p d2_n dummy_p dummy_n vbn vcc 0 quadrature_divider
xbufi ip in clk_ip clk_in vbn vcc 0 outbuf
xbufq qp qn clk_qp clk_qn vbn vcc 0 outbuf
xc2c_d2 d2_p d2_n d2_out vbn vcc vdd 0 c2c
xload_d2 d2_out 0 cap_cmim w=2.65u l=2.65u m=1
xc2c_dummy dummy_p dummy_n dummy_out vbn vcc vdd 0 c2c
xload_dummy dummy_out 0 cap_cmim w=2.65u l=2.65u m=1

* Output pins, 0.3 pF each
xload_clk_ip clk_ip 0 cap_cmim w=14.1u l=14.1u m=1
xload_clk_in clk_in 0 cap_cmim w=14.1u l=14.1u m=1
xload_clk_qp clk_qp 0 cap_cmim w=14.1u l=14.1u m=1
xload_clk_qn clk_qn 0 cap_cmim w=14.1u l=14.1u m=1

.ic v(tankp)={ic_tankp} v(tankn)={ic_tankn}
+ v(xdco.fxh)={ic_fxh} v(xdco.fxl)={ic_fxl} v(xdco.fyh)={ic_fyh} v(xdco.fyl)={ic_fyl}
+ v(vbn)={ic_vbn} v(xdco.vbb)={ic_vbb} v(xbias.r)={ic_vbr} v(vbd)={ic_vbd} v(xbias.rd)={ic_vbdr} v(xdco.tailc)={ic_tailc}

* Self-heating nodes of every npn13G2 from the run before
* The bench writes each run's own copy into its run folder (for example sweep_15_1024_thermal.spice).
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
write loop_oscillator.raw
* end raw
rusage tranpoints trantime
.endc
.end
