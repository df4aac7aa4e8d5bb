v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-way transmission-gate mux} -40 -260 0 0 0.5 0.5 {}
C {iopin.sym} -200 -180 0 0 {name=p1 lab=a}
C {iopin.sym} -200 -160 0 0 {name=p2 lab=b}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=s}
C {ipin.sym} -200 -120 0 0 {name=p4 lab=sb}
C {iopin.sym} -200 -100 0 0 {name=p5 lab=out}
C {iopin.sym} -200 -80 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 -60 0 0 {name=p7 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=m1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l1 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 100 0 0 {name=l2 sig_type=std_logic lab=sb}
C {lab_pin.sym} 20 130 0 0 {name=l3 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 100 0 0 {name=l4 sig_type=std_logic lab=gnd}
T {1 um: passes the low end of the taps} -20 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=m2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l5 sig_type=std_logic lab=out}
C {lab_pin.sym} 280 100 0 0 {name=l6 sig_type=std_logic lab=s}
C {lab_pin.sym} 320 130 0 0 {name=l7 sig_type=std_logic lab=a}
C {lab_pin.sym} 320 100 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {2 um: carries the 0.7 to 1.0 V taps} 280 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=m3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l9 sig_type=std_logic lab=b}
C {lab_pin.sym} 580 100 0 0 {name=l10 sig_type=std_logic lab=s}
C {lab_pin.sym} 620 130 0 0 {name=l11 sig_type=std_logic lab=out}
C {lab_pin.sym} 620 100 0 0 {name=l12 sig_type=std_logic lab=gnd}
T {as m1} 580 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 100 0 0 {name=m4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l13 sig_type=std_logic lab=out}
C {lab_pin.sym} 880 100 0 0 {name=l14 sig_type=std_logic lab=sb}
C {lab_pin.sym} 920 130 0 0 {name=l15 sig_type=std_logic lab=b}
C {lab_pin.sym} 920 100 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {as m2} 880 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 100 0 0 {name=cw1
model=cparasitic
C=1f
spiceprefix=X}
C {lab_pin.sym} 1200 70 0 1 {name=l17 sig_type=std_logic lab=out}
C {lab_pin.sym} 1200 130 0 1 {name=l18 sig_type=std_logic lab=gnd}
T {out wire} 1180 160 0 0 0.2 0.2 {}
