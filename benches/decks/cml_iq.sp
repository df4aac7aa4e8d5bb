* Quadrature divider with its loads, driven from a tank replica

* Run from the repository root after make netlist, with the kit's .spiceinit beside you:
*   ngspice -b benches/decks/cml_iq.sp
* Other corners: change the .lib lines, .temp and the supplies together, and set capk to the
* corner's cap_cmim factor (1.1 at cap_wcs, 0.9 at cap_bcs) so that the replica stays tuned.

.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 vcc=2.5 capk=1.0
.temp 25

.include build/netlist/iqdiv.spice
.include build/netlist/div2.spice
.include build/netlist/c2c.spice
.include build/netlist/dummy.spice
.include build/netlist/outbuf.spice
.include spice/coil.spice
.options method=trap

* Tank drive
* amp is the single-ended tank amplitude. The replica capacitors take out the coil's own 40 fF
* and about 20 fF that iqdiv presents at the tank.
.param fin=4.1e9 amp=0.5
.param omega='2*3.14159265*fin'
.param ctank='1/(omega*omega*0.4e-9) - 60e-15'
.param side='sqrt(ctank/(1.5e-15*capk))'
.param rtank='omega*omega*0.64e-18/2'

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

* Tank replica
xcoil tank_p tank_n vcc coil
xctp tank_p 0 cap_cmim w={side*1e-6} l={side*1e-6} m=1
xctn tank_n 0 cap_cmim w={side*1e-6} l={side*1e-6} m=1
idrv tank_n tank_p sin(0 {2*amp/rtank} {fin} 0 0 0)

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
tran 1p 20n 0 2p
rusage trantime

* Settle for 12 ns, then measure four output periods on the differential signals
let start = 12n
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
let vo = v(clk_ip) - v(clk_in)
meas tran ti1 when vi=0 rise=1 td=$&start
meas tran ti5 when vi=0 rise=5 td=$&start
meas tran tif when vi=0 fall=1 td=$&start
meas tran tq1 when vq=0 rise=1 td=$&start
meas tran tqf when vq=0 fall=1 td=$&start
let period = (ti5 - ti1)/4
let lag_rise = (tq1 - ti1)/period - floor((tq1 - ti1)/period)
let lag_fall = (tqf - tif)/period - floor((tqf - tif)/period)
let iq_error_rise_deg = 360*lag_rise - 90
let iq_error_fall_deg = 360*lag_fall - 90
let duty_i_pct = 100*((tif - ti1)/period - floor((tif - ti1)/period))
meas tran tq2 when vq=0 rise=2 td=$&start
meas tran tqf2 when vq=0 fall=2 td=$&start
let duty_q_pct = 100*((tqf2 - tq2)/period - floor((tqf2 - tq2)/period))
let f_i_ghz = 1e-9/period
print f_i_ghz iq_error_rise_deg iq_error_fall_deg duty_i_pct duty_q_pct

* Swings, single-ended peak to peak
meas tran ip_max max v(ip) from=$&start to=20n
meas tran ip_min min v(ip) from=$&start to=20n
meas tran div_max max v(div_p) from=$&start to=20n
meas tran div_min min v(div_p) from=$&start to=20n
meas tran pin_max max v(clk_ip) from=$&start to=20n
meas tran pin_min min v(clk_ip) from=$&start to=20n
let swing_i = ip_max - ip_min
let swing_div2 = div_max - div_min
let swing_pin = pin_max - pin_min
print swing_i swing_div2 swing_pin

* Output buffer edges, 20 to 80 % of the differential swing
meas tran dmax max vo from=$&start to=20n
meas tran dmin min vo from=$&start to=20n
let low = dmin + 0.2*(dmax - dmin)
let high = dmin + 0.8*(dmax - dmin)
meas tran rise_from when vo=$&low rise=1 td=$&start
meas tran rise_to when vo=$&high rise=1 td=$&rise_from
meas tran fall_from when vo=$&high fall=1 td=$&start
meas tran fall_to when vo=$&low fall=1 td=$&fall_from
let rise_2080_ps = 1e12*(rise_to - rise_from)
let fall_2080_ps = 1e12*(fall_to - fall_from)
print rise_2080_ps fall_2080_ps

* Supply current of each block
meas tran i_iqdiv avg i(viq) from=$&start to=20n
meas tran i_div2 avg i(vdiv) from=$&start to=20n
meas tran i_dummy avg i(vdum) from=$&start to=20n
meas tran i_outbuf_i avg i(vobi) from=$&start to=20n
meas tran i_outbuf_q avg i(vobq) from=$&start to=20n
meas tran supply avg v(vcc) from=$&start to=20n
let power_mw = 1e3*supply*(i_iqdiv + i_div2 + i_dummy + i_outbuf_i + i_outbuf_q)
print power_mw
.endc
.end
