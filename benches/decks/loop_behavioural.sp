* Behavioural bang-bang loop with the loop filter in d_cosim

* Build the logic and run from an output folder, which receives loop_behavioural.vcd:
*   iverilog -g2012 -o loop_cosim.vvp rtl/loop_cosim.sv rtl/loop_filter.sv
*   ngspice -b benches/decks/loop_behavioural.sp
*   PYTHONPATH=python python3 -m aegquadclock.lock loop_behavioural.vcd
* d_cosim loads Icarus through ivlng.so and ivlng.vpi in ngspice's library folder.
* The first node of each d_cosim vector is the most significant bit of the Verilog port.

.param vdd=1.2
.param tref=8n tedge=50p

* Oscillator tuning law
.param fhigh=4.35e9 ccoarse=23f cfine=55a ctank=1.97p

* Phase step
* tlock is the reference crossing that meets fb exactly at the detector, measured with tphase=0.
* Measure it again after changing any delay in this deck.
.param tlock=8.136475n tphase=20p

* Reference through its source resistance
* adc_bridge switches at the first time point past its threshold, so each edge of the
* PWL puts a breakpoint on the crossing and another 0.1 ps after it, and the node is left unloaded.
vref refsource 0 pwl(0 0 {tedge/2} {vdd/2} {tedge/2+0.1p} {vdd/2+vdd*0.1p/tedge} {tedge} {vdd}
+ {tref/2} {vdd} {tref/2+tedge/2} {vdd/2} {tref/2+tedge/2+0.1p} {vdd/2-vdd*0.1p/tedge} {tref/2+tedge} 0
+ {tref} 0) r=0 td={tlock-tphase-tedge/2}
rref refsource ref 50

* Logic
* Preset coarse 13 and integral 1106.0511 LSB give 4.000 GHz. Kp of 0.352 LSB makes Kp x Kf 4.15e-6
* (Kf 1.18e-5 at 4.000 GHz), and Ki of Kp/119 gives damping 1.5 at 0.35 ps rms detector jitter.
abridge_in [ref early] [ref_d early_in] bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
alogic [ref_d early_in] [c4 c3 c2 c1 c0 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0] logic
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
* d_osc stops on a zero frequency in the first operating-point pass, so its control
* carries the frequency in GHz less 1 and its table starts at 1 GHz.
bfrequency frequency 0 v={fhigh/1e9}/sqrt(1 + v(capacitance)*{1f/ctank}) - 1
aoscillator frequency osc oscillator
.model oscillator d_osc cntl_array=[0 10] freq_array=[1e9 11e9] duty_cycle=0.5 init_phase=0
+ rise_delay=1p fall_delay=1p

* Divide by 32
adivide1 osc1b osc null null osc1 osc1b toggle
adivide2 osc2b osc1 null null osc2 osc2b toggle
adivide3 osc3b osc2 null null osc3 osc3b toggle
adivide4 osc4b osc3 null null osc4 osc4b toggle
adivide5 fbb osc4 null null fb fbb toggle
.model toggle d_dff clk_delay=5p set_delay=5p reset_delay=5p rise_delay=1p fall_delay=1p ic=0

* Bang-bang detector
adetector fb ref_d null null early_d earlyb_d detector
.model detector d_dff clk_delay=150p set_delay=150p reset_delay=150p rise_delay=1p fall_delay=1p ic=0
abridge_early [early_d] [early] bridge_early
.model bridge_early dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

.options method=trap noinit
.control
set num_threads=1
tran 1p 6u 0 50p
eprvcd ref_d fb early_d > loop_behavioural.vcd
rusage time
.endc
.end
