v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bias  PTAT current reference and tail biases} -600 -120 0 0 0.5 0.5 {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=pd}
C {opin.sym} -600 40 0 0 {name=p2 lab=vbn}
C {opin.sym} -600 60 0 0 {name=p6 lab=vbd}
C {iopin.sym} -600 80 0 0 {name=p3 lab=vcc}
C {iopin.sym} -600 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -600 160 0 0 {name=p5 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=gnd}
T {unit emitter} -90 60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=q2 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=qc}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=a}
C {lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=e2}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=gnd}
T {Nx=8: 54 mV of delta-Vbe at 300 K} 210 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 600 0 0 0 {name=r1 w=0.5u l=82u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l9 sig_type=std_logic lab=e2}
C {lab_pin.sym} 600 30 0 0 {name=l10 sig_type=std_logic lab=gnd}
T {rsil, about 1.1 kOhm: the current tracks the CML load resistors, so the swing holds over process} 510 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=m1 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l11 sig_type=std_logic lab=c}
C {lab_pin.sym} 880 0 0 0 {name=l12 sig_type=std_logic lab=c}
C {lab_pin.sym} 920 -30 0 0 {name=l13 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 920 0 0 0 {name=l14 sig_type=std_logic lab=vcc}
T {thick oxide on vcc, L=1u for mirror accuracy} 810 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=m2 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l15 sig_type=std_logic lab=a}
C {lab_pin.sym} 1180 0 0 0 {name=l16 sig_type=std_logic lab=c}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1220 0 0 0 {name=l18 sig_type=std_logic lab=vcc}
T {as m1} 1110 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=m3 l=1u w=20u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l19 sig_type=std_logic lab=r}
C {lab_pin.sym} 1480 0 0 0 {name=l20 sig_type=std_logic lab=c}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1520 0 0 0 {name=l22 sig_type=std_logic lab=vcc}
T {m=2: 100 uA into the replica} 1410 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 220 0 0 {name=r2 w=1u l=15u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 190 0 0 {name=l23 sig_type=std_logic lab=r}
C {lab_pin.sym} 0 250 0 0 {name=l24 sig_type=std_logic lab=rc}
T {about 4 kOhm: holds the replica Vce near a CML tail (1.2 V)} -90 280 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 220 0 0 {name=q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 190 0 0 {name=l25 sig_type=std_logic lab=rc}
C {lab_pin.sym} 280 220 0 0 {name=l26 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 320 250 0 0 {name=l27 sig_type=std_logic lab=er}
C {lab_pin.sym} 320 220 0 0 {name=l28 sig_type=std_logic lab=gnd}
T {replica of the unit tail} 210 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 220 0 0 {name=r3 w=1u l=7u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 190 0 0 {name=l29 sig_type=std_logic lab=er}
C {lab_pin.sym} 600 250 0 0 {name=l30 sig_type=std_logic lab=gnd}
T {unit tail emitter resistor} 510 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 220 0 0 {name=c1 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 900 190 0 0 {name=l31 sig_type=std_logic lab=r}
C {lab_pin.sym} 900 250 0 0 {name=l32 sig_type=std_logic lab=gnd}
T {about 2 pF: dominant pole of the vbn loop} 810 280 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 220 0 0 {name=q4 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1220 190 0 0 {name=l33 sig_type=std_logic lab=cf}
C {lab_pin.sym} 1180 220 0 0 {name=l34 sig_type=std_logic lab=r}
C {lab_pin.sym} 1220 250 0 0 {name=l35 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 220 0 0 {name=l36 sig_type=std_logic lab=gnd}
T {Nx=4 follower: base current of 150 tails with small Vbe change} 1110 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 220 0 0 {name=r4 w=1u l=19u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 190 0 0 {name=l37 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1500 250 0 0 {name=l38 sig_type=std_logic lab=cf}
T {about 5 kOhm: keeps the follower Vce under 1.4 V} 1410 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 440 0 0 {name=r5 w=1u l=70u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 410 0 0 {name=l39 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 0 470 0 0 {name=l40 sig_type=std_logic lab=gnd}
T {about 18 kOhm: keeps the follower on with no load} -90 500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 440 0 0 {name=c2 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 300 410 0 0 {name=l41 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 300 470 0 0 {name=l42 sig_type=std_logic lab=gnd}
T {about 1.4 pF: absorbs tail switching kicks} 210 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 440 0 0 {name=m4 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l43 sig_type=std_logic lab=s}
C {lab_pin.sym} 580 440 0 0 {name=l44 sig_type=std_logic lab=c}
C {lab_pin.sym} 620 410 0 0 {name=l45 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 620 440 0 0 {name=l46 sig_type=std_logic lab=vcc}
T {about 10 uA copy of the core current} 510 500 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 440 0 0 {name=r6 w=0.5u l=92u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 410 0 0 {name=l47 sig_type=std_logic lab=s}
C {lab_pin.sym} 900 470 0 0 {name=l48 sig_type=std_logic lab=gnd}
T {about 250 kOhm: s sits near vcc once the core runs} 810 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 440 0 0 {name=m5 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 410 0 0 {name=l49 sig_type=std_logic lab=j}
C {lab_pin.sym} 1180 440 0 0 {name=l50 sig_type=std_logic lab=s}
C {lab_pin.sym} 1220 470 0 0 {name=l51 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1220 440 0 0 {name=l52 sig_type=std_logic lab=gnd}
T {turns the injector off once the core runs} 1110 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 440 0 0 {name=m6 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 470 0 0 {name=l53 sig_type=std_logic lab=j}
C {lab_pin.sym} 1480 440 0 0 {name=l54 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1520 410 0 0 {name=l55 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1520 440 0 0 {name=l56 sig_type=std_logic lab=vcc}
T {weak pull-up, about 1 uA} 1410 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 660 0 0 {name=m7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l57 sig_type=std_logic lab=c}
C {lab_pin.sym} -20 660 0 0 {name=l58 sig_type=std_logic lab=j}
C {lab_pin.sym} 20 690 0 0 {name=l59 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 660 0 0 {name=l60 sig_type=std_logic lab=gnd}
T {injector: pulls the mirror gate down and feeds the diode} -90 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 660 0 0 {name=m8 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 630 0 0 {name=l61 sig_type=std_logic lab=pdn}
C {lab_pin.sym} 280 660 0 0 {name=l62 sig_type=std_logic lab=pd}
C {lab_pin.sym} 320 690 0 0 {name=l63 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 320 660 0 0 {name=l64 sig_type=std_logic lab=gnd}
T {1.2 V pd on a thick-oxide gate: no level shifter needed} 210 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 660 0 0 {name=m9 l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 690 0 0 {name=l65 sig_type=std_logic lab=pdn}
C {lab_pin.sym} 580 660 0 0 {name=l66 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 620 630 0 0 {name=l67 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 620 660 0 0 {name=l68 sig_type=std_logic lab=vcc}
T {weak pull-up, under 1 uA; pd low or vdd absent means on} 510 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 660 0 0 {name=m10 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 690 0 0 {name=l69 sig_type=std_logic lab=c}
C {lab_pin.sym} 880 660 0 0 {name=l70 sig_type=std_logic lab=pdn}
C {lab_pin.sym} 920 630 0 0 {name=l71 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 920 660 0 0 {name=l72 sig_type=std_logic lab=vcc}
T {turns every mirror device off} 810 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 660 0 0 {name=m11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 0 {name=l73 sig_type=std_logic lab=j}
C {lab_pin.sym} 1180 660 0 0 {name=l74 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1220 690 0 0 {name=l75 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1220 660 0 0 {name=l76 sig_type=std_logic lab=gnd}
T {holds the injector off} 1110 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 660 0 0 {name=m12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 630 0 0 {name=l77 sig_type=std_logic lab=a}
C {lab_pin.sym} 1480 660 0 0 {name=l78 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1520 690 0 0 {name=l79 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1520 660 0 0 {name=l80 sig_type=std_logic lab=gnd}
T {empties the core} 1410 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 880 0 0 {name=m13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 0 {name=l81 sig_type=std_logic lab=r}
C {lab_pin.sym} -20 880 0 0 {name=l82 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 910 0 0 {name=l83 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 880 0 0 {name=l84 sig_type=std_logic lab=gnd}
T {turns the follower off} -90 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 880 0 0 {name=m14 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 850 0 0 {name=l85 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 280 880 0 0 {name=l86 sig_type=std_logic lab=pd}
C {lab_pin.sym} 320 910 0 0 {name=l87 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 320 880 0 0 {name=l88 sig_type=std_logic lab=gnd}
T {pulls vbn low, so every tail is off} 210 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 880 0 0 {name=cw1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 850 0 0 {name=l89 sig_type=std_logic lab=a}
C {lab_pin.sym} 600 910 0 0 {name=l90 sig_type=std_logic lab=gnd}
T {about 20 um of wire} 510 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 880 0 0 {name=cw2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 850 0 0 {name=l91 sig_type=std_logic lab=c}
C {lab_pin.sym} 900 910 0 0 {name=l92 sig_type=std_logic lab=gnd}
T {about 33 um of wire} 810 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 880 0 0 {name=cw3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 850 0 0 {name=l93 sig_type=std_logic lab=r}
C {lab_pin.sym} 1200 910 0 0 {name=l94 sig_type=std_logic lab=gnd}
T {about 20 um of wire} 1110 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 880 0 0 {name=cw4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 850 0 0 {name=l95 sig_type=std_logic lab=s}
C {lab_pin.sym} 1500 910 0 0 {name=l96 sig_type=std_logic lab=gnd}
T {about 13 um of wire} 1410 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1100 0 0 {name=cw5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1070 0 0 {name=l97 sig_type=std_logic lab=j}
C {lab_pin.sym} 0 1130 0 0 {name=l98 sig_type=std_logic lab=gnd}
T {about 13 um of wire} -90 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1100 0 0 {name=cw6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 300 1070 0 0 {name=l99 sig_type=std_logic lab=pdn}
C {lab_pin.sym} 300 1130 0 0 {name=l100 sig_type=std_logic lab=gnd}
T {about 20 um of wire} 210 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1100 0 0 {name=cw7 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 1070 0 0 {name=l101 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 600 1130 0 0 {name=l102 sig_type=std_logic lab=gnd}
T {about 133 um of wire} 510 1160 0 0 0.2 0.2 {}
T {dco tail bias: rises with absolute temperature} -90 1260 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 0 1320 0 0 {name=q5 model=npn13G2 spiceprefix=X Nx=1 m=24 format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"}
C {lab_pin.sym} 20 1290 0 0 {name=l223 sig_type=std_logic lab=qd}
C {lab_pin.sym} -20 1320 0 0 {name=l224 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 1350 0 0 {name=l225 sig_type=std_logic lab=e5}
C {lab_pin.sym} 20 1320 0 0 {name=l226 sig_type=std_logic lab=gnd}
T {m=24 at the core current: 82 mV of delta-Vbe on r7} -90 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1320 0 0 {name=r7 w=1u l=6.7u model=rppd body=gnd b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 300 1290 0 0 {name=l227 sig_type=std_logic lab=e5}
C {lab_pin.sym} 300 1350 0 0 {name=l228 sig_type=std_logic lab=gnd}
T {rppd, not rsil: the dco tail follows absolute temperature, so the tank holds its swing at 125 C} 210 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1320 0 0 {name=m15 l=1u w=20u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1350 0 0 {name=l229 sig_type=std_logic lab=cd}
C {lab_pin.sym} 580 1320 0 0 {name=l230 sig_type=std_logic lab=cd}
C {lab_pin.sym} 620 1290 0 0 {name=l231 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 620 1320 0 0 {name=l232 sig_type=std_logic lab=vcc}
T {as m1, m=2} 510 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1320 0 0 {name=m16 l=1u w=20u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1350 0 0 {name=l233 sig_type=std_logic lab=rd}
C {lab_pin.sym} 880 1320 0 0 {name=l234 sig_type=std_logic lab=cd}
C {lab_pin.sym} 920 1290 0 0 {name=l235 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 920 1320 0 0 {name=l236 sig_type=std_logic lab=vcc}
T {m=5: 120 uA into the replica at 27 C} 810 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1320 0 0 {name=r8 w=1u l=12u model=rppd body=gnd b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1290 0 0 {name=l237 sig_type=std_logic lab=rd}
C {lab_pin.sym} 1200 1350 0 0 {name=l238 sig_type=std_logic lab=rcd}
T {about 3.2 kOhm: replica Vce as with r2} 1110 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 1320 0 0 {name=q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 1290 0 0 {name=l239 sig_type=std_logic lab=rcd}
C {lab_pin.sym} 1480 1320 0 0 {name=l240 sig_type=std_logic lab=vbd}
C {lab_pin.sym} 1520 1350 0 0 {name=l241 sig_type=std_logic lab=erd}
C {lab_pin.sym} 1520 1320 0 0 {name=l242 sig_type=std_logic lab=gnd}
T {replica of the dco tail unit} 1410 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1540 0 0 {name=r9 w=1u l=7u model=rppd body=gnd b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1510 0 0 {name=l243 sig_type=std_logic lab=erd}
C {lab_pin.sym} 0 1570 0 0 {name=l244 sig_type=std_logic lab=gnd}
T {unit tail emitter resistor} -90 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1540 0 0 {name=c3 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 300 1510 0 0 {name=l245 sig_type=std_logic lab=rd}
C {lab_pin.sym} 300 1570 0 0 {name=l246 sig_type=std_logic lab=gnd}
T {as c1} 210 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 1540 0 0 {name=q7 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 620 1510 0 0 {name=l247 sig_type=std_logic lab=cfd}
C {lab_pin.sym} 580 1540 0 0 {name=l248 sig_type=std_logic lab=rd}
C {lab_pin.sym} 620 1570 0 0 {name=l249 sig_type=std_logic lab=vbd}
C {lab_pin.sym} 620 1540 0 0 {name=l250 sig_type=std_logic lab=gnd}
T {as q4} 510 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1540 0 0 {name=r10 w=1u l=19u model=rppd body=gnd b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 900 1510 0 0 {name=l251 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 900 1570 0 0 {name=l252 sig_type=std_logic lab=cfd}
T {as r4} 810 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1540 0 0 {name=r11 w=1u l=70u model=rppd body=gnd b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1510 0 0 {name=l253 sig_type=std_logic lab=vbd}
C {lab_pin.sym} 1200 1570 0 0 {name=l254 sig_type=std_logic lab=gnd}
T {as r5} 1110 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1540 0 0 {name=c4 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1510 0 0 {name=l255 sig_type=std_logic lab=vbd}
C {lab_pin.sym} 1500 1570 0 0 {name=l256 sig_type=std_logic lab=gnd}
T {as c2} 1410 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1760 0 0 {name=m17 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l257 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -20 1760 0 0 {name=l258 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 1730 0 0 {name=l259 sig_type=std_logic lab=rd}
C {lab_pin.sym} 20 1760 0 0 {name=l260 sig_type=std_logic lab=gnd}
T {turns the follower off} -90 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1760 0 0 {name=m18 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1790 0 0 {name=l261 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 280 1760 0 0 {name=l262 sig_type=std_logic lab=pd}
C {lab_pin.sym} 320 1730 0 0 {name=l263 sig_type=std_logic lab=vbd}
C {lab_pin.sym} 320 1760 0 0 {name=l264 sig_type=std_logic lab=gnd}
T {pulls vbd low} 210 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1760 0 0 {name=cw8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 1730 0 0 {name=l265 sig_type=std_logic lab=cd}
C {lab_pin.sym} 600 1790 0 0 {name=l266 sig_type=std_logic lab=gnd}
T {about 20 um of wire} 510 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 1760 0 0 {name=cw9 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 900 1730 0 0 {name=l267 sig_type=std_logic lab=rd}
C {lab_pin.sym} 900 1790 0 0 {name=l268 sig_type=std_logic lab=gnd}
T {about 20 um of wire} 810 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1760 0 0 {name=cw10 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 1730 0 0 {name=l269 sig_type=std_logic lab=vbd}
C {lab_pin.sym} 1200 1790 0 0 {name=l270 sig_type=std_logic lab=gnd}
T {about 66 um of wire} 1110 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1760 0 0 {name=r12 w=0.5u l=21u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1730 0 0 {name=l400 sig_type=std_logic lab=c}
C {lab_pin.sym} 1500 1790 0 0 {name=l401 sig_type=std_logic lab=qc}
T {about 11 kOhm: holds q2 under its 1.4 V Vce at fast} 1410 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1980 0 0 {name=r13 w=0.5u l=21u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1950 0 0 {name=l402 sig_type=std_logic lab=cd}
C {lab_pin.sym} 0 2010 0 0 {name=l403 sig_type=std_logic lab=qd}
T {as r12, for q5} -90 2040 0 0 0.2 0.2 {}
