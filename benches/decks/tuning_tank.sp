* Loaded oscillator at one code or across one code change

* From the repository root, with the kit's .spiceinit in the working folder:
*   ngspice -b benches/decks/tuning_tank.sp
* The tuning bench replaces the corner block with its run's header and netlists, sets the
* parameters below and writes the runs of the .control block.

* begin corner
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 125
.param vdd=1.2 vcc=2.5
.include ../../build/netlist/dco.spice
.include ../../build/netlist/bias.spice
.include ../../build/netlist/codebuf.spice
.include ../../build/extracted/quadrature_divider_reduced.spice
.include ../../build/netlist/outbuf.spice
.include ../../build/netlist/c2c.spice
.include sg13g2_stdcell.spice
* end corner

.include ../../spice/coil.spice

* Codes before and after the change at time change
.param coarse=16 fine=1024 next_coarse=16 next_fine=1024 change=2n

* Kick charge (current over 20 ps) that starts the tank near its settled swing
.param kick=0.033

* Large-signal averages of the slow nodes (tt, 125 C, band 16), taken from an earlier run
.param fvb=0.8481 fxh=0.8481 fyh=0.8481 fxl=0.8481 fyl=0.8481 vbb=2.222

* Gmin stepping first: plain Newton meets the HBT temperature NaN and stalls
* The default solver, because KLU's operating point failed at slow and 125 C on a carry code
.options method=trap noopiter

* Slow nodes held at their averages in the operating point, then released
* vbn is left free: the fixture holds it through a diode, and holding it as well stops gmin stepping.
.ic v(xdco.fvb)={fvb} v(xdco.fxh)={fxh} v(xdco.fyh)={fyh} v(xdco.fxl)={fxl} v(xdco.fyl)={fyl} v(xdco.vbb)={vbb}

* Supplies, the oscillator's own through sense sources
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vscc vcc vccd 0
vsdd vdd vddd 0

* Tail bias fixture
* Twenty diode-connected unit tails fed at 2 mA, so that the base current of the unit tails
* on vbn costs a few percent even at hbt_wcs and 125 C.
xqbias vbn vbn ebias 0 npn13G2 Nx=1 m=20
xrbias ebias 0 0 rppd w=1u l=7u b=0 m=20
xrfeed vcc vbn 0 rppd w=1u l=54.7u b=0 m=20
xcbias vbn 0 cap_cmim w=20u l=20u m=2

* dco tail bias from the bias cell
xbias 0 vbn_cell vbd vcc vdd 0 bias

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
xdco outp outn c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 vbd vccd vddd 0 dco
xcoil outp outn vccd coil

* Quadrature divider and its loads
xdivider outp outn ip in qp qn d2p d2n dummy_p dummy_n vbn vcc 0 quadrature_divider
xbufi ip in clk_ip clk_in vbn vcc 0 outbuf
xbufq qp qn clk_qp clk_qn vbn vcc 0 outbuf
xload_clk_ip clk_ip 0 cap_cmim w=14.1u l=14.1u m=1
xload_clk_in clk_in 0 cap_cmim w=14.1u l=14.1u m=1
xload_clk_qp clk_qp 0 cap_cmim w=14.1u l=14.1u m=1
xload_clk_qn clk_qn 0 cap_cmim w=14.1u l=14.1u m=1

* Both converters loaded by div8's 11 fF clock input alone
* The tank's frequency does not see div8's edges, which would cost about a third of every run.
xc2cq dummy_p dummy_n dummy_out vbn vcc vdd 0 c2c
xdummy_load dummy_out 0 cap_cmim w=2.65u l=2.65u m=1
xc2c d2p d2n fbclk vbn vcc vdd 0 c2c
xfb_load fbclk 0 cap_cmim w=2.65u l=2.65u m=1

* Start-up kick
* A 21 ps charge pulse across the tank after the operating point, which it leaves untouched.
ikick outn outp pwl(0 0 1p {kick} 21p {kick} 22p 0)

.control
set num_threads=1
set filetype=binary
tran 5p 2.2n 0 5p
let vd = v(outp) - v(outn)
write tuning_tank.raw vd
.endc
.end
