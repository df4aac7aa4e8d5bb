v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {refbuf  reference clock buffer} -600 -120 0 0 0.5 0.5 {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=in}
C {opin.sym} -600 40 0 0 {name=p2 lab=out}
C {iopin.sym} -600 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -600 120 0 0 {name=p4 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=m1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=mid}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=gnd}
T {input stage: about 8 fF on the pad net, fan-out 4 to the driver} -90 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=m2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l5 sig_type=std_logic lab=mid}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 320 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {p twice n: trip near mid-supply} 210 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=m3 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=out}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=mid}
C {lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=gnd}
T {driver: about 30 ps edges into 70 fF of clock load} 510 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=m4 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l13 sig_type=std_logic lab=out}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=mid}
C {lab_pin.sym} 920 -30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {as m2} 810 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=cw1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l17 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1200 30 0 0 {name=l18 sig_type=std_logic lab=gnd}
T {about 13 um of wire} 1110 60 0 0 0.2 0.2 {}
