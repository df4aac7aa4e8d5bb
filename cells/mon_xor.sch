v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML XOR of two clocks, input b through followers} -40 -260 0 0 0.5 0.5 {}
C {ipin.sym} -200 -180 0 0 {name=p1 lab=ap}
C {ipin.sym} -200 -160 0 0 {name=p2 lab=an}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=bp}
C {ipin.sym} -200 -120 0 0 {name=p4 lab=bn}
C {opin.sym} -80 -100 0 0 {name=p5 lab=outp}
C {opin.sym} -80 -80 0 0 {name=p6 lab=outn}
C {ipin.sym} -200 -60 0 0 {name=p7 lab=vbm}
C {ipin.sym} -200 -40 0 0 {name=p8 lab=en_hv}
C {iopin.sym} -200 -20 0 0 {name=p9 lab=vcc}
C {iopin.sym} -200 0 0 0 {name=p10 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 100 0 0 {name=q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 70 0 1 {name=l1 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 100 0 0 {name=l2 sig_type=std_logic lab=ap}
C {lab_pin.sym} 20 130 0 1 {name=l3 sig_type=std_logic lab=left}
C {lab_pin.sym} 20 100 0 1 {name=l4 sig_type=std_logic lab=gnd}
T {Nx=1: 0.4 mA near peak fT, least load on the clock} -20 160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 100 0 0 {name=q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 70 0 1 {name=l5 sig_type=std_logic lab=outp}
C {lab_pin.sym} 280 100 0 0 {name=l6 sig_type=std_logic lab=an}
C {lab_pin.sym} 320 130 0 1 {name=l7 sig_type=std_logic lab=left}
C {lab_pin.sym} 320 100 0 1 {name=l8 sig_type=std_logic lab=gnd}
T {as q1} 280 160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 100 0 0 {name=q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 70 0 1 {name=l9 sig_type=std_logic lab=outn}
C {lab_pin.sym} 580 100 0 0 {name=l10 sig_type=std_logic lab=an}
C {lab_pin.sym} 620 130 0 1 {name=l11 sig_type=std_logic lab=right}
C {lab_pin.sym} 620 100 0 1 {name=l12 sig_type=std_logic lab=gnd}
T {as q1} 580 160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 100 0 0 {name=q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 70 0 1 {name=l13 sig_type=std_logic lab=outp}
C {lab_pin.sym} 880 100 0 0 {name=l14 sig_type=std_logic lab=ap}
C {lab_pin.sym} 920 130 0 1 {name=l15 sig_type=std_logic lab=right}
C {lab_pin.sym} 920 100 0 1 {name=l16 sig_type=std_logic lab=gnd}
T {as q1} 880 160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 100 0 0 {name=q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 70 0 1 {name=l17 sig_type=std_logic lab=left}
C {lab_pin.sym} 1180 100 0 0 {name=l18 sig_type=std_logic lab=bfp}
C {lab_pin.sym} 1220 130 0 1 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1220 100 0 1 {name=l20 sig_type=std_logic lab=gnd}
T {Nx=1: lower pair, one Vbe under the upper pair} 1180 160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 100 0 0 {name=q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 70 0 1 {name=l21 sig_type=std_logic lab=right}
C {lab_pin.sym} 1480 100 0 0 {name=l22 sig_type=std_logic lab=bfn}
C {lab_pin.sym} 1520 130 0 1 {name=l23 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1520 100 0 1 {name=l24 sig_type=std_logic lab=gnd}
T {as q5} 1480 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 100 0 0 {name=mtail l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 70 0 0 {name=l25 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1780 100 0 0 {name=l26 sig_type=std_logic lab=en_hv}
C {lab_pin.sym} 1820 130 0 0 {name=l27 sig_type=std_logic lab=tail_source}
C {lab_pin.sym} 1820 100 0 0 {name=l28 sig_type=std_logic lab=gnd}
T {thick-oxide switch: holds the off tail's Vce low, on-drop under 50 mV} 1780 160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 100 0 0 {name=qtail model=npn13G2 spiceprefix=X Nx=1 m=4
format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"
lvs_format="Q@name @pinlist @model le=900e-9 we=70.0n m=@m"}
C {lab_pin.sym} 2120 70 0 1 {name=l29 sig_type=std_logic lab=tail_source}
C {lab_pin.sym} 2080 100 0 0 {name=l30 sig_type=std_logic lab=vbm}
C {lab_pin.sym} 2120 130 0 1 {name=l31 sig_type=std_logic lab=tail_degen}
C {lab_pin.sym} 2120 100 0 1 {name=l32 sig_type=std_logic lab=gnd}
T {m=4 unit tails: 0.4 mA} 2080 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 340 0 0 {name=rtail_degen
w=1e-6
l=7e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=4}
C {lab_pin.sym} 0 310 0 1 {name=l33 sig_type=std_logic lab=tail_degen}
C {lab_pin.sym} 0 370 0 1 {name=l34 sig_type=std_logic lab=gnd}
T {unit tail degeneration, m=4} -20 400 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 340 0 0 {name=q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 310 0 1 {name=l35 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 280 340 0 0 {name=l36 sig_type=std_logic lab=bp}
C {lab_pin.sym} 320 370 0 1 {name=l37 sig_type=std_logic lab=bfp}
C {lab_pin.sym} 320 340 0 1 {name=l38 sig_type=std_logic lab=gnd}
T {Nx=1 follower: shifts b one Vbe down} 280 400 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 340 0 0 {name=q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 310 0 1 {name=l39 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 580 340 0 0 {name=l40 sig_type=std_logic lab=bn}
C {lab_pin.sym} 620 370 0 1 {name=l41 sig_type=std_logic lab=bfn}
C {lab_pin.sym} 620 340 0 1 {name=l42 sig_type=std_logic lab=gnd}
T {as q7} 580 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 340 0 0 {name=mfollowp l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 310 0 0 {name=l43 sig_type=std_logic lab=bfp}
C {lab_pin.sym} 880 340 0 0 {name=l44 sig_type=std_logic lab=en_hv}
C {lab_pin.sym} 920 370 0 0 {name=l45 sig_type=std_logic lab=followp_source}
C {lab_pin.sym} 920 340 0 0 {name=l46 sig_type=std_logic lab=gnd}
T {thick-oxide switch: holds the off tail's Vce low, on-drop under 50 mV} 880 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 340 0 0 {name=rfollowp
w=1e-6
l=5.56e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1200 310 0 1 {name=l47 sig_type=std_logic lab=followp_source}
C {lab_pin.sym} 1200 370 0 1 {name=l48 sig_type=std_logic lab=followp_collector}
T {1.5 kOhm: drops 0.3 V so the tail keeps Vce under 1.4 V at 2.625 V} 1180 400 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 340 0 0 {name=qfollowp model=npn13G2 spiceprefix=X Nx=1 m=2
format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"
lvs_format="Q@name @pinlist @model le=900e-9 we=70.0n m=@m"}
C {lab_pin.sym} 1520 310 0 1 {name=l49 sig_type=std_logic lab=followp_collector}
C {lab_pin.sym} 1480 340 0 0 {name=l50 sig_type=std_logic lab=vbm}
C {lab_pin.sym} 1520 370 0 1 {name=l51 sig_type=std_logic lab=followp_degen}
C {lab_pin.sym} 1520 340 0 1 {name=l52 sig_type=std_logic lab=gnd}
T {m=2 unit tails: 0.2 mA slews the lower pair} 1480 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 340 0 0 {name=rfollowp_degen
w=1e-6
l=7e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=2}
C {lab_pin.sym} 1800 310 0 1 {name=l53 sig_type=std_logic lab=followp_degen}
C {lab_pin.sym} 1800 370 0 1 {name=l54 sig_type=std_logic lab=gnd}
T {unit tail degeneration, m=2} 1780 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 340 0 0 {name=mfollowm l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 310 0 0 {name=l55 sig_type=std_logic lab=bfn}
C {lab_pin.sym} 2080 340 0 0 {name=l56 sig_type=std_logic lab=en_hv}
C {lab_pin.sym} 2120 370 0 0 {name=l57 sig_type=std_logic lab=followm_source}
C {lab_pin.sym} 2120 340 0 0 {name=l58 sig_type=std_logic lab=gnd}
T {thick-oxide switch: holds the off tail's Vce low, on-drop under 50 mV} 2080 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 580 0 0 {name=rfollowm
w=1e-6
l=5.56e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 550 0 1 {name=l59 sig_type=std_logic lab=followm_source}
C {lab_pin.sym} 0 610 0 1 {name=l60 sig_type=std_logic lab=followm_collector}
T {1.5 kOhm: drops 0.3 V so the tail keeps Vce under 1.4 V at 2.625 V} -20 640 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 580 0 0 {name=qfollowm model=npn13G2 spiceprefix=X Nx=1 m=2
format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"
lvs_format="Q@name @pinlist @model le=900e-9 we=70.0n m=@m"}
C {lab_pin.sym} 320 550 0 1 {name=l61 sig_type=std_logic lab=followm_collector}
C {lab_pin.sym} 280 580 0 0 {name=l62 sig_type=std_logic lab=vbm}
C {lab_pin.sym} 320 610 0 1 {name=l63 sig_type=std_logic lab=followm_degen}
C {lab_pin.sym} 320 580 0 1 {name=l64 sig_type=std_logic lab=gnd}
T {as the other follower} 280 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 580 0 0 {name=rfollowm_degen
w=1e-6
l=7e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=2}
C {lab_pin.sym} 600 550 0 1 {name=l65 sig_type=std_logic lab=followm_degen}
C {lab_pin.sym} 600 610 0 1 {name=l66 sig_type=std_logic lab=gnd}
T {unit tail degeneration, m=2} 580 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 580 0 0 {name=cw1
model=cparasitic
C=3f
spiceprefix=X}
C {lab_pin.sym} 900 550 0 1 {name=l67 sig_type=std_logic lab=ap}
C {lab_pin.sym} 900 610 0 1 {name=l68 sig_type=std_logic lab=gnd}
T {ap wire} 880 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 580 0 0 {name=cw2
model=cparasitic
C=3f
spiceprefix=X}
C {lab_pin.sym} 1200 550 0 1 {name=l69 sig_type=std_logic lab=an}
C {lab_pin.sym} 1200 610 0 1 {name=l70 sig_type=std_logic lab=gnd}
T {an wire} 1180 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 580 0 0 {name=cw3
model=cparasitic
C=3f
spiceprefix=X}
C {lab_pin.sym} 1500 550 0 1 {name=l71 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1500 610 0 1 {name=l72 sig_type=std_logic lab=gnd}
T {bp wire} 1480 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 580 0 0 {name=cw4
model=cparasitic
C=3f
spiceprefix=X}
C {lab_pin.sym} 1800 550 0 1 {name=l73 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1800 610 0 1 {name=l74 sig_type=std_logic lab=gnd}
T {bn wire} 1780 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 580 0 0 {name=cw5
model=cparasitic
C=3f
spiceprefix=X}
C {lab_pin.sym} 2100 550 0 1 {name=l75 sig_type=std_logic lab=bfp}
C {lab_pin.sym} 2100 610 0 1 {name=l76 sig_type=std_logic lab=gnd}
T {bfp wire} 2080 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 820 0 0 {name=cw6
model=cparasitic
C=3f
spiceprefix=X}
C {lab_pin.sym} 0 790 0 1 {name=l77 sig_type=std_logic lab=bfn}
C {lab_pin.sym} 0 850 0 1 {name=l78 sig_type=std_logic lab=gnd}
T {bfn wire} -20 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 820 0 0 {name=cw7
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 300 790 0 1 {name=l79 sig_type=std_logic lab=left}
C {lab_pin.sym} 300 850 0 1 {name=l80 sig_type=std_logic lab=gnd}
T {left wire} 280 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 820 0 0 {name=cw8
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 600 790 0 1 {name=l81 sig_type=std_logic lab=right}
C {lab_pin.sym} 600 850 0 1 {name=l82 sig_type=std_logic lab=gnd}
T {right wire} 580 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 820 0 0 {name=cw9
model=cparasitic
C=3f
spiceprefix=X}
C {lab_pin.sym} 900 790 0 1 {name=l83 sig_type=std_logic lab=tail}
C {lab_pin.sym} 900 850 0 1 {name=l84 sig_type=std_logic lab=gnd}
T {tail wire} 880 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 820 0 0 {name=cw10
model=cparasitic
C=4f
spiceprefix=X}
C {lab_pin.sym} 1200 790 0 1 {name=l85 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1200 850 0 1 {name=l86 sig_type=std_logic lab=gnd}
T {outp wire} 1180 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 820 0 0 {name=cw11
model=cparasitic
C=4f
spiceprefix=X}
C {lab_pin.sym} 1500 790 0 1 {name=l87 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1500 850 0 1 {name=l88 sig_type=std_logic lab=gnd}
T {outn wire} 1480 880 0 0 0.2 0.2 {}
