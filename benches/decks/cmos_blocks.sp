* cmos_blocks: bias, c2c, div8, refbuf and bbpd together
* typical corner; a signoff run puts its own corner here
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 25
.param vdd=1.2 vcc=2.5

.include sg13g2_stdcell.spice
.include ../../build/netlist/bias.spice
.include ../../build/netlist/c2c.spice
.include ../../build/netlist/div8.spice
.include ../../build/netlist/refbuf.spice
.include ../../build/netlist/bbpd.spice

.options method=trap rshunt=1e9
.param freq=1.025g per={1/freq} tedge=100p

* supplies
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vccf vccf 0 {vcc}

xbias 0 vbn vbd vcc vdd 0 bias

* CML stage standing in for div2, on its own supply
vip bp 0 pulse({vcc-0.55} {vcc-0.25} 0 {0.25*per} {0.25*per} {0.25*per} {per})
vin bn 0 pulse({vcc-0.25} {vcc-0.55} 0 {0.25*per} {0.25*per} {0.25*per} {per})
xq1 cn bp et 0 npn13G2 Nx=1
xq2 cp bn et 0 npn13G2 Nx=1
xrl1 vccf cp 0 rsil w=0.5u l=41.6u b=0 m=1
xrl2 vccf cn 0 rsil w=0.5u l=41.6u b=0 m=1
xqt et vbn ete 0 npn13G2 Nx=1 m=5
xrt ete 0 0 rppd w=1u l=7u b=0 m=5

* feedback path
xc2c cp cn clk vbn vcc vdd 0 c2c
xdiv clk fb fbb s0 s1 s2 s3 vdd 0 div8

* reference path: 125 MHz through a 50 Ohm rppd, 100 ps edges
vref refsrc 0 pulse(0 {vdd} 1n {tedge} {tedge} {4n-tedge} 8n)
xrs refsrc refin 0 rppd w=4u l=0.5u b=0 m=1
xcpad refin 0 cparasitic C=20f
xref refin refclk vdd 0 refbuf
xpd refclk fb fbb early earlyb vdd 0 bbpd

* wires and the logic's inputs
xcw1 clk 0 cparasitic C=5f
xcw2 fb 0 cparasitic C=5f
xcw3 fbb 0 cparasitic C=5f
xcw4 refclk 0 cparasitic C=10f
xlk1 k1 refclk vdd 0 sg13g2_inv_2
xlk2 k2 refclk vdd 0 sg13g2_inv_2
xlk3 k3 refclk vdd 0 sg13g2_inv_2
xlk4 k4 refclk vdd 0 sg13g2_inv_2
xlk5 k5 refclk vdd 0 sg13g2_inv_2
xlk6 k6 refclk vdd 0 sg13g2_inv_2
xlk7 k7 refclk vdd 0 sg13g2_inv_2
xlk8 k8 refclk vdd 0 sg13g2_inv_2
xle1 e1 early vdd 0 sg13g2_inv_1
xle2 e2 earlyb vdd 0 sg13g2_inv_1
xls0 n0 s0 vdd 0 sg13g2_inv_1
xls1 n1 s1 vdd 0 sg13g2_inv_1
xls2 n2 s2 vdd 0 sg13g2_inv_1
xls3 n3 s3 vdd 0 sg13g2_inv_1

.control
set num_threads=1
tran 10p 100n
meas tran vdd_end find v(vdd) at=50n
let half = 0.5*vdd_end
meas tran fbper trig v(fb) val=$&half rise=2 targ v(fb) val=$&half rise=10
let ratio = fbper/8/(8/1.025e9)
echo blocks_div_ratio = "$&ratio"
meas tran icc avg i(vcc) from=20n to=100n
meas tran idd avg i(vdd) from=20n to=100n
meas tran vcc_end find v(vcc) at=50n
let power = -(icc*vcc_end + idd*vdd_end)*1e3
echo blocks_power_mw = "$&power"
.endc
.end
