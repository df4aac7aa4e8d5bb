* Quadrature divider sensitivity, differential sine through a source resistance

* Run from the repository root after make netlist, with the kit's .spiceinit beside you:
*   ngspice -b benches/decks/cml_sensitivity.sp
* Step fin and amp (single-ended amplitude at the source) to trace the sensitivity curve.
* The divider divides when f_i_ghz is fin/2 and the I periods agree (period_spread near 0).
* Keep the maximum step under a sixtieth of the input period.

.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 vcc=2.5
.temp 25

.include build/netlist/iqdiv.spice
.include build/netlist/div2.spice
.include build/netlist/c2c.spice
.include build/netlist/dummy.spice
.include build/netlist/outbuf.spice
.options method=trap

.param fin=4.1e9 amp=0.2

* Supplies, one ammeter a block
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
viq vcc vcc_iq 0
vdiv vcc vcc_div 0
vdum vcc vcc_dum 0
vobi vcc vcc_obi 0
vobq vcc vcc_obq 0

* Tail bias fixture
* Ten diode-connected unit tails at 100 uA each, so that the base current of the 116 units
* on vbn costs a few percent of tail current even at hbt_wcs and 125 C.
xfixr vcc vbn 0 rppd w=1e-6 l=58.9e-6 m=10 b=0
xfixq vbn vbn fixe 0 npn13G2 Nx=1 m=10
xfixe fixe 0 0 rppd w=1e-6 l=7e-6 m=10 b=0
xfixc vbn 0 cap_cmim w=30e-6 l=30e-6 m=1

* Source at the tank's common mode, 100 ohm a side
vsp src_p vcc sin(0 {amp} {fin} 0 0 0)
vsn src_n vcc sin(0 {-amp} {fin} 0 0 0)
rsp src_p tank_p 100
rsn src_n tank_n 100

* Divider and loads
xiq tank_p tank_n ip in qp qn vbn vcc_iq 0 iqdiv
xwip ip 0 cparasitic C=15f
xwin in 0 cparasitic C=15f
xwqp qp 0 cparasitic C=15f
xwqn qn 0 cparasitic C=15f
xdiv ip in div_p div_n vbn vcc_div 0 div2
xdum qp qn vbn vcc_dum vdd 0 dummy
xobi ip in clk_ip clk_in vbn vcc_obi 0 outbuf
xobq qp qn clk_qp clk_qn vbn vcc_obq 0 outbuf

* Converter on the feedback divider with the clock load of div8, as in the dummy, and the output pins
xc2c div_p div_n fbclk vbn vcc_div vdd 0 c2c
xfbload fbclk 0 cap_cmim w=2.65e-6 l=2.65e-6 m=1
xpip clk_ip 0 cap_cmim w=14.1e-6 l=14.1e-6 m=1
xpin clk_in 0 cap_cmim w=14.1e-6 l=14.1e-6 m=1
xpqp clk_qp 0 cap_cmim w=14.1e-6 l=14.1e-6 m=1
xpqn clk_qn 0 cap_cmim w=14.1e-6 l=14.1e-6 m=1

.control
set num_threads=1
tran 0.5p 11n 0 1p

* Eight periods of I after 3 ns
let vi = v(ip) - v(in)
meas tran t1 when vi=0 rise=1 td=3n
meas tran t2 when vi=0 rise=2 td=3n
meas tran t5 when vi=0 rise=5 td=3n
meas tran t8 when vi=0 rise=8 td=3n
meas tran t9 when vi=0 rise=9 td=3n
let f_i_ghz = 8e-9/(t9 - t1)
let period_spread = ((t2 - t1) - (t9 - t8))/((t9 - t1)/8)
print f_i_ghz period_spread
.endc
.end
