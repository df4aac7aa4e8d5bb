* Loaded oscillator for the blocks bench: static codes, a code change, charge kicks or the banks powered down

* From the repository root, with the kit's .spiceinit in the working folder:
*   ngspice -b benches/decks/blocks_oscillator.sp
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
.include ../../build/netlist/bias.spice
.include ../../build/netlist/dco.spice
.include ../../build/netlist/codebuf.spice
.include ../../build/extracted/quadrature_divider_reduced.spice
.include ../../build/netlist/outbuf.spice
.include ../../build/netlist/c2c.spice
.include ../../build/netlist/div8.spice
.include ../../build/netlist/refbuf.spice
.include ../../build/netlist/bbpd.spice
.include sg13g2_stdcell.spice
* end corner

.include ../../spice/coil.spice

* Codes before and after the change at time change
.param coarse=16 fine=1024 next_coarse=16 next_fine=1024 change=1

* Start-up kick across the tank (current over 20 ps) that brings it near its settled swing
.param kick=0.045

* Large-signal averages of the slow nodes, from the bench's start run at the corner
.param vbn=0.98 bias_r=1.72 vbd=1.02 bias_rd=1.76 tail=1.0 vbb=2.23 bp=2.21 bn=2.21

* Charge kicks: two trains of equal spacing, each live or at zero current, so that the kicked
* runs and the run without kicks step through the same breakpoints
.param kick_width=2p kick_spacing=2.6n first_kick=1 second_kick=1 first_current=0 second_current=0

* Oscillator powered down (bias pd high), for the settling of the banks alone
.param powered_down=0

* Every node held through 1 GOhm: under KLU the operating point at slow otherwise ends in the
* HBTs' NaN in the bias cell
.options method=trap klu rshunt=1e9

* begin start state
* Slow nodes held at their averages in the operating point, then released. vbn and vbd are held
* together with the bias cell's filter nodes r and rd: vbn held alone lets the cell's loop wind up
* and lift vbn by 35 mV.
* The tail node's collector capacitance charges over about 2 ns once the tank swings.
.ic v(vbn)={vbn} v(xbias.r)={bias_r} v(vbd)={vbd} v(xbias.rd)={bias_rd}
+ v(xdco.tailc)={tail} v(xdco.vbb)={vbb} v(xdco.bp)={bp} v(xdco.bn)={bn}
* end start state

* Supplies
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vpd pd 0 {powered_down*vdd}

* Bias
xbias pd vbn vbd vcc vdd 0 bias

* Code levels into the kit buffers, switching 50 ps after change
.func level(code, weight) {vdd*(floor(code/weight) - 2*floor(code/(2*weight)))}
.param edge={change+50p}
vc0 c0_in 0 pwl(0 {level(coarse,1)} {change} {level(coarse,1)} {edge} {level(next_coarse,1)})
vc1 c1_in 0 pwl(0 {level(coarse,2)} {change} {level(coarse,2)} {edge} {level(next_coarse,2)})
vc2 c2_in 0 pwl(0 {level(coarse,4)} {change} {level(coarse,4)} {edge} {level(next_coarse,4)})
vc3 c3_in 0 pwl(0 {level(coarse,8)} {change} {level(coarse,8)} {edge} {level(next_coarse,8)})
vc4 c4_in 0 pwl(0 {level(coarse,16)} {change} {level(coarse,16)} {edge} {level(next_coarse,16)})
vf0 f0_in 0 pwl(0 {level(fine,1)} {change} {level(fine,1)} {edge} {level(next_fine,1)})
vf1 f1_in 0 pwl(0 {level(fine,2)} {change} {level(fine,2)} {edge} {level(next_fine,2)})
vf2 f2_in 0 pwl(0 {level(fine,4)} {change} {level(fine,4)} {edge} {level(next_fine,4)})
vf3 f3_in 0 pwl(0 {level(fine,8)} {change} {level(fine,8)} {edge} {level(next_fine,8)})
vf4 f4_in 0 pwl(0 {level(fine,16)} {change} {level(fine,16)} {edge} {level(next_fine,16)})
vf5 f5_in 0 pwl(0 {level(fine,32)} {change} {level(fine,32)} {edge} {level(next_fine,32)})
vf6 f6_in 0 pwl(0 {level(fine,64)} {change} {level(fine,64)} {edge} {level(next_fine,64)})
vf7 f7_in 0 pwl(0 {level(fine,128)} {change} {level(fine,128)} {edge} {level(next_fine,128)})
vf8 f8_in 0 pwl(0 {level(fine,256)} {change} {level(fine,256)} {edge} {level(next_fine,256)})
vf9 f9_in 0 pwl(0 {level(fine,512)} {change} {level(fine,512)} {edge} {level(next_fine,512)})
vf10 f10_in 0 pwl(0 {level(fine,1024)} {change} {level(fine,1024)} {edge} {level(next_fine,1024)})
xcodes c0_in c1_in c2_in c3_in c4_in f0_in f1_in f2_in f3_in f4_in f5_in f6_in f7_in f8_in f9_in f10_in
+ c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 vdd 0 codebuf

* Oscillator and coil
xdco tankp tankn c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 vbd vcc vdd 0 dco
xcoil tankp tankn vcc coil

* Quadrature divider and its loads
xdivider tankp tankn ip in qp qn d2p d2n dummy_p dummy_n vbn vcc 0 quadrature_divider
xbufi ip in clk_ip clk_in vbn vcc 0 outbuf
xbufq qp qn clk_qp clk_qn vbn vcc 0 outbuf
xload_clk_ip clk_ip 0 cap_cmim w=14.1u l=14.1u m=1
xload_clk_in clk_in 0 cap_cmim w=14.1u l=14.1u m=1
xload_clk_qp clk_qp 0 cap_cmim w=14.1u l=14.1u m=1
xload_clk_qn clk_qn 0 cap_cmim w=14.1u l=14.1u m=1

* Both converters loaded by div8's 11 fF clock input alone. The run that times the divider chain
* replaces the feedback converter's load with div8 from state 0000, refbuf and bbpd.
xc2cq dummy_p dummy_n dummy_out vbn vcc vdd 0 c2c
xdummy_load dummy_out 0 cap_cmim w=2.65u l=2.65u m=1
xc2c d2p d2n fbclk vbn vcc vdd 0 c2c
* begin feedback load
xfb_load fbclk 0 cap_cmim w=2.65u l=2.65u m=1
* end feedback load

* Start-up kick after the operating point
ikick tankn tankp pwl(0 0 1p {kick} 21p {kick} 22p 0)

* Kick trains into the tank
ifirst tankn tankp pulse(0 {first_current} {first_kick} 0.2p 0.2p {kick_width-0.2p} {kick_spacing})
isecond tankn tankp pulse(0 {second_current} {second_kick} 0.2p 0.2p {kick_width-0.2p} {kick_spacing})

* begin control
.control
set num_threads=1
set filetype=binary
tran 1p 3n 0 5p
let vd = v(tankp) - v(tankn)
write blocks_oscillator.raw vd
rusage tranpoints
.endc
* end control
.end
