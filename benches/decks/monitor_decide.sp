* Monitor code search with the XOR level held, one comparator decision a tap

* From the repository root, with the kit's .spiceinit in the working folder:
*   ngspice -b benches/decks/monitor_decide.sp
* The monitor bench replaces the corner block with its run's header and netlists and sets the
* parameters below. The control block runs the logic's search, a short transient for each bit
* from the top, and prints each tap tried with the decision read at the end of its run. It sets
* the taps with alter rather than alterparam, because a reset costs a quarter of the run.

* begin corner
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 25
.param vdd=1.2 vcc=2.5
.include ../../build/netlist/mon_filter.spice
.include ../../build/netlist/mon_string.spice
.include ../../build/netlist/mon_mux2.spice
.include ../../build/netlist/mon_select.spice
.include ../../build/netlist/mon_comparator.spice
.include ../../build/netlist/mon_enable.spice
.include ../../build/netlist/mon_decide.spice
* end corner

* begin cells
.include sg13g2_stdcell.spice
* end cells

* XOR level at xp, the tap of a single run, and the bits of the search
.param level=2.183 tap=32 bits=6

* Reference clock edge, the time the decision is read, and the time step
* The latch resolves a 0.5 mV input in 0.6 ns, and each further 45 ps takes an input e times smaller.
.param edge=0.2n stop=1.5n step=10p
.csparam edge={edge} stop={stop} step={step} bits={bits} vdd={vdd}

* Gmin stepping first: plain Newton meets the HBT temperature NaN and stalls
* The default solver, because KLU failed the operating point of one tap at slow and was no faster here.
.options method=trap noopiter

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

* XOR level, held where the XOR run settled, so that the filter starts at its average
vxp xp 0 {level}

* Comparator's output latch reset in the operating point
* Left alone, the operating point puts the NOR latch at its mid-rail balance, and near a tap its race
* at the clock edge turned decisions over within 0.7 mV of the tap.
.ic v(xdecide.xcompare.q)=0 v(xdecide.xcompare.qb)={vdd}

* Tap and enable at the logic's levels
.func bit(code, weight) {vdd*(floor(code/weight) - 2*floor(code/(2*weight)))}
vtap0 tap0 0 {bit(tap,1)}
vtap1 tap1 0 {bit(tap,2)}
vtap2 tap2 0 {bit(tap,4)}
vtap3 tap3 0 {bit(tap,8)}
vtap4 tap4 0 {bit(tap,16)}
vtap5 tap5 0 {bit(tap,32)}
ven mon_en 0 {vdd}

* Reference clock through a kit buffer, one rising edge
vclock clock_source 0 pulse(0 {vdd} {edge} 50p 50p 10n 20n)
xclock ref_clk clock_source vdd 0 sg13g2_buf_1
xenable mon_en vbn vbm en_hv vcc vdd 0 mon_enable
xdecide xp ref_clk mon_en tap0 tap1 tap2 tap3 tap4 tap5 decision vbm en_hv vcc vdd 0 mon_decide
xdecision_load decision 0 cap_cmim w=2.65u l=2.65u m=1

.control
set num_threads=1
let code = 0
let weight = 2^(bits - 1)
while weight >= 1
  let trial = code + weight
  let place = 1
  let index = 0
  while index < bits
    let level = vdd*(floor(trial/place) - 2*floor(trial/(2*place)))
    alter vtap$&index dc = $&level
    let place = place*2
    let index = index + 1
  end
  save v(decision)
  tran $&step $&stop 0 $&step
  let decided = v(decision)[length(v(decision)) - 1]
  let points = length(time)
  echo "tap $&trial decision $&decided points $&points"
  if decided > vdd/2
    let code = trial
  end
  let weight = weight/2
  destroy all
end
echo "code $&code"
rusage trantime
.endc
.end
