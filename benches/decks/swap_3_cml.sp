* Loop with every block but the oscillator on transistors

* Run make netlist in the repository (ROOT), then from an output folder that holds the kit's .spiceinit:
*   iverilog -g2012 -Ploop_cosim.PRESET_COARSE=0 -Ploop_cosim.PRESET_INTEGRAL=0 -o loop_cosim.vvp
*     $ROOT/rtl/loop_cosim.sv $ROOT/rtl/loop_filter.sv
*   /usr/bin/time -f "user_s = %U" ngspice -b $ROOT/benches/decks/swap_3_cml.sp > swap_3_cml.log 2>&1
*   PYTHONPATH=$ROOT/python python3 -m aegquadclock.loopswap swap_3_cml.raw swap_3_cml.log
* The preset parameters are built at zero so that the codes from sim_args change the logic's
* output at time 0. d_cosim passes no value that is already set when Icarus starts.

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../../build/netlist/refbuf.spice
.include ../../build/netlist/bbpd.spice
.include ../../build/netlist/c2c.spice
.include ../../build/netlist/div8.spice
.include ../../build/netlist/iqdiv.spice
.include ../../build/netlist/div2.spice
.include ../../build/netlist/dummy.spice
.include ../../build/netlist/outbuf.spice
.include ../../build/netlist/bias.spice
.include ../../spice/coil.spice

.param vdd=1.2 vcc=2.5
.temp 25
.param tref=8n

* Oscillator tuning law
.param fhigh=4.35e9 ccoarse=23f cfine=55a ctank=1.97p

* Phase step
* tlock is the delay of the reference source at which the detector's first decision flips,
* found by bisection with tphase=0. fb then sits on the detector's balance phase, and tphase
* moves the reference ahead of it. Find tlock again after changing any block or delay here.
.param tlock=8.0n tphase=20p

vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}

* Tail bias, powered up
xbias 0 vbn vbd vcc vdd 0 bias

* Reference, 100 ps edges through 50 Ohm
vref refsource 0 pulse(0 {vdd} {tlock-tphase} 100p 100p {tref/2-100p} {tref})
xrsource refsource ref_in 0 rppd w=6u l=0.9u b=0 m=1
xrefbuf ref_in ref_clk vdd 0 refbuf

* Detector
xbbpd ref_clk fb fbb early earlyb vdd 0 bbpd

* Logic inputs
* Two inv_8 load ref_clk like the logic's clock tree, and a buf_1 stands for a flip-flop's data pin.
xclock_tree1 clock_tree1 ref_clk vdd 0 sg13g2_inv_8
xclock_tree2 clock_tree2 ref_clk vdd 0 sg13g2_inv_8
xearly_input early_input early vdd 0 sg13g2_buf_1

* Logic
* Preset coarse 13 and integral 1106.0511 LSB give 4.000 GHz.
abridge_in [ref_clk early] [ref_d early_d] bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
alogic [ref_d early_d] [c4 c3 c2 c1 c0 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0] logic
.model logic d_cosim simulation="ivlng" delay=200p
+ sim_args=["loop_cosim.vvp" "+coarse=13" "+integral=72486167" "+kp=23042" "+ki=194" "+gear=0"]
abridge_code [c4 c3 c2 c1 c0 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0]
+ [ac4 ac3 ac2 ac1 ac0 af10 af9 af8 af7 af6 af5 af4 af3 af2 af1 af0] bridge_code
.model bridge_code dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p

* Sum the switched capacitance in fF
ecapacitance capacitance 0 poly(16) ac0 0 ac1 0 ac2 0 ac3 0 ac4 0
+ af0 0 af1 0 af2 0 af3 0 af4 0 af5 0 af6 0 af7 0 af8 0 af9 0 af10 0
+ 0 {1*ccoarse/(vdd*1f)} {2*ccoarse/(vdd*1f)} {4*ccoarse/(vdd*1f)} {8*ccoarse/(vdd*1f)} {16*ccoarse/(vdd*1f)}
+ {1*cfine/(vdd*1f)} {2*cfine/(vdd*1f)} {4*cfine/(vdd*1f)} {8*cfine/(vdd*1f)} {16*cfine/(vdd*1f)} {32*cfine/(vdd*1f)}
+ {64*cfine/(vdd*1f)} {128*cfine/(vdd*1f)} {256*cfine/(vdd*1f)} {512*cfine/(vdd*1f)} {1024*cfine/(vdd*1f)}

* Oscillator
* The tank is the coil and a kit capacitor, driven by a sinusoidal current whose phase
* integrates the frequency. The phase node counts cycles (1 V a cycle), so its current is
* the frequency in Hz times 1 pF. A 4 mA drive swings the tank 0.4 V each side.
.param idrive=4m
bfrequency frequency 0 v={fhigh/1e9}/sqrt(1 + v(capacitance)*{1f/ctank}) - 1
bphase 0 phase i=1e-3*(v(frequency) + 1)
cphase phase 0 1p
.ic v(phase)=0
btank tankn tankp i={idrive}*sin(2*pi*v(phase))
xctank tankp tankn cap_cmim w=35.8u l=35.8u m=1
xcoil tankp tankn vcc coil

* Quadrature divider, output buffers and dummy
xiqdiv tankp tankn ip in qp qn vbn vcc 0 iqdiv
xbufi ip in clk_ip clk_in vbn vcc 0 outbuf
xbufq qp qn clk_qp clk_qn vbn vcc 0 outbuf
xdummy qp qn vbn vcc vdd 0 dummy

* Output pins, 0.3 pF each
xload_ip clk_ip 0 cap_cmim w=14.1u l=14.1u m=1
xload_in clk_in 0 cap_cmim w=14.1u l=14.1u m=1
xload_qp clk_qp 0 cap_cmim w=14.1u l=14.1u m=1
xload_qn clk_qn 0 cap_cmim w=14.1u l=14.1u m=1

* Feedback divider
xdiv2 ip in d2p d2n vbn vcc 0 div2
xc2c d2p d2n fbclk vbn vcc vdd 0 c2c
xdiv8 fbclk fb fbb s0 s1 s2 s3 vdd 0 div8

* State bits into the logic's flip-flops
xstate_input0 state_input0 s0 vdd 0 sg13g2_buf_1
xstate_input1 state_input1 s1 vdd 0 sg13g2_buf_1
xstate_input2 state_input2 s2 vdd 0 sg13g2_buf_1
xstate_input3 state_input3 s3 vdd 0 sg13g2_buf_1

.options method=trap noinit
.save v(ref_in) v(ref_clk) v(fb) v(fbb) v(early) v(fbclk) v(d2p) v(d2n) v(tankp) v(tankn) v(ip) v(in) v(qp) v(qn) v(clk_ip) v(clk_in)
.control
set num_threads=1
set filetype=binary
tran 1p 6.05u 0 5p
write swap_3_cml.raw
rusage all
.endc
.end
