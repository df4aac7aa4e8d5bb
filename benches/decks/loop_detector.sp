* aegquadclock detector aperture with ideal fb and fbb

* Run from the repository root on the header and netlists of a loop bench run at tt
* (signoff sim signoff/aegquadclock.toml loop --corner tt):
*   SPICE_USERINIT_DIR=build/signoff/aegquadclock.sim.loop/spice ngspice -b benches/decks/loop_detector.sp
* The loop bench writes this deck with its own .param values and corner includes.

* begin corner
.include ../../build/signoff/aegquadclock.sim.loop/spec/loop/tt/header.spice
.include ../../build/signoff/aegquadclock.sim.loop/spec/loop/tt/cells.spice
* end corner

* fb rises lead after the reference source's edge
.param lead=50p
.param tref=2n
.param tper=8n
.param tedge=100p
.param tstop=5.8n
.param tmax=50p
.param tlead=2n

* Supplies
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}

* Reference, 100 ps edges through its source resistance
vref refsource 0 pulse(0 {vdd} {tref} {tedge} {tedge} {tper/2-tedge} {tper})
xrsource refsource ref_in 0 rppd w=5u l=0.9u b=0 m=1

* Detector
xrefbuf ref_in ref_clk vdd 0 refbuf
xbbpd ref_clk fb fbb early earlyb vdd 0 bbpd

* fb and fbb with the divider's 60 ps edges
vfb fb 0 pulse(0 {vdd} {tref+lead-30p} 60p 60p {tper/2-60p} {tper})
vfbb fbb 0 pulse({vdd} 0 {tref+lead-30p} 60p 60p {tper/2-60p} {tper})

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
write loop_detector.raw
* end raw
rusage tranpoints trantime
.endc
.end
