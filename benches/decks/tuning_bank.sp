* Fine bank transient: five oscillators driven from one source at the tank's frequency and swing

* From the repository root, with the kit's .spiceinit in the working folder:
*   ngspice -b benches/decks/tuning_bank.sp
* Two copies step their fine code at time change (first to second, and second to third) and
* three hold first, second and third from the start. Their drive currents differ only in the
* fine bank, so the capacitance of each copy, cycle by cycle, isolates the bank's transient.
* The tuning bench replaces the corner block with its run's header and netlists and sets the
* parameters below.

* begin corner
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 125
.param vdd=1.2 vcc=2.5
.include ../../build/netlist/dco.spice
.include ../../build/netlist/bias.spice
.include ../../build/netlist/codebuf.spice
.include sg13g2_stdcell.spice
* end corner

* Band, the three fine codes and the time of the change
.param coarse=16 first=1023 second=1024 third=1025 change=1.5n

* Drive at the loaded tank's own frequency and differential swing
.param frequency=4.0043g swing=0.342

* KLU; the bench runs the deck again on the default solver when KLU's operating point fails (fast and 125 C)
.options method=trap noopiter klu reltol=1e-5

* Slow nodes of every copy held at their averages in the operating point, then released
.param fvb=0.8481 fxh=0.8481 fyh=0.8481 fxl=0.8481 fyl=0.8481 vbb=2.222
.ic v(xdco0.fvb)={fvb} v(xdco0.fxh)={fxh} v(xdco0.fyh)={fyh} v(xdco0.fxl)={fxl} v(xdco0.fyl)={fyl} v(xdco0.vbb)={vbb}
+ v(xdco1.fvb)={fvb} v(xdco1.fxh)={fxh} v(xdco1.fyh)={fyh} v(xdco1.fxl)={fxl} v(xdco1.fyl)={fyl} v(xdco1.vbb)={vbb}
+ v(xdco2.fvb)={fvb} v(xdco2.fxh)={fxh} v(xdco2.fyh)={fyh} v(xdco2.fxl)={fxl} v(xdco2.fyl)={fyl} v(xdco2.vbb)={vbb}
+ v(xdco3.fvb)={fvb} v(xdco3.fxh)={fxh} v(xdco3.fyh)={fyh} v(xdco3.fxl)={fxl} v(xdco3.fyl)={fyl} v(xdco3.vbb)={vbb}
+ v(xdco4.fvb)={fvb} v(xdco4.fxh)={fxh} v(xdco4.fyh)={fyh} v(xdco4.fxl)={fxl} v(xdco4.fyl)={fyl} v(xdco4.vbb)={vbb}

* Supplies
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* Tail bias fixture
* Twenty diode-connected unit tails fed at 2 mA, so that the base current of the unit tails
* on vbn costs a few percent even at hbt_wcs and 125 C.
xqbias vbn vbn ebias 0 npn13G2 Nx=1 m=20
xrbias ebias 0 0 rppd w=1u l=7u b=0 m=20
xrfeed vcc vbn 0 rppd w=1u l=54.7u b=0 m=20
xcbias vbn 0 cap_cmim w=20u l=20u m=2

* dco tail bias from the bias cell
xbias 0 vbn_cell vbd vcc vdd 0 bias

* Tank drive through 5 Ohm a side
vdp sourcep 0 sin({vcc} {swing/2} {frequency} 0 0 0)
vdn sourcen 0 sin({vcc} {-swing/2} {frequency} 0 0 0)
xrdp sourcep drivep 0 rppd w=50u l=1u b=0 m=1
xrdn sourcen driven 0 rppd w=50u l=1u b=0 m=1

* Coarse code, shared by every copy
.func level(code, weight) {vdd*(floor(code/weight) - 2*floor(code/(2*weight)))}
.param edge={change+50p}
vc0 c0_in 0 {level(coarse,1)}
vc1 c1_in 0 {level(coarse,2)}
vc2 c2_in 0 {level(coarse,4)}
vc3 c3_in 0 {level(coarse,8)}
vc4 c4_in 0 {level(coarse,16)}

