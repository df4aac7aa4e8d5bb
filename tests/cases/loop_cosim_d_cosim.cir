* loop_cosim under d_cosim with early held high
.options num_threads=1
vref ref 0 pulse(0 1.2 6n 100p 100p 3.9n 8n)
vearly early 0 dc 1.2
abridge_in [ref early] [ref_d early_d] bridge_in
.model bridge_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p
alogic [ref_d early_d] [c4 c3 c2 c1 c0 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0] logic
.model logic d_cosim simulation="ivlng" delay=200p sim_args=["loop_cosim.vvp" "+coarse=9" "+integral=98336768" "+kp=32768" "+ki=16384" "+gear=0" "+hold=4"]
abridge_out [f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0 c4 c3 c2 c1 c0] [a10 a9 a8 a7 a6 a5 a4 a3 a2 a1 a0 b4 b3 b2 b1 b0] bridge_out
.model bridge_out dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=50p t_fall=50p
.control
set num_threads=1
tran 10p 110n
let fine = v(a10)*1024+v(a9)*512+v(a8)*256+v(a7)*128+v(a6)*64+v(a5)*32+v(a4)*16+v(a3)*8+v(a2)*4+v(a1)*2+v(a0)
let crs = v(b4)*16+v(b3)*8+v(b2)*4+v(b1)*2+v(b0)
foreach t 1n 13n 21n 29n 37n 45n 53n 61n 69n 77n 85n 93n 101n
  meas tran f$t find fine at=$t
  meas tran c$t find crs at=$t
end
.endc
.end
