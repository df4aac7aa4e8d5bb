* aegquadclock detector aperture behind div8

* Run from the repository root on the header and netlists of a loop bench run at tt
* (signoff sim signoff/aegquadclock.toml loop --corner tt):
*   SPICE_USERINIT_DIR=build/signoff/aegquadclock.sim.loop/spice ngspice -b benches/decks/loop_detector_divider.sp
* The loop bench writes this deck with its own .param values and corner includes.
* div8 starts two clocks before its fb edge. With reference=0 the deck runs with no reference.

* begin corner
.include ../../build/signoff/aegquadclock.sim.loop/spec/loop/tt/header.spice
.include ../../build/signoff/aegquadclock.sim.loop/spec/loop/tt/cells.spice
* end corner

* Reference edge and run
.param tref=1.3n
.param reference=1
.param tper=8n
.param tedge=100p
.param tstop=4.3n
.param tmax=5p
.param tlead=1.3n

* Supplies
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}

* 1 GHz divider clock, 40 ps edges through its source resistance
vclock clocksource 0 pulse(0 {vdd} 0.5n 40p 40p 460p 1n)
xrclock clocksource fbclk 0 rppd w=5u l=0.9u b=0 m=1

* Divider and detector
xdiv8 fbclk fb fbb s0 s1 s2 s3 vdd 0 div8
xbbpd ref_clk fb fbb early earlyb vdd 0 bbpd
xrefbuf ref_in ref_clk vdd 0 refbuf

* Reference, 100 ps edges through its source resistance
vref refsource 0 pulse(0 {vdd*reference} {tref} {tedge} {tedge} {tper/2-tedge} {tper})
xrsource refsource ref_in 0 rppd w=5u l=0.9u b=0 m=1

* Start div8 in state 1100
.ic v(xdiv8.sl0)={vdd} v(xdiv8.slb0)=0 v(xdiv8.sl1)={vdd} v(xdiv8.slb1)=0
+ v(xdiv8.sl2)=0 v(xdiv8.slb2)={vdd} v(xdiv8.sl3)=0 v(xdiv8.slb3)={vdd}

* Run
.options method=trap klu
.tran 1p {tstop} 0 {tmax}
.meas tran lead_in param='tlead'
.save v(ref_clk) v(fb) v(fbb) v(early)
.control
set num_threads=1
set filetype=binary
run
* begin raw
write loop_detector_divider.raw
* end raw
rusage tranpoints trantime
.endc
.end