* Copy 0: steps from first to second
vf0_0 f0_in0 0 pwl(0 {level(first,1)} {change} {level(first,1)} {edge} {level(second,1)})
vf1_0 f1_in0 0 pwl(0 {level(first,2)} {change} {level(first,2)} {edge} {level(second,2)})
vf2_0 f2_in0 0 pwl(0 {level(first,4)} {change} {level(first,4)} {edge} {level(second,4)})
vf3_0 f3_in0 0 pwl(0 {level(first,8)} {change} {level(first,8)} {edge} {level(second,8)})
vf4_0 f4_in0 0 pwl(0 {level(first,16)} {change} {level(first,16)} {edge} {level(second,16)})
vf5_0 f5_in0 0 pwl(0 {level(first,32)} {change} {level(first,32)} {edge} {level(second,32)})
vf6_0 f6_in0 0 pwl(0 {level(first,64)} {change} {level(first,64)} {edge} {level(second,64)})
vf7_0 f7_in0 0 pwl(0 {level(first,128)} {change} {level(first,128)} {edge} {level(second,128)})
vf8_0 f8_in0 0 pwl(0 {level(first,256)} {change} {level(first,256)} {edge} {level(second,256)})
vf9_0 f9_in0 0 pwl(0 {level(first,512)} {change} {level(first,512)} {edge} {level(second,512)})
vf10_0 f10_in0 0 pwl(0 {level(first,1024)} {change} {level(first,1024)} {edge} {level(second,1024)})
xcodes0 c0_in c1_in c2_in c3_in c4_in f0_in0 f1_in0 f2_in0 f3_in0 f4_in0 f5_in0 f6_in0 f7_in0 f8_in0 f9_in0 f10_in0
+ c0_0 c1_0 c2_0 c3_0 c4_0 f0_0 f1_0 f2_0 f3_0 f4_0 f5_0 f6_0 f7_0 f8_0 f9_0 f10_0 vdd 0 codebuf
vsp0 drivep p0 0
vsn0 driven n0 0
xdco0 p0 n0 c0_0 c1_0 c2_0 c3_0 c4_0
+ f0_0 f1_0 f2_0 f3_0 f4_0 f5_0 f6_0 f7_0 f8_0 f9_0 f10_0 vbd vcc vdd 0 dco

* Copy 1: steps from second to third
vf0_1 f0_in1 0 pwl(0 {level(second,1)} {change} {level(second,1)} {edge} {level(third,1)})
vf1_1 f1_in1 0 pwl(0 {level(second,2)} {change} {level(second,2)} {edge} {level(third,2)})
vf2_1 f2_in1 0 pwl(0 {level(second,4)} {change} {level(second,4)} {edge} {level(third,4)})
vf3_1 f3_in1 0 pwl(0 {level(second,8)} {change} {level(second,8)} {edge} {level(third,8)})
vf4_1 f4_in1 0 pwl(0 {level(second,16)} {change} {level(second,16)} {edge} {level(third,16)})
vf5_1 f5_in1 0 pwl(0 {level(second,32)} {change} {level(second,32)} {edge} {level(third,32)})
vf6_1 f6_in1 0 pwl(0 {level(second,64)} {change} {level(second,64)} {edge} {level(third,64)})
vf7_1 f7_in1 0 pwl(0 {level(second,128)} {change} {level(second,128)} {edge} {level(third,128)})
vf8_1 f8_in1 0 pwl(0 {level(second,256)} {change} {level(second,256)} {edge} {level(third,256)})
vf9_1 f9_in1 0 pwl(0 {level(second,512)} {change} {level(second,512)} {edge} {level(third,512)})
vf10_1 f10_in1 0 pwl(0 {level(second,1024)} {change} {level(second,1024)} {edge} {level(third,1024)})
xcodes1 c0_in c1_in c2_in c3_in c4_in f0_in1 f1_in1 f2_in1 f3_in1 f4_in1 f5_in1 f6_in1 f7_in1 f8_in1 f9_in1 f10_in1
+ c0_1 c1_1 c2_1 c3_1 c4_1 f0_1 f1_1 f2_1 f3_1 f4_1 f5_1 f6_1 f7_1 f8_1 f9_1 f10_1 vdd 0 codebuf
vsp1 drivep p1 0
vsn1 driven n1 0
xdco1 p1 n1 c0_1 c1_1 c2_1 c3_1 c4_1
+ f0_1 f1_1 f2_1 f3_1 f4_1 f5_1 f6_1 f7_1 f8_1 f9_1 f10_1 vbd vcc vdd 0 dco

