v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Follower and rppd low-pass} -40 -260 0 0 0.5 0.5 {}
C {ipin.sym} -200 -180 0 0 {name=p1 lab=in}
C {opin.sym} -80 -160 0 0 {name=p2 lab=out}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=vbm}
C {ipin.sym} -200 -120 0 0 {name=p4 lab=en_hv}
C {iopin.sym} -200 -100 0 0 {name=p5 lab=vcc}
C {iopin.sym} -200 -80 0 0 {name=p6 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 100 0 0 {name=q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 70 0 1 {name=l1 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -20 100 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 130 0 1 {name=l3 sig_type=std_logic lab=emitter}
C {lab_pin.sym} 20 100 0 1 {name=l4 sig_type=std_logic lab=gnd}
T {Nx=1 follower: shifts the XOR level one Vbe down} -20 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=mtail l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l5 sig_type=std_logic lab=emitter}
C {lab_pin.sym} 280 100 0 0 {name=l6 sig_type=std_logic lab=en_hv}
C {lab_pin.sym} 320 130 0 0 {name=l7 sig_type=std_logic lab=tail_source}
C {lab_pin.sym} 320 100 0 0 {name=l8 sig_type=std_logic lab=gnd}
T {thick-oxide switch: holds the off tail's Vce low, on-drop under 50 mV} 280 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 100 0 0 {name=rtail
w=1e-6
l=5.56e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 600 70 0 1 {name=l9 sig_type=std_logic lab=tail_source}
C {lab_pin.sym} 600 130 0 1 {name=l10 sig_type=std_logic lab=tail_collector}
T {1.5 kOhm: drops 0.3 V so the tail keeps Vce under 1.4 V at 2.625 V} 580 160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 100 0 0 {name=qtail model=npn13G2 spiceprefix=X Nx=1 m=2
format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"
lvs_format="Q@name @pinlist @model le=900e-9 we=70.0n m=@m"}
C {lab_pin.sym} 920 70 0 1 {name=l11 sig_type=std_logic lab=tail_collector}
C {lab_pin.sym} 880 100 0 0 {name=l12 sig_type=std_logic lab=vbm}
C {lab_pin.sym} 920 130 0 1 {name=l13 sig_type=std_logic lab=tail_degen}
C {lab_pin.sym} 920 100 0 1 {name=l14 sig_type=std_logic lab=gnd}
T {m=2 unit tails: 0.2 mA, twenty times the divider} 880 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 100 0 0 {name=rtail_degen
w=1e-6
l=7e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=2}
C {lab_pin.sym} 1200 70 0 1 {name=l15 sig_type=std_logic lab=tail_degen}
C {lab_pin.sym} 1200 130 0 1 {name=l16 sig_type=std_logic lab=gnd}
T {unit tail degeneration, m=2} 1180 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 100 0 0 {name=r1
w=1e-6
l=134e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1500 70 0 1 {name=l17 sig_type=std_logic lab=emitter}
C {lab_pin.sym} 1500 130 0 1 {name=l18 sig_type=std_logic lab=out}
T {34.5 kOhm: with r2, 0.58 of the follower level, 20 kOhm seen from out} 1480 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 100 0 0 {name=r2
w=1e-6
l=185e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1800 70 0 1 {name=l19 sig_type=std_logic lab=out}
C {lab_pin.sym} 1800 130 0 1 {name=l20 sig_type=std_logic lab=gnd}
T {47.6 kOhm} 1780 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 100 0 0 {name=c1
model=cap_cmim
w=32.66e-6
l=32.66e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 2100 70 0 1 {name=l21 sig_type=std_logic lab=out}
C {lab_pin.sym} 2100 130 0 1 {name=l22 sig_type=std_logic lab=gnd}
T {1.6 pF: with 20 kOhm a 5 MHz pole} 2080 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 340 0 0 {name=cw1
model=cparasitic
C=3f
spiceprefix=X}
C {lab_pin.sym} 0 310 0 1 {name=l23 sig_type=std_logic lab=emitter}
C {lab_pin.sym} 0 370 0 1 {name=l24 sig_type=std_logic lab=gnd}
T {emitter wire} -20 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 340 0 0 {name=cw2
model=cparasitic
C=3f
spiceprefix=X}
C {lab_pin.sym} 300 310 0 1 {name=l25 sig_type=std_logic lab=out}
C {lab_pin.sym} 300 370 0 1 {name=l26 sig_type=std_logic lab=gnd}
T {out wire} 280 400 0 0 0.2 0.2 {}
