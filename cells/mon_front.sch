v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Monitor XOR pair and loads} -40 -260 0 0 0.5 0.5 {}
C {ipin.sym} -200 -180 0 0 {name=p1 lab=ip}
C {ipin.sym} -200 -160 0 0 {name=p2 lab=in}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=qp}
C {ipin.sym} -200 -120 0 0 {name=p4 lab=qn}
C {iopin.sym} -200 -100 0 0 {name=p5 lab=xp}
C {iopin.sym} -200 -80 0 0 {name=p6 lab=xn}
C {ipin.sym} -200 -60 0 0 {name=p7 lab=vbm}
C {ipin.sym} -200 -40 0 0 {name=p8 lab=en_hv}
C {iopin.sym} -200 -20 0 0 {name=p9 lab=vcc}
C {iopin.sym} -200 0 0 0 {name=p10 lab=gnd}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=r1
w=2e-6
l=5.56e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 70 0 1 {name=l1 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 0 130 0 1 {name=l2 sig_type=std_logic lab=xp}
T {750 Ohm: 0.6 V for both tails, Vbc of the upper pair under 0.35 V} -20 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 100 0 0 {name=r2
w=2e-6
l=5.56e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 300 70 0 1 {name=l3 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 300 130 0 1 {name=l4 sig_type=std_logic lab=xn}
T {as r1} 280 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 100 0 0 {name=c1
model=cap_cmim
w=18.26e-6
l=18.26e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 600 70 0 1 {name=l5 sig_type=std_logic lab=xp}
C {lab_pin.sym} 600 130 0 1 {name=l6 sig_type=std_logic lab=vcc}
T {0.5 pF: 0.4 ns with r1, so the follower sees a small ripple} 580 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 100 0 0 {name=c2
model=cap_cmim
w=18.26e-6
l=18.26e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 900 70 0 1 {name=l7 sig_type=std_logic lab=xn}
C {lab_pin.sym} 900 130 0 1 {name=l8 sig_type=std_logic lab=vcc}
T {as c1} 880 160 0 0 0.2 0.2 {}
C {code.sym} 0 -120 0 0 {name=cells
only_toplevel=false
value="xi ip in qp qn xp xn vbm en_hv vcc gnd mon_xor
xq qp qn ip in xp xn vbm en_hv vcc gnd mon_xor"}
C {sg13g2_pr/cap_cpara.sym} 1200 100 0 0 {name=cw1
model=cparasitic
C=5f
spiceprefix=X}
C {lab_pin.sym} 1200 70 0 1 {name=l9 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1200 130 0 1 {name=l10 sig_type=std_logic lab=gnd}
T {xp wire} 1180 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 100 0 0 {name=cw2
model=cparasitic
C=5f
spiceprefix=X}
C {lab_pin.sym} 1500 70 0 1 {name=l11 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1500 130 0 1 {name=l12 sig_type=std_logic lab=gnd}
T {xn wire} 1480 160 0 0 0.2 0.2 {}
