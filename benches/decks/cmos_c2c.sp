* cmos_c2c: c2c driven by a CML stage like div2, loaded by div8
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
.include ../../build/netlist/bbpd.spice

* The flip-flops and the converter's high-gain chain make the operating point hard to find.
* A 1 GOhm shunt on every node (1 nA at 1 V) lets it converge at every corner.
.options method=trap rshunt=1e9
.param freq=1.025g per={1/freq}

* supplies, one a block
vcc vcc 0 {vcc}
vccc vccc 0 {vcc}
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vddv vddv 0 {vdd}

xbias 0 vbn vbd vcc vdd 0 bias

* CML stage standing in for div2: 0.5 mA tail, 600 Ohm rsil loads
vip bp 0 pulse({vcc-0.55} {vcc-0.25} 0 {0.25*per} {0.25*per} {0.25*per} {per})
vin bn 0 pulse({vcc-0.25} {vcc-0.55} 0 {0.25*per} {0.25*per} {0.25*per} {per})
xq1 cn bp et 0 npn13G2 Nx=1
xq2 cp bn et 0 npn13G2 Nx=1
xrl1 vcc cp 0 rsil w=0.5u l=41.6u b=0 m=1
xrl2 vcc cn 0 rsil w=0.5u l=41.6u b=0 m=1
xqt et vbn ete 0 npn13G2 Nx=1 m=5
xrt ete 0 0 rppd w=1u l=7u b=0 m=5
xcw1 cp 0 cparasitic C=10f
xcw2 cn 0 cparasitic C=10f

* converter, with a zero-volt source that reads its input current
vcin cp cpd 0
xdut cpd cn clk vbn vccc vddc 0 c2c
xcw3 clk 0 cparasitic C=5f

* divider and its loads: the detector inputs and the logic's sampling flip-flops
xdiv clk fb fbb s0 s1 s2 s3 vddv 0 div8
xcw4 fb 0 cparasitic C=5f
xcw5 fbb 0 cparasitic C=5f
xpd 0 fb fbb early earlyb vdd 0 bbpd
xl0 n0 s0 vdd 0 sg13g2_inv_1
xl1 n1 s1 vdd 0 sg13g2_inv_1
xl2 n2 s2 vdd 0 sg13g2_inv_1
xl3 n3 s3 vdd 0 sg13g2_inv_1
xcw6 s0 0 cparasitic C=5f
xcw7 s1 0 cparasitic C=5f
xcw8 s2 0 cparasitic C=5f
xcw9 s3 0 cparasitic C=5f

.control
set num_threads=1
tran 10p 40n

* levels
meas tran vdd_end find v(vdd) at=30n
let lo = 0.2*vdd_end
let hi = 0.8*vdd_end
let half = 0.5*vdd_end

* edges of the converter output
meas tran trise when v(clk)=$&lo rise=1 from=30n
meas tran trise2 when v(clk)=$&hi rise=1 from=$&trise
meas tran tfall when v(clk)=$&hi fall=1 from=30n
meas tran tfall2 when v(clk)=$&lo fall=1 from=$&tfall
let rise_ps = (trise2 - trise)*1e12
let fall_ps = (tfall2 - tfall)*1e12
echo c2c_rise_ps = "$&rise_ps"
echo c2c_fall_ps = "$&fall_ps"

* duty cycle of eight cycles, one divider period
meas tran tper trig v(clk) val=$&half rise=1 from=24n targ v(clk) val=$&half rise=9 from=24n
meas tran tfirst when v(clk)=$&half rise=1 from=24n
let dmin = 100
let dmax = 0
let k = 0
while k < 8
  let tstart = tfirst + k*tper/8 - 0.1n
  meas tran tr when v(clk)=$&half rise=1 from=$&tstart
  meas tran tf when v(clk)=$&half fall=1 from=$&tr
  let duty = (tf - tr)/(tper/8)*100
  if duty < dmin
    let dmin = duty
  end
  if duty > dmax
    let dmax = duty
  end
  let k = k + 1
end
echo c2c_duty_min_pct = "$&dmin"
echo c2c_duty_max_pct = "$&dmax"

* supply currents over the divider period
let tend = tfirst + tper
meas tran idd avg i(vddc) from=$&tfirst to=$&tend
meas tran icc avg i(vccc) from=$&tfirst to=$&tend
meas tran idiv avg i(vddv) from=$&tfirst to=$&tend
let c2c_vdd = -idd*1e6
let c2c_vcc = -icc*1e6
let div8_vdd = -idiv*1e6
echo c2c_idd_ua = "$&c2c_vdd"
echo c2c_icc_ua = "$&c2c_vcc"
echo div8_idd_ua = "$&div8_vdd"

* divide ratio, feedback edge and skew of fbb against fb
meas tran fbper trig v(fb) val=$&half rise=1 from=24n targ v(fb) val=$&half rise=2 from=24n
let ratio = fbper/tper*8
echo div8_ratio = "$&ratio"
meas tran tfb when v(fb)=$&half rise=1 from=24n
meas tran tfb2 when v(fb)=$&hi rise=1 from=24n
meas tran tfb1 when v(fb)=$&lo rise=1 from=24n
let dfb = v(fb) - v(fbb)
meas tran tcross when dfb=0 rise=1 from=24n
let fbrise = (tfb2 - tfb1)*1e12
let skew = (tcross - tfb)*1e12
echo div8_fb_rise_ps = "$&fbrise"
echo div8_cross_skew_ps = "$&skew"

* input capacitance as charge over swing on one rising input edge
let tlo = tfirst + 0.5*tper/8
meas tran tvmin min_at v(cpd) from=$&tfirst to=$&tlo
let thigh = tvmin + 0.5*tper/8
meas tran tvmax max_at v(cpd) from=$&tvmin to=$&thigh
meas tran qin integ i(vcin) from=$&tvmin to=$&tvmax
meas tran vinlo find v(cpd) at=$&tvmin
meas tran vinhi find v(cpd) at=$&tvmax
let cin = qin/(vinhi - vinlo)*1e15
echo c2c_cin_ff = "$&cin"
.endc
.end
