v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Quadrature monitor} -40 -260 0 0 0.5 0.5 {}
C {ipin.sym} -200 -180 0 0 {name=p1 lab=ip}
C {ipin.sym} -200 -160 0 0 {name=p2 lab=in}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=qp}
C {ipin.sym} -200 -120 0 0 {name=p4 lab=qn}
C {ipin.sym} -200 -100 0 0 {name=p5 lab=ref_clk}
C {ipin.sym} -200 -80 0 0 {name=p6 lab=mon_en}
C {ipin.sym} -200 -60 0 0 {name=p7 lab=mon_tap0}
C {ipin.sym} -200 -40 0 0 {name=p8 lab=mon_tap1}
C {ipin.sym} -200 -20 0 0 {name=p9 lab=mon_tap2}
C {ipin.sym} -200 0 0 0 {name=p10 lab=mon_tap3}
C {ipin.sym} -200 20 0 0 {name=p11 lab=mon_tap4}
C {ipin.sym} -200 40 0 0 {name=p12 lab=mon_tap5}
C {iopin.sym} -200 60 0 0 {name=p13 lab=mon_decision}
C {ipin.sym} -200 80 0 0 {name=p14 lab=vbn}
C {iopin.sym} -200 100 0 0 {name=p15 lab=vcc}
C {iopin.sym} -200 120 0 0 {name=p16 lab=vdd}
C {iopin.sym} -200 140 0 0 {name=p17 lab=gnd}
C {code.sym} 0 -120 0 0 {name=blocks
only_toplevel=false
value="xenable mon_en vbn vbm en_hv vcc vdd gnd mon_enable
xfront ip in qp qn xp xn vbm en_hv vcc gnd mon_front
xdecide xp ref_clk mon_en mon_tap0 mon_tap1 mon_tap2 mon_tap3 mon_tap4 mon_tap5 mon_decision vbm en_hv vcc vdd gnd mon_decide"}
