v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Monitor enable} -40 -260 0 0 0.5 0.5 {}
C {ipin.sym} -200 -180 0 0 {name=p1 lab=en}
C {ipin.sym} -200 -160 0 0 {name=p2 lab=vbn}
C {opin.sym} -80 -140 0 0 {name=p3 lab=vbm}
C {opin.sym} -80 -120 0 0 {name=p4 lab=en_hv}
C {iopin.sym} -200 -100 0 0 {name=p5 lab=vcc}
C {iopin.sym} -200 -80 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 -60 0 0 {name=p7 lab=gnd}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 100 0 0 {name=x1 VDD=vdd VSS=gnd prefix=sg13g2_}
C {lab_pin.sym} -40 100 0 0 {name=l1 sig_type=std_logic lab=en}
C {lab_pin.sym} 40 100 0 0 {name=l2 sig_type=std_logic lab=en_b}
T {complement for the switches and the level shifter} -20 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=m1 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l3 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 280 100 0 0 {name=l4 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 320 130 0 0 {name=l5 sig_type=std_logic lab=vbm}
C {lab_pin.sym} 320 100 0 0 {name=l6 sig_type=std_logic lab=vdd}
T {10 um: under 1 mV drop with 30 tail bases} 280 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=m2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l7 sig_type=std_logic lab=vbm}
C {lab_pin.sym} 580 100 0 0 {name=l8 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 620 130 0 0 {name=l9 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 620 100 0 0 {name=l10 sig_type=std_logic lab=gnd}
T {holds the tails off in mission mode} 580 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 100 0 0 {name=c1
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 900 70 0 1 {name=l11 sig_type=std_logic lab=vbm}
C {lab_pin.sym} 900 130 0 1 {name=l12 sig_type=std_logic lab=gnd}
T {1 pF: keeps the tails quiet after the switch} 880 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 100 0 0 {name=m3 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l13 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1180 100 0 0 {name=l14 sig_type=std_logic lab=en}
C {lab_pin.sym} 1220 130 0 0 {name=l15 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1220 100 0 0 {name=l16 sig_type=std_logic lab=gnd}
T {about 20 uA into the mirror while enabled} 1180 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 100 0 0 {name=m4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 0 {name=l17 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1480 100 0 0 {name=l18 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1520 130 0 0 {name=l19 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1520 100 0 0 {name=l20 sig_type=std_logic lab=vcc}
T {mirror input} 1480 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 100 0 0 {name=m5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 70 0 0 {name=l21 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1780 100 0 0 {name=l22 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1820 130 0 0 {name=l23 sig_type=std_logic lab=en_hv}
C {lab_pin.sym} 1820 100 0 0 {name=l24 sig_type=std_logic lab=vcc}
T {twice m4: pulls en_hv to vcc} 1780 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 100 0 0 {name=m6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 70 0 0 {name=l25 sig_type=std_logic lab=en_hv}
C {lab_pin.sym} 2080 100 0 0 {name=l26 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 2120 130 0 0 {name=l27 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2120 100 0 0 {name=l28 sig_type=std_logic lab=gnd}
T {holds en_hv low in mission mode} 2080 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 340 0 0 {name=cw1
model=cparasitic
C=10f
spiceprefix=X}
C {lab_pin.sym} 0 310 0 1 {name=l29 sig_type=std_logic lab=vbm}
C {lab_pin.sym} 0 370 0 1 {name=l30 sig_type=std_logic lab=gnd}
T {vbm wire} -20 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 340 0 0 {name=cw2
model=cparasitic
C=10f
spiceprefix=X}
C {lab_pin.sym} 300 310 0 1 {name=l31 sig_type=std_logic lab=en_hv}
C {lab_pin.sym} 300 370 0 1 {name=l32 sig_type=std_logic lab=gnd}
T {en_hv wire} 280 400 0 0 0.2 0.2 {}
