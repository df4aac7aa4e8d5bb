* Loaded oscillator held at one bias point of its cycle, bases held by sources, for the blocks bench

* From the repository root, with the kit's .spiceinit in the working folder:
*   ngspice -b benches/decks/blocks_oscillator_bias.sp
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
.include sg13g2_stdcell.spice
* end corner

.include ../../spice/coil.spice

* Codes, and the tank's and bases' voltages at the bias point
.param coarse=16 fine=1024 tank_p=2.7 tank_n=2.3 bp=0.95 bn=0.95 base_p=-10u base_n=-10u

* Supplies and bias
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
xbias 0 vbn vbd vcc vdd 0 bias

* Static code levels into the kit buffers
.func level(code, weight) {vdd*(floor(code/weight) - 2*floor(code/(2*weight)))}
vc0 c0_in 0 {level(coarse,1)}
vc1 c1_in 0 {level(coarse,2)}
vc2 c2_in 0 {level(coarse,4)}
vc3 c3_in 0 {level(coarse,8)}
vc4 c4_in 0 {level(coarse,16)}
vf0 f0_in 0 {level(fine,1)}
vf1 f1_in 0 {level(fine,2)}
vf2 f2_in 0 {level(fine,4)}
vf3 f3_in 0 {level(fine,8)}
vf4 f4_in 0 {level(fine,16)}
vf5 f5_in 0 {level(fine,32)}
vf6 f6_in 0 {level(fine,64)}
vf7 f7_in 0 {level(fine,128)}
vf8 f8_in 0 {level(fine,256)}
vf9 f9_in 0 {level(fine,512)}
vf10 f10_in 0 {level(fine,1024)}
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

* Both converters loaded by div8's 11 fF clock input alone
* div8's own timing is taken in the chain deck, driven by div2's recorded output.
xc2cq dummy_p dummy_n dummy_out vbn vcc vdd 0 c2c
xdummy_load dummy_out 0 cap_cmim w=2.65u l=2.65u m=1
xc2c d2p d2n fbclk vbn vcc vdd 0 c2c
xfb_load fbclk 0 cap_cmim w=2.65u l=2.65u m=1

* Tank held by sources through current senses, the output the difference of the pins' currents
vtp holdp 0 dc {tank_p} ac 1
vtn holdn 0 dc {tank_n}
vsensep holdp tankp 0
vsensen holdn tankn 0
hsensep sensep 0 vsensep 1
hsensen sensen 0 vsensen 1

* Bases held at their voltages of the same moment; their currents are printed
vbasep xdco.bp 0 dc {bp}
vbasen xdco.bn 0 dc {bn}

* begin control
.control
set num_threads=1
op
print i(vbasep) i(vbasen)
.endc
* end control
.end
