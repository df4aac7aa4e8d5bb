* aegquadclock settling run, oscillator and dividers behavioural

* Run from the repository root on the header and netlists of a loop bench run at tt
* (signoff sim signoff/aegquadclock.toml loop --corner tt), after make logic:
*   SPICE_USERINIT_DIR=build/signoff/aegquadclock.sim.loop/spice ngspice -b benches/decks/loop_settling.sp
* The loop bench writes this deck with its own .param values, d_cosim arguments and corner
* includes. pll_detector.spice holds refbuf and bbpd as pll_core joins them, which the bench
* writes into its run folder.

* begin corner
.include ../../build/signoff/aegquadclock.sim.loop/spec/loop/tt/header.spice
.include ../../build/signoff/aegquadclock.sim.loop/spec/loop/tt/cells.spice
* end corner
* begin detector
.include ../../build/signoff/aegquadclock.sim.loop/spec/loop/tt/pll_detector.spice
* end detector

* Preset codes and run
* coarse and fine must match the d_cosim arguments below (fine is the integral over 65536).
.param coarse=15
.param fine=1059
.param tref=2n
.param tper=8n
.param tedge=100p
.param tstop=6.42u
.param tmax=50p
.param tlead=10n

* Oscillator fitted to the corner's sweep, its control in GHz less 1 against the fine code
.param fit0=3.0585
.param fit1=-5.52e-05
.param fit2=-1.0e-09

* Delay of the last divider stage, the transistor chain's own
.param fbdelay=100p

* Supplies
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}

* Reference, 100 ps edges through its source resistance
vref refsource 0 pulse(0 {vdd} {tref} {tedge} {tedge} {tper/2-tedge} {tper})
xrsource refsource ref_in 0 rppd w=5u l=0.9u b=0 m=1

* refbuf and bbpd as built
xdetector ref_in ref_clk early fb fbb vdd 0 pll_detector

* Logic in d_cosim, with bridges to code levels of 0 and 1
abridge_in [ref_clk early] [ref_d early_d] bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
alogic [ref_d early_d] [dc4 dc3 dc2 dc1 dc0 df10 df9 df8 df7 df6 df5 df4 df3 df2 df1 df0] logic
.model logic d_cosim simulation="ivlng" delay=200p
+ sim_args=["build/logic/loop_cosim.vvp" "+coarse=15" "+integral=69410000" "+kp=23715" "+ki=198" "+gear=0" "+hold=1"]
abridge_out [dc4 dc3 dc2 dc1 dc0 df10 df9 df8 df7 df6 df5 df4 df3 df2 df1 df0]
+ [c4_bridge c3_bridge c2_bridge c1_bridge c0_bridge f10_bridge f9_bridge f8_bridge f7_bridge f6_bridge f5_bridge f4_bridge f3_bridge f2_bridge f1_bridge f0_bridge] bridge_out
.model bridge_out dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=50p t_fall=50p

