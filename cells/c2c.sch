v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {c2c  CML to CMOS clock converter} -600 -120 0 0 0.5 0.5 {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 40 0 0 {name=p2 lab=inn}
C {opin.sym} -600 80 0 0 {name=p3 lab=out}
C {ipin.sym} -600 120 0 0 {name=p4 lab=vbn}
C {iopin.sym} -600 160 0 0 {name=p5 lab=vcc}
C {iopin.sym} -600 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 240 0 0 {name=p7 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ca}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=gnd}
T {npn pair on the CML levels: gain that does not depend on the MOS corner} -90 60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=cb}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=gnd}
T {as q1} 210 60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=tail_collector}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=et}
C {lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=gnd}
T {unit tail, 100 uA} 510 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -200 0 0 {name=r8 w=1u l=15.1u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -230 0 0 {name=l90 sig_type=std_logic lab=tail}
C {lab_pin.sym} 600 -170 0 0 {name=l91 sig_type=std_logic lab=tail_collector}
T {about 4 kOhm: drops 0.4 V so the tail keeps Vce under 1.4 V at 2.625 V} 660 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=r3 w=1u l=7u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l13 sig_type=std_logic lab=et}
C {lab_pin.sym} 900 30 0 0 {name=l14 sig_type=std_logic lab=gnd}
T {unit tail emitter resistor} 810 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=r4 w=1u l=17u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l15 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1200 30 0 0 {name=l16 sig_type=std_logic lab=ca}
T {about 4.5 kOhm: 0.45 V swing} 1110 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=r5 w=1u l=17u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l17 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1500 30 0 0 {name=l18 sig_type=std_logic lab=cb}
T {as r4} 1410 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 220 0 0 {name=c2 model=cap_cmim w=4.5u l=4.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 190 0 0 {name=l19 sig_type=std_logic lab=ca}
C {lab_pin.sym} 0 250 0 0 {name=l20 sig_type=std_logic lab=ga}
T {about 30 fF: blocks the 2.2 V level} -90 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 220 0 0 {name=c3 model=cap_cmim w=4.5u l=4.5u m=1 spiceprefix=X}
C {lab_pin.sym} 300 190 0 0 {name=l21 sig_type=std_logic lab=cb}
C {lab_pin.sym} 300 250 0 0 {name=l22 sig_type=std_logic lab=gb}
T {as c2} 210 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 220 0 0 {name=r1 w=0.5u l=37u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 190 0 0 {name=l23 sig_type=std_logic lab=cmh}
C {lab_pin.sym} 600 250 0 0 {name=l24 sig_type=std_logic lab=ga}
T {about 100 kOhm: high-pass corner near 50 MHz} 510 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 220 0 0 {name=r2 w=0.5u l=37u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 190 0 0 {name=l25 sig_type=std_logic lab=cm}
C {lab_pin.sym} 900 250 0 0 {name=l26 sig_type=std_logic lab=gb}
T {as r1} 810 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 220 0 0 {name=r6 w=1u l=58u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 190 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 250 0 0 {name=l28 sig_type=std_logic lab=cmh}
T {with r7 about 16 kOhm: 30 uA reference} 1110 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 220 0 0 {name=r7 w=1u l=2u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 190 0 0 {name=l29 sig_type=std_logic lab=cmh}
C {lab_pin.sym} 1500 250 0 0 {name=l30 sig_type=std_logic lab=cm}
T {about 0.6 kOhm: ga sits 17 mV above gb, so out rests low and div8 is not clocked while the input is idle} 1410 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=m1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l31 sig_type=std_logic lab=cm}
C {lab_pin.sym} -20 440 0 0 {name=l32 sig_type=std_logic lab=cm}
C {lab_pin.sym} 20 470 0 0 {name=l33 sig_type=std_logic lab=tref}
C {lab_pin.sym} 20 440 0 0 {name=l34 sig_type=std_logic lab=gnd}
T {replica of one input device at twice its current density} -90 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 440 0 0 {name=m2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 410 0 0 {name=l35 sig_type=std_logic lab=tref}
C {lab_pin.sym} 280 440 0 0 {name=l36 sig_type=std_logic lab=cm}
C {lab_pin.sym} 320 470 0 0 {name=l37 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 320 440 0 0 {name=l38 sig_type=std_logic lab=gnd}
T {replica of the tail} 210 500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 440 0 0 {name=c1 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 600 410 0 0 {name=l39 sig_type=std_logic lab=cm}
C {lab_pin.sym} 600 470 0 0 {name=l40 sig_type=std_logic lab=gnd}
T {about 54 fF: holds the bias against input kick} 510 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 440 0 0 {name=m3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 410 0 0 {name=l41 sig_type=std_logic lab=da}
C {lab_pin.sym} 880 440 0 0 {name=l42 sig_type=std_logic lab=ga}
C {lab_pin.sym} 920 470 0 0 {name=l43 sig_type=std_logic lab=tc}
C {lab_pin.sym} 920 440 0 0 {name=l44 sig_type=std_logic lab=gnd}
T {input pair} 810 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 440 0 0 {name=m4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 410 0 0 {name=l45 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1180 440 0 0 {name=l46 sig_type=std_logic lab=gb}
C {lab_pin.sym} 1220 470 0 0 {name=l47 sig_type=std_logic lab=tc}
C {lab_pin.sym} 1220 440 0 0 {name=l48 sig_type=std_logic lab=gnd}
T {as m3} 1110 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 440 0 0 {name=m5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 410 0 0 {name=l49 sig_type=std_logic lab=tc}
C {lab_pin.sym} 1480 440 0 0 {name=l50 sig_type=std_logic lab=cm}
C {lab_pin.sym} 1520 470 0 0 {name=l51 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1520 440 0 0 {name=l52 sig_type=std_logic lab=gnd}
T {tail, about 60 uA} 1410 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=m6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l53 sig_type=std_logic lab=da}
C {lab_pin.sym} -20 660 0 0 {name=l54 sig_type=std_logic lab=da}
C {lab_pin.sym} 20 630 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 660 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {mirror load gives the single-ended output} -90 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 660 0 0 {name=m7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 690 0 0 {name=l57 sig_type=std_logic lab=o1}
C {lab_pin.sym} 280 660 0 0 {name=l58 sig_type=std_logic lab=da}
C {lab_pin.sym} 320 630 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 660 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {as m6} 210 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 660 0 0 {name=m8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 630 0 0 {name=l61 sig_type=std_logic lab=o2}
C {lab_pin.sym} 580 660 0 0 {name=l62 sig_type=std_logic lab=o1}
C {lab_pin.sym} 620 690 0 0 {name=l63 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 620 660 0 0 {name=l64 sig_type=std_logic lab=gnd}
T {small: light load on the comparator} 510 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 660 0 0 {name=m9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 690 0 0 {name=l65 sig_type=std_logic lab=o2}
C {lab_pin.sym} 880 660 0 0 {name=l66 sig_type=std_logic lab=o1}
C {lab_pin.sym} 920 630 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 660 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {p twice n: trip near mid-supply} 810 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 660 0 0 {name=m10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 0 {name=l69 sig_type=std_logic lab=o3}
C {lab_pin.sym} 1180 660 0 0 {name=l70 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1220 690 0 0 {name=l71 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1220 660 0 0 {name=l72 sig_type=std_logic lab=gnd}
T {fan-out 2} 1110 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 660 0 0 {name=m11 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 690 0 0 {name=l73 sig_type=std_logic lab=o3}
C {lab_pin.sym} 1480 660 0 0 {name=l74 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1520 630 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 660 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {as m9} 1410 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=m12 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 0 {name=l77 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 880 0 0 {name=l78 sig_type=std_logic lab=o3}
C {lab_pin.sym} 20 910 0 0 {name=l79 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 880 0 0 {name=l80 sig_type=std_logic lab=gnd}
T {drives the four clock pins of div8 and about 10 fF of wire} -90 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 880 0 0 {name=m13 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 910 0 0 {name=l81 sig_type=std_logic lab=out}
C {lab_pin.sym} 280 880 0 0 {name=l82 sig_type=std_logic lab=o3}
C {lab_pin.sym} 320 850 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 880 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {as m9} 210 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 880 0 0 {name=cw1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 850 0 0 {name=l85 sig_type=std_logic lab=ca}
C {lab_pin.sym} 600 910 0 0 {name=l86 sig_type=std_logic lab=gnd}
T {about 20 um of wire} 510 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 880 0 0 {name=cw2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 900 850 0 0 {name=l87 sig_type=std_logic lab=cb}
C {lab_pin.sym} 900 910 0 0 {name=l88 sig_type=std_logic lab=gnd}
T {about 20 um of wire} 810 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 880 0 0 {name=cw3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 850 0 0 {name=l89 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1200 910 0 0 {name=l90 sig_type=std_logic lab=gnd}
T {about 13 um of wire} 1110 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 880 0 0 {name=cw4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 850 0 0 {name=l91 sig_type=std_logic lab=ga}
C {lab_pin.sym} 1500 910 0 0 {name=l92 sig_type=std_logic lab=gnd}
T {about 7 um of wire} 1410 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1100 0 0 {name=cw5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 1070 0 0 {name=l93 sig_type=std_logic lab=gb}
C {lab_pin.sym} 0 1130 0 0 {name=l94 sig_type=std_logic lab=gnd}
T {about 7 um of wire} -90 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1100 0 0 {name=cw6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 1070 0 0 {name=l95 sig_type=std_logic lab=cm}
C {lab_pin.sym} 300 1130 0 0 {name=l96 sig_type=std_logic lab=gnd}
T {about 13 um of wire} 210 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1100 0 0 {name=cw7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 1070 0 0 {name=l97 sig_type=std_logic lab=cmh}
C {lab_pin.sym} 600 1130 0 0 {name=l98 sig_type=std_logic lab=gnd}
T {about 7 um of wire} 510 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 1100 0 0 {name=cw8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 900 1070 0 0 {name=l99 sig_type=std_logic lab=tc}
C {lab_pin.sym} 900 1130 0 0 {name=l100 sig_type=std_logic lab=gnd}
T {about 7 um of wire} 810 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1100 0 0 {name=cw9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 1070 0 0 {name=l101 sig_type=std_logic lab=da}
C {lab_pin.sym} 1200 1130 0 0 {name=l102 sig_type=std_logic lab=gnd}
T {about 7 um of wire} 1110 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1100 0 0 {name=cw10 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 1070 0 0 {name=l103 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1500 1130 0 0 {name=l104 sig_type=std_logic lab=gnd}
T {about 7 um of wire} 1410 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1320 0 0 {name=cw11 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 1290 0 0 {name=l105 sig_type=std_logic lab=o2}
C {lab_pin.sym} 0 1350 0 0 {name=l106 sig_type=std_logic lab=gnd}
T {about 7 um of wire} -90 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1320 0 0 {name=cw12 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 300 1290 0 0 {name=l107 sig_type=std_logic lab=o3}
C {lab_pin.sym} 300 1350 0 0 {name=l108 sig_type=std_logic lab=gnd}
T {about 10 um of wire} 210 1380 0 0 0.2 0.2 {}
