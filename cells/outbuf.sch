v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML output buffer} -40 -260 0 0 0.5 0.5 {}
T {120 ohm: 337 mV into 0.3 pF, tracks the tail} 60 5 0 0 0.2 0.2 {}
T {as the other load} 700 5 0 0 0.2 0.2 {}
T {Nx=1: 2.8 mA near peak fT} 60 182 0 0 0.2 0.2 {}
T {matches the other side} 700 182 0 0 0.2 0.2 {}
T {28 units: 2.8 mA tail} 380 342 0 0 0.2 0.2 {}
T {64 ohm: drops 0.2 V so the tail keeps Vce under 1.4 V at 2.625 V} 560 200 0 0 0.2 0.2 {}
T {28 units} 380 425 0 0 0.2 0.2 {}
T {outp wire} 40 605 0 0 0.2 0.2 {}
T {outn wire} 200 605 0 0 0.2 0.2 {}
T {tail wire} 360 605 0 0 0.2 0.2 {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 -180 0 0 {name=p2 lab=inn}
C {opin.sym} -80 -160 0 0 {name=p3 lab=outp}
C {opin.sym} -80 -140 0 0 {name=p4 lab=outn}
C {ipin.sym} -200 -120 0 0 {name=p5 lab=vbn}
C {iopin.sym} -200 -100 0 0 {name=p6 lab=vcc}
C {iopin.sym} -200 -80 0 0 {name=p7 lab=gnd}
C {sg13g2_pr/rppd.sym} 20 0 0 0 {name=R1
w=3e-6
l=1.12e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=outp}
C {sg13g2_pr/rppd.sym} 660 0 0 0 {name=R2
w=3e-6
l=1.12e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 660 -30 0 1 {name=l3 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 660 30 0 1 {name=l4 sig_type=std_logic lab=outn}
C {sg13g2_pr/npn13G2.sym} 0 160 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 130 0 1 {name=l5 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 160 0 0 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 190 0 1 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 160 0 1 {name=l8 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 640 160 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 660 130 0 1 {name=l9 sig_type=std_logic lab=outp}
C {lab_pin.sym} 620 160 0 0 {name=l10 sig_type=std_logic lab=inn}
C {lab_pin.sym} 660 190 0 1 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 660 160 0 1 {name=l12 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 320 320 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1 m=28
format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"
lvs_format="Q@name @pinlist @model le=900e-9 we=70.0n m=@m"}
C {lab_pin.sym} 340 290 0 1 {name=l13 sig_type=std_logic lab=tail_collector}
C {lab_pin.sym} 300 320 0 0 {name=l14 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 340 350 0 1 {name=l15 sig_type=std_logic lab=degen}
C {lab_pin.sym} 340 320 0 1 {name=l16 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 520 200 0 0 {name=R4
w=6e-6
l=1.2e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 520 170 0 1 {name=l25 sig_type=std_logic lab=tail}
C {lab_pin.sym} 520 230 0 1 {name=l26 sig_type=std_logic lab=tail_collector}
C {sg13g2_pr/rppd.sym} 340 420 0 0 {name=R3
w=1e-6
l=7e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=28}
C {lab_pin.sym} 340 390 0 1 {name=l17 sig_type=std_logic lab=degen}
C {lab_pin.sym} 340 450 0 1 {name=l18 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=C1
model=cparasitic
C=5f
spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l19 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 630 0 1 {name=l20 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 160 600 0 0 {name=C2
model=cparasitic
C=5f
spiceprefix=X}
C {lab_pin.sym} 160 570 0 1 {name=l21 sig_type=std_logic lab=outn}
C {lab_pin.sym} 160 630 0 1 {name=l22 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 320 600 0 0 {name=C3
model=cparasitic
C=3f
spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l23 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 630 0 1 {name=l24 sig_type=std_logic lab=gnd}
