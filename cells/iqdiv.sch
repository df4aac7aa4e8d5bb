v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Quadrature divide-by-two} -40 -260 0 0 0.5 0.5 {}
T {123 fF: tank to clock pair, no DC path} 240 5 0 0 0.2 0.2 {}
T {5.0 kohm: bias feed, corner far below 3.9 GHz} 460 5 0 0 0.2 0.2 {}
T {as the other coupling capacitor} 880 5 0 0 0.2 0.2 {}
T {as the other feed} 1100 5 0 0 0.2 0.2 {}
T {11.3 kohm: about 100 uA} 1560 -95 0 0 0.2 0.2 {}
T {Nx=1: clock common mode one Vbe up} 1560 22 0 0 0.2 0.2 {}
T {5.5 kohm: keeps the tails 0.5 V clear} 1560 105 0 0 0.2 0.2 {}
T {218 fF: quiet bias} 1780 5 0 0 0.2 0.2 {}
T {234 ohm: 422 mV swing} 60 505 0 0 0.2 0.2 {}
T {as the other load} 700 505 0 0 0.2 0.2 {}
T {Nx=1: 1.8 mA near peak fT} 60 682 0 0 0.2 0.2 {}
T {matches the data pair} 380 682 0 0 0.2 0.2 {}
T {cross-coupled hold pair} 700 682 0 0 0.2 0.2 {}
T {matches the hold pair} 1020 682 0 0 0.2 0.2 {}
T {master transparent on clock_p
4 units: the kit draws area mismatch per
instance, so four units average their offsets
(worst of 40 samples at slow 1.20 deg, 2.09 with 2)} 220 842 0 0 0.2 0.2 {}
T {matches the clock pair, also 4 units} 860 842 0 0 0.2 0.2 {}
T {18 units: 1.8 mA tail} 540 1002 0 0 0.2 0.2 {}
T {18 units of the tail resistor} 540 1085 0 0 0.2 0.2 {}
T {234 ohm: 422 mV swing} 60 1305 0 0 0.2 0.2 {}
T {as the other load} 700 1305 0 0 0.2 0.2 {}
T {slave data pair, same as master} 60 1482 0 0 0.2 0.2 {}
T {matches the data pair} 380 1482 0 0 0.2 0.2 {}
T {cross-coupled hold pair} 700 1482 0 0 0.2 0.2 {}
T {matches the hold pair} 1020 1482 0 0 0.2 0.2 {}
T {slave transparent on clock_n
4 units: the kit draws area mismatch per
instance, so four units average their offsets
(worst of 40 samples at slow 1.20 deg, 2.09 with 2)} 220 1642 0 0 0.2 0.2 {}
T {matches the clock pair, also 4 units} 860 1642 0 0 0.2 0.2 {}
T {18 units: 1.8 mA tail} 540 1802 0 0 0.2 0.2 {}
T {18 units of the tail resistor} 540 1885 0 0 0.2 0.2 {}
T {ip wire} 40 2105 0 0 0.2 0.2 {}
T {in wire} 200 2105 0 0 0.2 0.2 {}
T {qp wire} 360 2105 0 0 0.2 0.2 {}
T {qn wire} 520 2105 0 0 0.2 0.2 {}
T {clock_p wire} 680 2105 0 0 0.2 0.2 {}
T {clock_n wire} 840 2105 0 0 0.2 0.2 {}
T {master_data wire} 1000 2105 0 0 0.2 0.2 {}
T {master_hold wire} 1160 2105 0 0 0.2 0.2 {}
T {master_tail wire} 1320 2105 0 0 0.2 0.2 {}
T {slave_data wire} 1480 2105 0 0 0.2 0.2 {}
T {slave_hold wire} 1640 2105 0 0 0.2 0.2 {}
T {slave_tail wire} 1800 2105 0 0 0.2 0.2 {}
T {clkp wire} 1960 2105 0 0 0.2 0.2 {}
T {clkn wire} 2120 2105 0 0 0.2 0.2 {}
T {clock_bias wire} 2280 2105 0 0 0.2 0.2 {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=clkp}
C {ipin.sym} -200 -180 0 0 {name=p2 lab=clkn}
C {opin.sym} -80 -160 0 0 {name=p3 lab=ip}
C {opin.sym} -80 -140 0 0 {name=p4 lab=in}
C {opin.sym} -80 -120 0 0 {name=p5 lab=qp}
C {opin.sym} -80 -100 0 0 {name=p6 lab=qn}
C {ipin.sym} -200 -80 0 0 {name=p7 lab=vbn}
C {iopin.sym} -200 -60 0 0 {name=p8 lab=vcc}
C {iopin.sym} -200 -40 0 0 {name=p9 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C1
model=cap_cmim
w=9e-6
l=9e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 200 -30 0 1 {name=l1 sig_type=std_logic lab=clock_p}
C {lab_pin.sym} 200 30 0 1 {name=l2 sig_type=std_logic lab=clkp}
C {sg13g2_pr/rppd.sym} 420 0 0 0 {name=R1
w=0.5e-6
l=9.5e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 420 -30 0 1 {name=l3 sig_type=std_logic lab=clock_bias}
C {lab_pin.sym} 420 30 0 1 {name=l4 sig_type=std_logic lab=clock_p}
C {sg13g2_pr/cap_cmim.sym} 840 0 0 0 {name=C2
model=cap_cmim
w=9e-6
l=9e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 840 -30 0 1 {name=l5 sig_type=std_logic lab=clock_n}
C {lab_pin.sym} 840 30 0 1 {name=l6 sig_type=std_logic lab=clkn}
C {sg13g2_pr/rppd.sym} 1060 0 0 0 {name=R2
w=0.5e-6
l=9.5e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1060 -30 0 1 {name=l7 sig_type=std_logic lab=clock_bias}
C {lab_pin.sym} 1060 30 0 1 {name=l8 sig_type=std_logic lab=clock_n}
C {sg13g2_pr/rppd.sym} 1520 -100 0 0 {name=R3
w=1e-6
l=43.5e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1520 -130 0 1 {name=l9 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1520 -70 0 1 {name=l10 sig_type=std_logic lab=clock_bias}
C {sg13g2_pr/npn13G2.sym} 1500 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 -30 0 1 {name=l11 sig_type=std_logic lab=clock_bias}
C {lab_pin.sym} 1480 0 0 0 {name=l12 sig_type=std_logic lab=clock_bias}
C {lab_pin.sym} 1520 30 0 1 {name=l13 sig_type=std_logic lab=bias_degen}
C {lab_pin.sym} 1520 0 0 1 {name=l14 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 1520 100 0 0 {name=R4
w=1e-6
l=21e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1520 70 0 1 {name=l15 sig_type=std_logic lab=bias_degen}
C {lab_pin.sym} 1520 130 0 1 {name=l16 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1740 0 0 0 {name=C3
model=cap_cmim
w=12e-6
l=12e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1740 -30 0 1 {name=l17 sig_type=std_logic lab=clock_bias}
C {lab_pin.sym} 1740 30 0 1 {name=l18 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rsil.sym} 20 500 0 0 {name=R5
w=1e-6
l=32.5e-6
model=rsil
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 20 470 0 1 {name=l19 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 20 530 0 1 {name=l20 sig_type=std_logic lab=ip}
C {sg13g2_pr/rsil.sym} 660 500 0 0 {name=R6
w=1e-6
l=32.5e-6
model=rsil
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 660 470 0 1 {name=l21 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 660 530 0 1 {name=l22 sig_type=std_logic lab=in}
C {sg13g2_pr/npn13G2.sym} 0 660 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 630 0 1 {name=l23 sig_type=std_logic lab=in}
C {lab_pin.sym} -20 660 0 0 {name=l24 sig_type=std_logic lab=qn}
C {lab_pin.sym} 20 690 0 1 {name=l25 sig_type=std_logic lab=master_data}
C {lab_pin.sym} 20 660 0 1 {name=l26 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 320 660 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 630 0 1 {name=l27 sig_type=std_logic lab=ip}
C {lab_pin.sym} 300 660 0 0 {name=l28 sig_type=std_logic lab=qp}
C {lab_pin.sym} 340 690 0 1 {name=l29 sig_type=std_logic lab=master_data}
C {lab_pin.sym} 340 660 0 1 {name=l30 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 640 660 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 660 630 0 1 {name=l31 sig_type=std_logic lab=in}
C {lab_pin.sym} 620 660 0 0 {name=l32 sig_type=std_logic lab=ip}
C {lab_pin.sym} 660 690 0 1 {name=l33 sig_type=std_logic lab=master_hold}
C {lab_pin.sym} 660 660 0 1 {name=l34 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 960 660 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 980 630 0 1 {name=l35 sig_type=std_logic lab=ip}
C {lab_pin.sym} 940 660 0 0 {name=l36 sig_type=std_logic lab=in}
C {lab_pin.sym} 980 690 0 1 {name=l37 sig_type=std_logic lab=master_hold}
C {lab_pin.sym} 980 660 0 1 {name=l38 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 160 820 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1 m=4
format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"
lvs_format="Q@name @pinlist @model le=900e-9 we=70.0n m=@m"}
C {lab_pin.sym} 180 790 0 1 {name=l39 sig_type=std_logic lab=master_data}
C {lab_pin.sym} 140 820 0 0 {name=l40 sig_type=std_logic lab=clock_p}
C {lab_pin.sym} 180 850 0 1 {name=l41 sig_type=std_logic lab=master_tail}
C {lab_pin.sym} 180 820 0 1 {name=l42 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 800 820 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1 m=4
format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"
lvs_format="Q@name @pinlist @model le=900e-9 we=70.0n m=@m"}
C {lab_pin.sym} 820 790 0 1 {name=l43 sig_type=std_logic lab=master_hold}
C {lab_pin.sym} 780 820 0 0 {name=l44 sig_type=std_logic lab=clock_n}
C {lab_pin.sym} 820 850 0 1 {name=l45 sig_type=std_logic lab=master_tail}
C {lab_pin.sym} 820 820 0 1 {name=l46 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 480 980 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1 m=18
format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"
lvs_format="Q@name @pinlist @model le=900e-9 we=70.0n m=@m"}
C {lab_pin.sym} 500 950 0 1 {name=l47 sig_type=std_logic lab=master_tail}
C {lab_pin.sym} 460 980 0 0 {name=l48 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 500 1010 0 1 {name=l49 sig_type=std_logic lab=master_degen}
C {lab_pin.sym} 500 980 0 1 {name=l50 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 500 1080 0 0 {name=R7
w=1e-6
l=7e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=18}
C {lab_pin.sym} 500 1050 0 1 {name=l51 sig_type=std_logic lab=master_degen}
C {lab_pin.sym} 500 1110 0 1 {name=l52 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rsil.sym} 20 1300 0 0 {name=R8
w=1e-6
l=32.5e-6
model=rsil
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 20 1270 0 1 {name=l53 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 20 1330 0 1 {name=l54 sig_type=std_logic lab=qp}
C {sg13g2_pr/rsil.sym} 660 1300 0 0 {name=R9
w=1e-6
l=32.5e-6
model=rsil
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 660 1270 0 1 {name=l55 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 660 1330 0 1 {name=l56 sig_type=std_logic lab=qn}
C {sg13g2_pr/npn13G2.sym} 0 1460 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1430 0 1 {name=l57 sig_type=std_logic lab=qn}
C {lab_pin.sym} -20 1460 0 0 {name=l58 sig_type=std_logic lab=ip}
C {lab_pin.sym} 20 1490 0 1 {name=l59 sig_type=std_logic lab=slave_data}
C {lab_pin.sym} 20 1460 0 1 {name=l60 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 320 1460 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 1430 0 1 {name=l61 sig_type=std_logic lab=qp}
C {lab_pin.sym} 300 1460 0 0 {name=l62 sig_type=std_logic lab=in}
C {lab_pin.sym} 340 1490 0 1 {name=l63 sig_type=std_logic lab=slave_data}
C {lab_pin.sym} 340 1460 0 1 {name=l64 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 640 1460 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 660 1430 0 1 {name=l65 sig_type=std_logic lab=qn}
C {lab_pin.sym} 620 1460 0 0 {name=l66 sig_type=std_logic lab=qp}
C {lab_pin.sym} 660 1490 0 1 {name=l67 sig_type=std_logic lab=slave_hold}
C {lab_pin.sym} 660 1460 0 1 {name=l68 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 960 1460 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 980 1430 0 1 {name=l69 sig_type=std_logic lab=qp}
C {lab_pin.sym} 940 1460 0 0 {name=l70 sig_type=std_logic lab=qn}
C {lab_pin.sym} 980 1490 0 1 {name=l71 sig_type=std_logic lab=slave_hold}
C {lab_pin.sym} 980 1460 0 1 {name=l72 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 160 1620 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1 m=4
format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"
lvs_format="Q@name @pinlist @model le=900e-9 we=70.0n m=@m"}
C {lab_pin.sym} 180 1590 0 1 {name=l73 sig_type=std_logic lab=slave_data}
C {lab_pin.sym} 140 1620 0 0 {name=l74 sig_type=std_logic lab=clock_n}
C {lab_pin.sym} 180 1650 0 1 {name=l75 sig_type=std_logic lab=slave_tail}
C {lab_pin.sym} 180 1620 0 1 {name=l76 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 800 1620 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=1 m=4
format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"
lvs_format="Q@name @pinlist @model le=900e-9 we=70.0n m=@m"}
C {lab_pin.sym} 820 1590 0 1 {name=l77 sig_type=std_logic lab=slave_hold}
C {lab_pin.sym} 780 1620 0 0 {name=l78 sig_type=std_logic lab=clock_p}
C {lab_pin.sym} 820 1650 0 1 {name=l79 sig_type=std_logic lab=slave_tail}
C {lab_pin.sym} 820 1620 0 1 {name=l80 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 480 1780 0 0 {name=Q15 model=npn13G2 spiceprefix=X Nx=1 m=18
format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"
lvs_format="Q@name @pinlist @model le=900e-9 we=70.0n m=@m"}
C {lab_pin.sym} 500 1750 0 1 {name=l81 sig_type=std_logic lab=slave_tail}
C {lab_pin.sym} 460 1780 0 0 {name=l82 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 500 1810 0 1 {name=l83 sig_type=std_logic lab=slave_degen}
C {lab_pin.sym} 500 1780 0 1 {name=l84 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 500 1880 0 0 {name=R10
w=1e-6
l=7e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=18}
C {lab_pin.sym} 500 1850 0 1 {name=l85 sig_type=std_logic lab=slave_degen}
C {lab_pin.sym} 500 1910 0 1 {name=l86 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 0 2100 0 0 {name=C4
model=cparasitic
C=8f
spiceprefix=X}
C {lab_pin.sym} 0 2070 0 1 {name=l87 sig_type=std_logic lab=ip}
C {lab_pin.sym} 0 2130 0 1 {name=l88 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 160 2100 0 0 {name=C5
model=cparasitic
C=8f
spiceprefix=X}
C {lab_pin.sym} 160 2070 0 1 {name=l89 sig_type=std_logic lab=in}
C {lab_pin.sym} 160 2130 0 1 {name=l90 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 320 2100 0 0 {name=C6
model=cparasitic
C=8f
spiceprefix=X}
C {lab_pin.sym} 320 2070 0 1 {name=l91 sig_type=std_logic lab=qp}
C {lab_pin.sym} 320 2130 0 1 {name=l92 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 480 2100 0 0 {name=C7
model=cparasitic
C=8f
spiceprefix=X}
C {lab_pin.sym} 480 2070 0 1 {name=l93 sig_type=std_logic lab=qn}
C {lab_pin.sym} 480 2130 0 1 {name=l94 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 640 2100 0 0 {name=C8
model=cparasitic
C=14f
spiceprefix=X}
C {lab_pin.sym} 640 2070 0 1 {name=l95 sig_type=std_logic lab=clock_p}
C {lab_pin.sym} 640 2130 0 1 {name=l96 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 800 2100 0 0 {name=C9
model=cparasitic
C=14f
spiceprefix=X}
C {lab_pin.sym} 800 2070 0 1 {name=l97 sig_type=std_logic lab=clock_n}
C {lab_pin.sym} 800 2130 0 1 {name=l98 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 960 2100 0 0 {name=C10
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 960 2070 0 1 {name=l99 sig_type=std_logic lab=master_data}
C {lab_pin.sym} 960 2130 0 1 {name=l100 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1120 2100 0 0 {name=C11
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 1120 2070 0 1 {name=l101 sig_type=std_logic lab=master_hold}
C {lab_pin.sym} 1120 2130 0 1 {name=l102 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1280 2100 0 0 {name=C12
model=cparasitic
C=3f
spiceprefix=X}
C {lab_pin.sym} 1280 2070 0 1 {name=l103 sig_type=std_logic lab=master_tail}
C {lab_pin.sym} 1280 2130 0 1 {name=l104 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1440 2100 0 0 {name=C13
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 1440 2070 0 1 {name=l105 sig_type=std_logic lab=slave_data}
C {lab_pin.sym} 1440 2130 0 1 {name=l106 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1600 2100 0 0 {name=C14
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 1600 2070 0 1 {name=l107 sig_type=std_logic lab=slave_hold}
C {lab_pin.sym} 1600 2130 0 1 {name=l108 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1760 2100 0 0 {name=C15
model=cparasitic
C=3f
spiceprefix=X}
C {lab_pin.sym} 1760 2070 0 1 {name=l109 sig_type=std_logic lab=slave_tail}
C {lab_pin.sym} 1760 2130 0 1 {name=l110 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1920 2100 0 0 {name=C16
model=cparasitic
C=4f
spiceprefix=X}
C {lab_pin.sym} 1920 2070 0 1 {name=l111 sig_type=std_logic lab=clkp}
C {lab_pin.sym} 1920 2130 0 1 {name=l112 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 2080 2100 0 0 {name=C17
model=cparasitic
C=4f
spiceprefix=X}
C {lab_pin.sym} 2080 2070 0 1 {name=l113 sig_type=std_logic lab=clkn}
C {lab_pin.sym} 2080 2130 0 1 {name=l114 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 2240 2100 0 0 {name=C18
model=cparasitic
C=3f
spiceprefix=X}
C {lab_pin.sym} 2240 2070 0 1 {name=l115 sig_type=std_logic lab=clock_bias}
C {lab_pin.sym} 2240 2130 0 1 {name=l116 sig_type=std_logic lab=gnd}
