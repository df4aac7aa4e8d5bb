v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Dummy feedback divider} -40 -260 0 0 0.5 0.5 {}
T {The divider and converter are placed as instances of div2 and c2c, so Q sees exactly the load that I sees.
The converter output drives nothing, because c2c's input load does not depend on it.} 0 -60 0 0 0.2 0.2 {}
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
