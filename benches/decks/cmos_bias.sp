* cmos_bias: start-up in both supply orders, power-down and the unit tail current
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

* With xmu at 0.5 the restart after power-down stops on "timestep too small" at 125 C;
* 0.4 damps trap integration just enough.
.options method=trap xmu=0.4 rshunt=1e9
.param tvcc=0 tvdd=10u tramp=2u

* supplies ramped from zero, vcc first (tvcc=0) or vdd first (tvdd=0)
vccb vccb 0 pwl(0 0 {tvcc} 0 {tvcc+tramp} {vcc})
vccl vccl 0 pwl(0 0 {tvcc} 0 {tvcc+tramp} {vcc})
vdd vdd 0 pwl(0 0 {tvdd} 0 {tvdd+tramp} {vdd})

* power-down from logic gates, asserted from 25 us to 30 us
vpdi pdi 0 pwl(0 0 25u 0 25.01u {vdd} 30u {vdd} 30.01u 0)
xpd1 pdb pdi vdd 0 sg13g2_inv_1
xpd2 pd pdb vdd 0 sg13g2_inv_1

xdut pd vbn vbd vccb vdd 0 bias

* 150 unit tails under CML pairs whose bases sit 0.3 V below vcc; turned off from 35 us to 36 us
ebl bl 0 vol='max(v(vccl)-0.3,0)'
xqp vccl bl tl 0 npn13G2 Nx=1 m=150
xql tl vbn el 0 npn13G2 Nx=1 m=150
xrl el eoff 0 rppd w=1u l=7u b=0 m=150
voff eoff 0 pwl(0 0 35u 0 36u {vdd})
xcl vbn 0 cparasitic C=300f

* one unit tail measured alone
xqpt vccl bl tt 0 npn13G2 Nx=1
xqt tt vbn et 0 npn13G2 Nx=1
vit et et2 0
xrt et2 0 0 rppd w=1u l=7u b=0 m=1

.control
set num_threads=1
set worst_start = 0
set worst_restart = 0
foreach order 0 1
  if $order = 0
    alterparam tvcc=0
    alterparam tvdd=10u
  else
    alterparam tvcc=10u
    alterparam tvdd=0
  end
  reset
  tran 10n 40u 0 2n
  let itail = i(vit)
  let icc = -i(vccb)
  let iccd = -i(vdd)
  meas tran itail_on find itail at=24u
  meas tran icc_on find icc at=24u
  meas tran vbn_on find v(vbn) at=24u
  meas tran itail_pd find itail at=29.5u
  meas tran icc_pd find icc at=29.5u
  meas tran idd_pd find iccd at=29.5u
  meas tran itail_back find itail at=34.5u
  meas tran itail_free find itail at=39.5u
  let i90 = 0.9*itail_on
  meas tran tstart when itail=i90 rise=1
  let start_us = (tstart - 10u*$order)*1e6
  meas tran tback when itail=i90 rise=1 from=30u
  let restart_us = (tback - 30u)*1e6
  let tail_ua = itail_on*1e6
  let icc_ua = icc_on*1e6
  let pd_ua = (icc_pd + idd_pd)*1e6
  let reg_pct = abs(itail_free/itail_back - 1)*100
  echo order $order tail_ua "$&tail_ua" icc_ua "$&icc_ua" vbn "$&vbn_on" start_us "$&start_us" restart_us "$&restart_us" pd_ua "$&pd_ua" load_pct "$&reg_pct"
  if $order = 0
    set tail0 = "$&tail_ua"
    set icc0 = "$&icc_ua"
    set vbn0 = "$&vbn_on"
    set pd0 = "$&pd_ua"
    set reg0 = "$&reg_pct"
    set start0 = "$&start_us"
    set restart0 = "$&restart_us"
  else
    set tail1 = "$&tail_ua"
    set start1 = "$&start_us"
    set restart1 = "$&restart_us"
  end
end
echo bias_tail_ua = $tail0
let change = abs($tail1/$tail0 - 1)*100
echo bias_order_pct = "$&change"
echo bias_icc_ua = $icc0
echo bias_vbn_v = $vbn0
echo bias_pd_ua = $pd0
echo bias_load_pct = $reg0
let start = max($start0, $start1)
let restart = max($restart0, $restart1)
echo bias_start_us = "$&start"
echo bias_restart_us = "$&restart"
.endc
.end