* Preset codes at the operating point
* d_cosim drives 0 until its first output delay, so a source in series with each bridge
* holds the preset level and hands over to the bridge between 200 and 250 ps.
vpreset_c4 c4_level c4_bridge pwl(0 {(floor(coarse/16)-2*floor(coarse/32))} 200p {(floor(coarse/16)-2*floor(coarse/32))} 250p 0)
vpreset_c3 c3_level c3_bridge pwl(0 {(floor(coarse/8)-2*floor(coarse/16))} 200p {(floor(coarse/8)-2*floor(coarse/16))} 250p 0)
vpreset_c2 c2_level c2_bridge pwl(0 {(floor(coarse/4)-2*floor(coarse/8))} 200p {(floor(coarse/4)-2*floor(coarse/8))} 250p 0)
vpreset_c1 c1_level c1_bridge pwl(0 {(floor(coarse/2)-2*floor(coarse/4))} 200p {(floor(coarse/2)-2*floor(coarse/4))} 250p 0)
vpreset_c0 c0_level c0_bridge pwl(0 {(coarse-2*floor(coarse/2))} 200p {(coarse-2*floor(coarse/2))} 250p 0)
vpreset_f10 f10_level f10_bridge pwl(0 {(floor(fine/1024)-2*floor(fine/2048))} 200p {(floor(fine/1024)-2*floor(fine/2048))} 250p 0)
vpreset_f9 f9_level f9_bridge pwl(0 {(floor(fine/512)-2*floor(fine/1024))} 200p {(floor(fine/512)-2*floor(fine/1024))} 250p 0)
vpreset_f8 f8_level f8_bridge pwl(0 {(floor(fine/256)-2*floor(fine/512))} 200p {(floor(fine/256)-2*floor(fine/512))} 250p 0)
vpreset_f7 f7_level f7_bridge pwl(0 {(floor(fine/128)-2*floor(fine/256))} 200p {(floor(fine/128)-2*floor(fine/256))} 250p 0)
vpreset_f6 f6_level f6_bridge pwl(0 {(floor(fine/64)-2*floor(fine/128))} 200p {(floor(fine/64)-2*floor(fine/128))} 250p 0)
vpreset_f5 f5_level f5_bridge pwl(0 {(floor(fine/32)-2*floor(fine/64))} 200p {(floor(fine/32)-2*floor(fine/64))} 250p 0)
vpreset_f4 f4_level f4_bridge pwl(0 {(floor(fine/16)-2*floor(fine/32))} 200p {(floor(fine/16)-2*floor(fine/32))} 250p 0)
vpreset_f3 f3_level f3_bridge pwl(0 {(floor(fine/8)-2*floor(fine/16))} 200p {(floor(fine/8)-2*floor(fine/16))} 250p 0)
vpreset_f2 f2_level f2_bridge pwl(0 {(floor(fine/4)-2*floor(fine/8))} 200p {(floor(fine/4)-2*floor(fine/8))} 250p 0)
vpreset_f1 f1_level f1_bridge pwl(0 {(floor(fine/2)-2*floor(fine/4))} 200p {(floor(fine/2)-2*floor(fine/4))} 250p 0)
vpreset_f0 f0_level f0_bridge pwl(0 {(fine-2*floor(fine/2))} 200p {(fine-2*floor(fine/2))} 250p 0)

* Oscillator
efine fine 0 poly(11) f10_level 0 f9_level 0 f8_level 0 f7_level 0 f6_level 0 f5_level 0 f4_level 0 f3_level 0 f2_level 0 f1_level 0 f0_level 0 0 1024 512 256 128 64 32 16 8 4 2 1
bcontrol control 0 v={fit0} + {fit1}*v(fine) + {fit2}*v(fine)*v(fine)
aoscillator control osc oscillator
.model oscillator d_osc cntl_array=[0 10] freq_array=[1e9 11e9] duty_cycle=0.5 init_phase=0
+ rise_delay=1p fall_delay=1p

* Divide by 32, with the transistor chain's delay in the last stage
adivide1 osc1b osc null null osc1 osc1b toggle
adivide2 osc2b osc1 null null osc2 osc2b toggle
adivide3 osc3b osc2 null null osc3 osc3b toggle
adivide4 osc4b osc3 null null osc4 osc4b toggle
adivide5 fbd_b osc4 null null fbd fbd_b last
.model toggle d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0
.model last d_dff clk_delay={fbdelay} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0
abridge_fb [fbd fbd_b] [fb fbb] bridge_fb
.model bridge_fb dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=60p t_fall=60p

* Run
.options method=trap
.tran 1p {tstop} 0 {tmax}
.meas tran lead_in param='tlead'
.save v(ref_clk) v(fb) v(fbb) v(early) v(fine)
.control
set num_threads=1
set filetype=binary
run
* begin raw
write loop_settling.raw
* end raw
rusage tranpoints trantime
.endc
.end
