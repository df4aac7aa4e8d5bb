* cmos_refbuf: reference buffer with the detector and 50 fF of clock pins
* typical corner; a signoff run puts its own corner here
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 25
.param vdd=1.2 vcc=2.5

.include sg13g2_stdcell.spice
.include ../../build/netlist/refbuf.spice
.include ../../build/netlist/bbpd.spice
.param tedge=100p
.options method=trap rshunt=1e9
vdd vdd 0 {vdd}
vdr vddr 0 {vdd}

* 125 MHz reference through a 50 Ohm rppd, 100 ps edges
vref refsrc 0 pulse(0 {vdd} 1n {tedge} {tedge} {4n-tedge} 8n)
xrs refsrc refin 0 rppd w=4u l=0.5u b=0 m=1
xcpad refin 0 cparasitic C=20f

xdut refin refclk vddr 0 refbuf

* loads: the detector and about 50 fF of standard-cell clock pins
xcw refclk 0 cparasitic C=10f
xbb refclk fb fbb early earlyb vdd 0 bbpd
xfb1 fb 0 vdd 0 sg13g2_inv_1
xfb2 fbb vdd vdd 0 sg13g2_inv_1
xlk1 k1 refclk vdd 0 sg13g2_inv_2
xlk2 k2 refclk vdd 0 sg13g2_inv_2
xlk3 k3 refclk vdd 0 sg13g2_inv_2
xlk4 k4 refclk vdd 0 sg13g2_inv_2
xlk5 k5 refclk vdd 0 sg13g2_inv_2
xlk6 k6 refclk vdd 0 sg13g2_inv_2
xlk7 k7 refclk vdd 0 sg13g2_inv_2
xlk8 k8 refclk vdd 0 sg13g2_inv_2

.control
set num_threads=1
tran 2p 26n
meas tran vdd_end find v(vdd) at=20n
let lo = 0.2*vdd_end
let hi = 0.8*vdd_end
let half = 0.5*vdd_end
meas tran tr1 when v(refclk)=$&lo rise=1 from=16n
meas tran tr2 when v(refclk)=$&hi rise=1 from=16n
meas tran tf1 when v(refclk)=$&hi fall=1 from=16n
meas tran tf2 when v(refclk)=$&lo fall=1 from=16n
let rise_ps = (tr2 - tr1)*1e12
let fall_ps = (tf2 - tf1)*1e12
echo refbuf_rise_ps = "$&rise_ps"
echo refbuf_fall_ps = "$&fall_ps"
meas tran tin when v(refin)=$&half rise=1 from=16n
meas tran tout when v(refclk)=$&half rise=1 from=16n
meas tran tinf when v(refin)=$&half fall=1 from=16n
meas tran toutf when v(refclk)=$&half fall=1 from=16n
let dr = (tout - tin)*1e12
let df = (toutf - tinf)*1e12
echo refbuf_delay_rise_ps = "$&dr"
echo refbuf_delay_fall_ps = "$&df"
meas tran thi when v(refclk)=$&half fall=1 from=$&tout
meas tran tnext when v(refclk)=$&half rise=1 from=$&thi
let duty = (thi - tout)/(tnext - tout)*100
echo refbuf_duty_pct = "$&duty"
meas tran idd avg i(vdr) from=8.5n to=24.5n
let iua = -idd*1e6
echo refbuf_idd_ua = "$&iua"
.endc
.end
