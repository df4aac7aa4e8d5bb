v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clocked comparator} -40 -260 0 0 0.5 0.5 {}
C {ipin.sym} -200 -180 0 0 {name=p1 lab=clk}
C {ipin.sym} -200 -160 0 0 {name=p2 lab=inp}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=inn}
C {opin.sym} -80 -120 0 0 {name=p4 lab=decision}
C {iopin.sym} -200 -100 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 -80 0 0 {name=p6 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=m1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 100 0 0 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 130 0 0 {name=l3 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 100 0 0 {name=l4 sig_type=std_logic lab=gnd}
T {tail switch} -20 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=m2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l5 sig_type=std_logic lab=dn}
C {lab_pin.sym} 280 100 0 0 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} 320 130 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 100 0 0 {name=l8 sig_type=std_logic lab=gnd}
T {input pair: 0.7 to 1.0 V in, 1 mV resolved in 2 ns} 280 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=m3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l9 sig_type=std_logic lab=dbn}
C {lab_pin.sym} 580 100 0 0 {name=l10 sig_type=std_logic lab=inn}
C {lab_pin.sym} 620 130 0 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 100 0 0 {name=l12 sig_type=std_logic lab=gnd}
T {as m2} 580 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=m4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l13 sig_type=std_logic lab=xd}
C {lab_pin.sym} 880 100 0 0 {name=l14 sig_type=std_logic lab=xdb}
C {lab_pin.sym} 920 130 0 0 {name=l15 sig_type=std_logic lab=dn}
C {lab_pin.sym} 920 100 0 0 {name=l16 sig_type=std_logic lab=gnd}
T {regenerative pair} 880 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=m5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l17 sig_type=std_logic lab=xdb}
C {lab_pin.sym} 1180 100 0 0 {name=l18 sig_type=std_logic lab=xd}
C {lab_pin.sym} 1220 130 0 0 {name=l19 sig_type=std_logic lab=dbn}
C {lab_pin.sym} 1220 100 0 0 {name=l20 sig_type=std_logic lab=gnd}
T {as m4} 1180 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 100 0 0 {name=m6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 100 0 0 {name=l22 sig_type=std_logic lab=xdb}
C {lab_pin.sym} 1520 130 0 0 {name=l23 sig_type=std_logic lab=xd}
C {lab_pin.sym} 1520 100 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {regenerative pair} 1480 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 100 0 0 {name=m7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 70 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 100 0 0 {name=l26 sig_type=std_logic lab=xd}
C {lab_pin.sym} 1820 130 0 0 {name=l27 sig_type=std_logic lab=xdb}
C {lab_pin.sym} 1820 100 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {as m6} 1780 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 100 0 0 {name=m8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 70 0 0 {name=l29 sig_type=std_logic lab=xd}
C {lab_pin.sym} 2080 100 0 0 {name=l30 sig_type=std_logic lab=xdb}
C {lab_pin.sym} 2120 130 0 0 {name=l31 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 2120 100 0 0 {name=l32 sig_type=std_logic lab=gnd}
T {finishes the decision after the inputs} 2080 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 340 0 0 {name=m9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 310 0 0 {name=l33 sig_type=std_logic lab=xdb}
C {lab_pin.sym} -20 340 0 0 {name=l34 sig_type=std_logic lab=xd}
C {lab_pin.sym} 20 370 0 0 {name=l35 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 20 340 0 0 {name=l36 sig_type=std_logic lab=gnd}
T {as m8} -20 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 340 0 0 {name=m10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 310 0 0 {name=l37 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 280 340 0 0 {name=l38 sig_type=std_logic lab=clkd}
C {lab_pin.sym} 320 370 0 0 {name=l39 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 320 340 0 0 {name=l40 sig_type=std_logic lab=gnd}
T {switched by the delayed clock} 280 400 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 600 340 0 0 {name=x1 VDD=vdd VSS=gnd prefix=sg13g2_}
C {lab_pin.sym} 560 340 0 0 {name=l41 sig_type=std_logic lab=clk}
C {lab_pin.sym} 640 340 0 0 {name=l42 sig_type=std_logic lab=clkd}
T {about 40 ps of delay} 580 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 340 0 0 {name=m11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 310 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 340 0 0 {name=l44 sig_type=std_logic lab=clk}
C {lab_pin.sym} 920 370 0 0 {name=l45 sig_type=std_logic lab=xd}
C {lab_pin.sym} 920 340 0 0 {name=l46 sig_type=std_logic lab=vdd}
T {reset} 880 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 340 0 0 {name=m12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 310 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 340 0 0 {name=l48 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1220 370 0 0 {name=l49 sig_type=std_logic lab=xdb}
C {lab_pin.sym} 1220 340 0 0 {name=l50 sig_type=std_logic lab=vdd}
T {as m11} 1180 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 340 0 0 {name=m13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 310 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 340 0 0 {name=l52 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1520 370 0 0 {name=l53 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1520 340 0 0 {name=l54 sig_type=std_logic lab=vdd}
T {as m11} 1480 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 340 0 0 {name=m14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 310 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 340 0 0 {name=l56 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1820 370 0 0 {name=l57 sig_type=std_logic lab=dbn}
C {lab_pin.sym} 1820 340 0 0 {name=l58 sig_type=std_logic lab=vdd}
T {as m11} 1780 400 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2100 340 0 0 {name=x2 VDD=vdd VSS=gnd prefix=sg13g2_}
C {lab_pin.sym} 2060 340 0 0 {name=l59 sig_type=std_logic lab=xd}
C {lab_pin.sym} 2140 340 0 0 {name=l60 sig_type=std_logic lab=set}
T {isolates xd from the latch} 2080 400 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 580 0 0 {name=x3 VDD=vdd VSS=gnd prefix=sg13g2_}
C {lab_pin.sym} -40 580 0 0 {name=l61 sig_type=std_logic lab=xdb}
C {lab_pin.sym} 40 580 0 0 {name=l62 sig_type=std_logic lab=reset}
T {as x2} -20 640 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 300 580 0 0 {name=x4 VDD=vdd VSS=gnd prefix=sg13g2_}
C {lab_pin.sym} 240 560 0 0 {name=l63 sig_type=std_logic lab=reset}
C {lab_pin.sym} 240 600 0 0 {name=l64 sig_type=std_logic lab=qb}
C {lab_pin.sym} 360 580 0 0 {name=l65 sig_type=std_logic lab=q}
T {set low xd: q high, inp above inn} 280 640 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 600 580 0 0 {name=x5 VDD=vdd VSS=gnd prefix=sg13g2_}
C {lab_pin.sym} 540 560 0 0 {name=l66 sig_type=std_logic lab=set}
C {lab_pin.sym} 540 600 0 0 {name=l67 sig_type=std_logic lab=q}
C {lab_pin.sym} 660 580 0 0 {name=l68 sig_type=std_logic lab=qb}
T {as x4} 580 640 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 900 580 0 0 {name=x6 VDD=vdd VSS=gnd prefix=sg13g2_}
C {lab_pin.sym} 860 580 0 0 {name=l69 sig_type=std_logic lab=q}
C {lab_pin.sym} 940 580 0 0 {name=l70 sig_type=std_logic lab=decision}
T {drives the logic's input} 880 640 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1200 580 0 0 {name=x7 VDD=vdd VSS=gnd prefix=sg13g2_}
C {lab_pin.sym} 1160 580 0 0 {name=l71 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1240 580 0 0 {name=l72 sig_type=std_logic lab=decision_b}
T {loads qb as x6 loads q} 1180 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 580 0 0 {name=cw1
model=cparasitic
C=1f
spiceprefix=X}
C {lab_pin.sym} 1500 550 0 1 {name=l73 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1500 610 0 1 {name=l74 sig_type=std_logic lab=gnd}
T {tail wire} 1480 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 580 0 0 {name=cw2
model=cparasitic
C=0.5f
spiceprefix=X}
C {lab_pin.sym} 1800 550 0 1 {name=l75 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1800 610 0 1 {name=l76 sig_type=std_logic lab=gnd}
T {dn wire} 1780 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 580 0 0 {name=cw3
model=cparasitic
C=0.5f
spiceprefix=X}
C {lab_pin.sym} 2100 550 0 1 {name=l77 sig_type=std_logic lab=dbn}
C {lab_pin.sym} 2100 610 0 1 {name=l78 sig_type=std_logic lab=gnd}
T {dbn wire} 2080 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 820 0 0 {name=cw4
model=cparasitic
C=1.5f
spiceprefix=X}
C {lab_pin.sym} 0 790 0 1 {name=l79 sig_type=std_logic lab=xd}
C {lab_pin.sym} 0 850 0 1 {name=l80 sig_type=std_logic lab=gnd}
T {xd wire} -20 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 820 0 0 {name=cw5
model=cparasitic
C=1.5f
spiceprefix=X}
C {lab_pin.sym} 300 790 0 1 {name=l81 sig_type=std_logic lab=xdb}
C {lab_pin.sym} 300 850 0 1 {name=l82 sig_type=std_logic lab=gnd}
T {xdb wire} 280 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 820 0 0 {name=cw6
model=cparasitic
C=1f
spiceprefix=X}
C {lab_pin.sym} 600 790 0 1 {name=l83 sig_type=std_logic lab=q}
C {lab_pin.sym} 600 850 0 1 {name=l84 sig_type=std_logic lab=gnd}
T {q wire} 580 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 820 0 0 {name=cw7
model=cparasitic
C=1f
spiceprefix=X}
C {lab_pin.sym} 900 790 0 1 {name=l85 sig_type=std_logic lab=qb}
C {lab_pin.sym} 900 850 0 1 {name=l86 sig_type=std_logic lab=gnd}
T {qb wire} 880 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 820 0 0 {name=cw8
model=cparasitic
C=1f
spiceprefix=X}
C {lab_pin.sym} 1200 790 0 1 {name=l87 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 1200 850 0 1 {name=l88 sig_type=std_logic lab=gnd}
T {tail2 wire} 1180 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 820 0 0 {name=cw9
model=cparasitic
C=1f
spiceprefix=X}
C {lab_pin.sym} 1500 790 0 1 {name=l89 sig_type=std_logic lab=clkd}
C {lab_pin.sym} 1500 850 0 1 {name=l90 sig_type=std_logic lab=gnd}
T {clkd wire} 1480 880 0 0 0.2 0.2 {}
