* cmos_bbpd: sense-amplifier flip-flop clocked through refbuf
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
.param skew=0 tedge=100p tfb=30p pre=0
* Tight tolerances keep the flip point steady to a few fs across the search.
.options method=trap reltol=1e-4 abstol=1e-14 vntol=1e-7 rshunt=1e9
vdd vdd 0 {vdd}
vdb vddb 0 {vdd}

* reference through a 50 Ohm rppd with 100 ps edges, in a 2.5 ns cycle so that each run lasts 4.5 ns
vref refsrc 0 pulse(0 {vdd} 0.3n {tedge} {tedge} {1n-tedge} 2.5n)
xrs refsrc refin 0 rppd w=4u l=0.5u b=0 m=1
xcpad refin 0 cparasitic C=20f
xrb refin refclk vdd 0 refbuf

* about 50 fF of logic clock pins and 10 fF of wire
xcw refclk 0 cparasitic C=10f
xlk1 k1 refclk vdd 0 sg13g2_inv_2
xlk2 k2 refclk vdd 0 sg13g2_inv_2
xlk3 k3 refclk vdd 0 sg13g2_inv_2
xlk4 k4 refclk vdd 0 sg13g2_inv_2
xlk5 k5 refclk vdd 0 sg13g2_inv_2
xlk6 k6 refclk vdd 0 sg13g2_inv_2
xlk7 k7 refclk vdd 0 sg13g2_inv_2
xlk8 k8 refclk vdd 0 sg13g2_inv_2

* feedback pair from inverters sized like the flip-flop outputs. fb is low at the first reference
* edge (pre=0) or high (pre=1), falls at 1.5 ns and rises again at 2.8 ns plus skew.
vfb fbsrc 0 pwl(0 {pre*vdd} 1.5n {pre*vdd} {1.5n+tfb} 0 {2.8n+skew-tfb/2} 0 {2.8n+skew+tfb/2} {vdd})
vfbb fbbsrc 0 pwl(0 {vdd-pre*vdd} 1.5n {vdd-pre*vdd} {1.5n+tfb} {vdd} {2.8n+skew-tfb/2} {vdd} {2.8n+skew+tfb/2} 0)
xd1 fbi fbsrc vdd 0 sg13g2_inv_1
xd2 fbbi fbbsrc vdd 0 sg13g2_inv_1
xd3 fb fbi vdd 0 sg13g2_inv_1
xd4 fbb fbbi vdd 0 sg13g2_inv_1

* wire and the other div8 loads, so that fb rises in about 55 ps as in the cmos_c2c deck
xcf1 fb 0 cparasitic C=9f
xcf2 fbb 0 cparasitic C=9f
xlf1 f1 fb vdd 0 sg13g2_buf_1
xlf2 f2 fbb vdd 0 sg13g2_buf_1

* detector and the logic inputs it drives
xdut refclk fb fbb early earlyb vddb 0 bbpd
xce1 early 0 cparasitic C=5f
xce2 earlyb 0 cparasitic C=5f
xle1 e1 early vdd 0 sg13g2_inv_1
xle2 e2 earlyb vdd 0 sg13g2_inv_1

.control
set num_threads=1

* supply charge over one reference cycle, fb toggling once
alterparam skew = 0
alterparam pre = 0
reset
tran 2p 4.5n
meas tran qdd integ i(vdb) from=0.2n to=2.7n
let idd = -qdd/8n*1e6
echo bbpd_idd_ua = "$&idd"
meas tran vdd_now find v(vdd) at=1n
let lo = 0.2*vdd_now
let hi = 0.8*vdd_now
meas tran fbr trig v(fb) val=$&lo rise=1 from=2n targ v(fb) val=$&hi rise=1 from=2n
let fbrise = fbr*1e12
echo bbpd_fb_rise_ps = "$&fbrise"

* find the skew where the decision flips, after a late and after an early decision
foreach prev 0 1
  set lo = -200e-12
  set hi = 200e-12
  repeat 18
    let mid = ($lo + $hi)/2
    set midv = "$&mid"
    alterparam skew = $midv
    alterparam pre = $prev
    reset
    tran 2p 4.5n
    meas tran vq find v(early) at=4.4n
    if vq > 0.6
      set lo = $midv
    else
      set hi = $midv
    end
  end
  let flip = ($lo + $hi)/2
  set flip$prev = "$&flip"
  let dfb = v(fb) - v(fbb)
  meas tran tref when v(refclk)=0.6 rise=2
  meas tran tx when dfb=0 rise=1 from=2n
  let aperture = (tx - tref)*1e12
  set aperture$prev = "$&aperture"
end
echo bbpd_aperture_ps = $aperture0
let hyst = ($flip1 - $flip0)*1e12
echo bbpd_hysteresis_ps = "$&hyst"

* decision time either side of the flip
set kk = 0
foreach dt 50e-12 1e-12 0.1e-12 0.01e-12
  let sk = $flip0 - $dt
  set skv = "$&sk"
  alterparam skew = $skv
  alterparam pre = 0
  reset
  tran 2p 4.5n
  meas tran tref when v(refclk)=0.6 rise=2
  meas tran tq when v(early)=0.6 cross=1 from=2.9n
  let tde = (tq - tref)*1e12
  set tdev = "$&tde"
  let sk = $flip1 + $dt
  set skv = "$&sk"
  alterparam skew = $skv
  alterparam pre = 1
  reset
  tran 2p 4.5n
  meas tran tref when v(refclk)=0.6 rise=2
  meas tran tq when v(early)=0.6 cross=1 from=2.9n
  let tdl = (tq - tref)*1e12
  set tdlv = "$&tdl"
  echo skew $dt early_ps $tdev late_ps $tdlv
  let kn = $kk + 1
  set kk = "$&kn"
  if $kk = 1
    set clke = $tdev
    set clkl = $tdlv
  end
  if $kk = 2
    set t1e = $tdev
    set t1l = $tdlv
  end
  if $kk = 3
    set t01e = $tdev
    set t01l = $tdlv
  end
  if $kk = 4
    set t001e = $tdev
    set t001l = $tdlv
  end
end
let clkq = max($clke, $clkl)
echo bbpd_clk_q_ps = "$&clkq"
let tdec = max($t01e, $t01l)/1000
echo bbpd_decide_ns = "$&tdec"
let taue = ($t001e - $t1e)/ln(100)
let taul = ($t001l - $t1l)/ln(100)
let tau = max(taue, taul)
echo bbpd_tau_ps = "$&tau"
.endc
.end
