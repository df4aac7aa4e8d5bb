* Output buffer driven by the quadrature divider at 2.05 GHz

* Run from the repository root after make netlist, with the kit's .spiceinit beside you:
*   ngspice -b benches/decks/cml_outbuf.sp
* python3 benches/crossings.py --bench cml_outbuf --corner fast runs it at another corner and
* takes the rating margin of both buffers from the waveform it writes.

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
* A 0.35 V single-ended tank is the smallest that the oscillator gives at the fast corner, and
* there the input pair's emitters, and so the tail's collector, sit highest.
.param fin=4.1e9 amp=0.35
.param omega='2*3.14159265*fin'
.param ctank='1/(omega*omega*0.4e-9) - 60e-15'
.param side='sqrt(ctank/(1.5e-15*capk))'
.param rtank='omega*omega*0.64e-18/2'

* Supplies
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vobi vcc vcc_obi 0

* Tail bias fixture, ten diode-connected unit tails at 100 uA each
xfixr vcc vbn 0 rppd w=1e-6 l=58.9e-6 m=10 b=0
xfixq vbn vbn fixe 0 npn13G2 Nx=1 m=10
xfixe fixe 0 0 rppd w=1e-6 l=7e-6 m=10 b=0
xfixc vbn 0 cap_cmim w=30e-6 l=30e-6 m=1

* Tank replica
xcoil tank_p tank_n vcc coil
xctp tank_p 0 cap_cmim w={side*1e-6} l={side*1e-6} m=1
xctn tank_n 0 cap_cmim w={side*1e-6} l={side*1e-6} m=1
idrv tank_n tank_p sin(0 {2*amp/rtank} {fin} 0 0 0)

* Divider with every load it has in the core
xiq tank_p tank_n ip in qp qn vbn vcc 0 iqdiv
xwip ip 0 cparasitic C=15f
xwin in 0 cparasitic C=15f
xwqp qp 0 cparasitic C=15f
xwqn qn 0 cparasitic C=15f
xdiv ip in div_p div_n vbn vcc 0 div2
xc2c div_p div_n fbclk vbn vcc vdd 0 c2c
xfbload fbclk 0 cap_cmim w=3.4e-6 l=3.4e-6 m=1
xdum qp qn vbn vcc vdd 0 dummy
xobi ip in clk_ip clk_in vbn vcc_obi 0 outbuf
xobq qp qn clk_qp clk_qn vbn vcc 0 outbuf

* Output pins, 0.3 pF each
xpip clk_ip 0 cap_cmim w=14.1e-6 l=14.1e-6 m=1
xpin clk_in 0 cap_cmim w=14.1e-6 l=14.1e-6 m=1
xpqp clk_qp 0 cap_cmim w=14.1e-6 l=14.1e-6 m=1
xpqn clk_qn 0 cap_cmim w=14.1e-6 l=14.1e-6 m=1

.control
set num_threads=1
set filetype=binary
tran 1p 10n 0 2p
let start = 6n
let vo = v(clk_ip) - v(clk_in)

* Swing, single-ended peak to peak
meas tran pin_max max v(clk_ip) from=$&start to=10n
meas tran pin_min min v(clk_ip) from=$&start to=10n
let outbuf_swing_v = pin_max - pin_min
print outbuf_swing_v

* Edges, 20 to 80 % of the differential swing
meas tran dmax max vo from=$&start to=10n
meas tran dmin min vo from=$&start to=10n
let low = dmin + 0.2*(dmax - dmin)
let high = dmin + 0.8*(dmax - dmin)
meas tran rise_from when vo=$&low rise=1 td=$&start
meas tran rise_to when vo=$&high rise=1 td=$&rise_from
meas tran fall_from when vo=$&high fall=1 td=$&start
meas tran fall_to when vo=$&low fall=1 td=$&fall_from
let outbuf_rise_ps = 1e12*(rise_to - rise_from)
let outbuf_fall_ps = 1e12*(fall_to - fall_from)
print outbuf_rise_ps outbuf_fall_ps

* Tail operating point and supply current
meas tran tail_max_v max v(xobi.tail) from=$&start to=10n
meas tran i_outbuf avg i(vobi) from=$&start to=10n
let outbuf_ma = 1e3*i_outbuf
print tail_max_v outbuf_ma
write outbuf.raw all
.endc
.end
