* Quadrature divider driven from the loaded oscillator's own tank

* From the repository root, with the kit's .spiceinit in the working folder:
*   ngspice -b benches/decks/iq_tank.sp
* The iq bench replaces the corner block with its run's header and netlists and sets the
* parameters below.

* begin corner
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 25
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

* Lock band and fine code of the loop bench
.param coarse=15 fine=1058

* Kick charge (current over 20 ps) that starts the tank at its settled swing
.param kick=0.0413

* Time step and run length
.param step=5p stop=10.5n
.csparam step={step} stop={stop}

* Gmin stepping first: plain Newton meets the HBT temperature NaN and stalls
* The default solver, because KLU's gmin stepping failed on 3 of 10 samples at slow (also with
* gmin at 1e-11 S), and KLU took the same transient time on this deck.
.options method=trap noopiter

* Supplies
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* Tail bias fixture
* Twenty diode-connected unit tails fed at 2 mA, so that the base current of the unit tails
* on vbn costs a few percent even at hbt_wcs and 125 C.
xqbias vbn vbn ebias 0 npn13G2 Nx=1 m=20
xrbias ebias 0 0 rppd w=1u l=7u b=0 m=20
xrfeed vcc vbn 0 rppd w=1u l=54.7u b=0 m=20
xcbias vbn 0 cap_cmim w=20u l=20u m=2

* dco tail bias from the bias cell
xbias 0 vbn_cell vbd vcc vdd 0 bias

* Code levels into the kit buffers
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
xdco outp outn c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 vbd vcc vdd 0 dco
xcoil outp outn vcc coil

* Quadrature divider and its loads
xdivider outp outn ip in qp qn d2p d2n dummy_p dummy_n vbn vcc 0 quadrature_divider
xbufi ip in clk_ip clk_in vbn vcc 0 outbuf
xbufq qp qn clk_qp clk_qn vbn vcc 0 outbuf

* Both converters loaded by div8's 11 fF clock input alone
xc2cq dummy_p dummy_n dummy_out vbn vcc vdd 0 c2c
xdummy_load dummy_out 0 cap_cmim w=2.65u l=2.65u m=1
xc2c d2p d2n fbclk vbn vcc vdd 0 c2c
xfb_load fbclk 0 cap_cmim w=2.65u l=2.65u m=1
xload_clk_ip clk_ip 0 cap_cmim w=14.1u l=14.1u m=1
xload_clk_in clk_in 0 cap_cmim w=14.1u l=14.1u m=1
xload_clk_qp clk_qp 0 cap_cmim w=14.1u l=14.1u m=1
xload_clk_qn clk_qn 0 cap_cmim w=14.1u l=14.1u m=1

* Start-up kick
* A 21 ps charge pulse across the tank after the operating point, which it leaves untouched.
ikick outn outp pwl(0 0 1p {kick} 21p {kick} 22p 0)

.control
set num_threads=1
set filetype=binary
save v(outp) v(outn) v(ip) v(in) v(qp) v(qn)
tran $&step $&stop 0 $&step
write iq.raw
rusage trantime tranpoints
.endc
.end
