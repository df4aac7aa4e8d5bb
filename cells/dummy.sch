v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Dummy feedback divider} -40 -260 0 0 0.5 0.5 {}
T {The divider and converter are placed as instances of div2 and c2c, so Q sees exactly the load that I sees.
The converter output carries about the 11 fF of div8's clock input and wire, because unloaded it rings above vdd.} 0 -60 0 0 0.2 0.2 {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=clkp}
C {ipin.sym} -200 -180 0 0 {name=p2 lab=clkn}
C {ipin.sym} -200 -160 0 0 {name=p3 lab=vbn}
C {iopin.sym} -200 -140 0 0 {name=p4 lab=vcc}
C {iopin.sym} -200 -120 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 -100 0 0 {name=p6 lab=gnd}
C {code.sym} 0 0 0 0 {name=instances
only_toplevel=false
value="xdivider clkp clkn out_p out_n vbn vcc gnd div2
xconverter out_p out_n converted vbn vcc vdd gnd c2c"}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C1
model=cap_cmim
w=2.65e-6
l=2.65e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l1 sig_type=std_logic lab=converted}
C {lab_pin.sym} 0 230 0 1 {name=l2 sig_type=std_logic lab=gnd}
