* pll_core: the analog blocks of aegquadclock joined

.subckt pll_core ref_in ref_clk early fb s0 s1 s2 s3
+ c0_in c1_in c2_in c3_in c4_in
+ f0_in f1_in f2_in f3_in f4_in f5_in f6_in f7_in f8_in f9_in f10_in
+ clk_ip clk_in clk_qp clk_qn pd vcc vdd gnd

* bias
xbias pd vbn vbd vcc vdd gnd bias

* oscillator, coil and code buffers
xcodes c0_in c1_in c2_in c3_in c4_in f0_in f1_in f2_in f3_in f4_in f5_in f6_in f7_in f8_in f9_in f10_in
+ c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 vdd gnd codebuf
xdco tankp tankn c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 vbd vcc vdd gnd dco
xcoil tankp tankn vcc coil

* drawn quadrature divider with div2 on I and the dummy div2 on Q, and its loads
xdivider tankp tankn ip in qp qn d2p d2n dummy_p dummy_n vbn vcc gnd quadrature_divider
xbufi ip in clk_ip clk_in vbn vcc gnd outbuf
xbufq qp qn clk_qp clk_qn vbn vcc gnd outbuf

* dummy converter, so Q's divider sees the load of I's, with about div8's 11 fF on its output
xc2cq dummy_p dummy_n dummy_out vbn vcc vdd gnd c2c
xdummy_load dummy_out gnd cap_cmim w=2.65u l=2.65u m=1

* feedback divider
xc2c d2p d2n fbclk vbn vcc vdd gnd c2c
xdiv8 fbclk fb fbb s0 s1 s2 s3 vdd gnd div8

* reference and detector
xrefbuf ref_in ref_clk vdd gnd refbuf
xbbpd ref_clk fb fbb early earlyb vdd gnd bbpd
.ends pll_core
