* Monitor XOR pair on the drawn divider, driven from a tank replica

* From the repository root, with the kit's .spiceinit in the working folder:
*   ngspice -b benches/decks/monitor_xor.sp
* The monitor bench replaces the corner block with its run's header and netlists, the skew block
* with the point's capacitors and the start block with its corner's start state, and sets the
* parameters below.

* begin corner
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 25
.param vdd=1.2 vcc=2.5
.include ../../build/extracted/quadrature_divider_reduced.spice
.include ../../build/netlist/outbuf.spice
.include ../../build/netlist/c2c.spice
.include ../../build/netlist/mon_xor.spice
.include ../../build/netlist/mon_front.spice
.include ../../build/netlist/mon_filter.spice
.include ../../build/netlist/mon_enable.spice
* end corner

* begin cells
.include sg13g2_stdcell.spice
* end cells

.include ../../spice/coil.spice

* Tank replica's frequency and single-ended peak (half the loaded tank's differential peak)
.param fin=4e9 amp=0.2245

* Monitor enable level before and after enable_at, time step and run length
.param enabled_first=1 enabled_then=1 enable_at=0.1n step=5p stop=10n
.csparam step={step} stop={stop}

* Gmin stepping first: plain Newton meets the HBT temperature NaN and stalls
* KLU finds the operating point only with the start state below, so the run that makes a start
* state takes the default solver.
* begin solver
.options method=trap noopiter klu
* end solver

* begin start state
* Every HBT's thermal node at its average with the divider running and the monitor on, so that
* the monitor's tails, cold in the operating point, do not warm up through the run
.include monitor_start_tt.sp
* end start state

* Supplies
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* Tail bias fixture
* Twenty diode-connected unit tails fed at 2 mA, so that the base current of the 170 unit tails
* on vbn costs a few percent even at hbt_wcs and 125 C.
xqbias vbn vbn ebias 0 npn13G2 Nx=1 m=20
xrbias ebias 0 0 rppd w=1u l=7u b=0 m=20
xrfeed vcc vbn 0 rppd w=1u l=54.7u b=0 m=20
xcbias vbn 0 cap_cmim w=20u l=20u m=2

* Tank replica at fin with the corner's swing, tuned with the corner's cap_cmim
.param capk='cap_carea/1.5e-15'
.param omega='2*3.14159265*fin'
.param ctank='1/(omega*omega*0.4e-9) - 60e-15'
.param side='sqrt(ctank/(1.5e-15*capk))'
.param rtank='omega*omega*0.64e-18/2'
xcoil tank_p tank_n vcc coil
xctp tank_p 0 cap_cmim w={side*1e-6} l={side*1e-6} m=1
xctn tank_n 0 cap_cmim w={side*1e-6} l={side*1e-6} m=1
idrv tank_n tank_p sin(0 {2*amp/rtank} {fin} 0 0 0)

* Drawn divider, its wires, buffers, converters and pin loads
xdivider tank_p tank_n ip in qp qn div_p div_n dummy_p dummy_n vbn vcc 0 quadrature_divider
xwip ip 0 cparasitic C=15f
xwin in 0 cparasitic C=15f
xwqp qp 0 cparasitic C=15f
xwqn qn 0 cparasitic C=15f
xbufi ip in clk_ip clk_in vbn vcc 0 outbuf
xbufq qp qn clk_qp clk_qn vbn vcc 0 outbuf
xload_clk_ip clk_ip 0 cap_cmim w=14.1u l=14.1u m=1
xload_clk_in clk_in 0 cap_cmim w=14.1u l=14.1u m=1
xload_clk_qp clk_qp 0 cap_cmim w=14.1u l=14.1u m=1
xload_clk_qn clk_qn 0 cap_cmim w=14.1u l=14.1u m=1
xc2c div_p div_n fbclk vbn vcc vdd 0 c2c
xfb_load fbclk 0 cap_cmim w=2.65u l=2.65u m=1
xc2cq dummy_p dummy_n dummy_out vbn vcc vdd 0 c2c
xdummy_load dummy_out 0 cap_cmim w=2.65u l=2.65u m=1

* Skew capacitors, equal on both legs of Q (Q late) or of I (Q early)
* begin skew
xskew_qp qp 0 cap_cmim w=5.6u l=5.6u m=1
xskew_qn qn 0 cap_cmim w=5.6u l=5.6u m=1
* end skew

* Monitor XOR pair with its follower
* An operating point with the monitor on converges only with the start state's thermal nodes held,
* so the run that makes a start state turns the monitor on at enable_at.
vmon_en mon_en 0 pwl(0 {enabled_first*vdd} {enable_at} {enabled_first*vdd} {enable_at+50p} {enabled_then*vdd})
xenable mon_en vbn vbm en_hv vcc vdd 0 mon_enable
xfront ip in qp qn xp xn vbm en_hv vcc 0 mon_front
xfilter xp filtered vbm en_hv vcc 0 mon_filter

.control
set num_threads=1
set filetype=binary
* begin outputs
save v(ip) v(in) v(qp) v(qn) v(xp)
* end outputs
tran $&step $&stop 0 $&step
write xor.raw
rusage trantime tranpoints
.endc
.end