* Copy 2: holds first
vf0_2 f0_in2 0 {level(first,1)}
vf1_2 f1_in2 0 {level(first,2)}
vf2_2 f2_in2 0 {level(first,4)}
vf3_2 f3_in2 0 {level(first,8)}
vf4_2 f4_in2 0 {level(first,16)}
vf5_2 f5_in2 0 {level(first,32)}
vf6_2 f6_in2 0 {level(first,64)}
vf7_2 f7_in2 0 {level(first,128)}
vf8_2 f8_in2 0 {level(first,256)}
vf9_2 f9_in2 0 {level(first,512)}
vf10_2 f10_in2 0 {level(first,1024)}
xcodes2 c0_in c1_in c2_in c3_in c4_in f0_in2 f1_in2 f2_in2 f3_in2 f4_in2 f5_in2 f6_in2 f7_in2 f8_in2 f9_in2 f10_in2
+ c0_2 c1_2 c2_2 c3_2 c4_2 f0_2 f1_2 f2_2 f3_2 f4_2 f5_2 f6_2 f7_2 f8_2 f9_2 f10_2 vdd 0 codebuf
vsp2 drivep p2 0
vsn2 driven n2 0
xdco2 p2 n2 c0_2 c1_2 c2_2 c3_2 c4_2
+ f0_2 f1_2 f2_2 f3_2 f4_2 f5_2 f6_2 f7_2 f8_2 f9_2 f10_2 vbd vcc vdd 0 dco

* Copy 3: holds second
vf0_3 f0_in3 0 {level(second,1)}
vf1_3 f1_in3 0 {level(second,2)}
vf2_3 f2_in3 0 {level(second,4)}
vf3_3 f3_in3 0 {level(second,8)}
vf4_3 f4_in3 0 {level(second,16)}
vf5_3 f5_in3 0 {level(second,32)}
vf6_3 f6_in3 0 {level(second,64)}
vf7_3 f7_in3 0 {level(second,128)}
vf8_3 f8_in3 0 {level(second,256)}
vf9_3 f9_in3 0 {level(second,512)}
vf10_3 f10_in3 0 {level(second,1024)}
xcodes3 c0_in c1_in c2_in c3_in c4_in f0_in3 f1_in3 f2_in3 f3_in3 f4_in3 f5_in3 f6_in3 f7_in3 f8_in3 f9_in3 f10_in3
+ c0_3 c1_3 c2_3 c3_3 c4_3 f0_3 f1_3 f2_3 f3_3 f4_3 f5_3 f6_3 f7_3 f8_3 f9_3 f10_3 vdd 0 codebuf
vsp3 drivep p3 0
vsn3 driven n3 0
xdco3 p3 n3 c0_3 c1_3 c2_3 c3_3 c4_3
+ f0_3 f1_3 f2_3 f3_3 f4_3 f5_3 f6_3 f7_3 f8_3 f9_3 f10_3 vbd vcc vdd 0 dco

* Copy 4: holds third
vf0_4 f0_in4 0 {level(third,1)}
vf1_4 f1_in4 0 {level(third,2)}
vf2_4 f2_in4 0 {level(third,4)}
vf3_4 f3_in4 0 {level(third,8)}
vf4_4 f4_in4 0 {level(third,16)}
vf5_4 f5_in4 0 {level(third,32)}
vf6_4 f6_in4 0 {level(third,64)}
vf7_4 f7_in4 0 {level(third,128)}
vf8_4 f8_in4 0 {level(third,256)}
vf9_4 f9_in4 0 {level(third,512)}
vf10_4 f10_in4 0 {level(third,1024)}
xcodes4 c0_in c1_in c2_in c3_in c4_in f0_in4 f1_in4 f2_in4 f3_in4 f4_in4 f5_in4 f6_in4 f7_in4 f8_in4 f9_in4 f10_in4
+ c0_4 c1_4 c2_4 c3_4 c4_4 f0_4 f1_4 f2_4 f3_4 f4_4 f5_4 f6_4 f7_4 f8_4 f9_4 f10_4 vdd 0 codebuf
vsp4 drivep p4 0
vsn4 driven n4 0
xdco4 p4 n4 c0_4 c1_4 c2_4 c3_4 c4_4
+ f0_4 f1_4 f2_4 f3_4 f4_4 f5_4 f6_4 f7_4 f8_4 f9_4 f10_4 vbd vcc vdd 0 dco

.control
set num_threads=1
set filetype=binary
tran 5p 11.5n 0 5p
write tuning_bank.raw v(drivep) v(driven) i(vsp0) i(vsn0) i(vsp1) i(vsn1) i(vsp2) i(vsn2) i(vsp3) i(vsn3) i(vsp4) i(vsn4)
.endc
.end
