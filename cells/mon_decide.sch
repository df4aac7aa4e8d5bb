v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Monitor threshold and comparator} -40 -260 0 0 0.5 0.5 {}
C {ipin.sym} -200 -180 0 0 {name=p1 lab=xp}
C {ipin.sym} -200 -160 0 0 {name=p2 lab=ref_clk}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=en}
C {ipin.sym} -200 -120 0 0 {name=p4 lab=tap0}
C {ipin.sym} -200 -100 0 0 {name=p5 lab=tap1}
C {ipin.sym} -200 -80 0 0 {name=p6 lab=tap2}
C {ipin.sym} -200 -60 0 0 {name=p7 lab=tap3}
C {ipin.sym} -200 -40 0 0 {name=p8 lab=tap4}
C {ipin.sym} -200 -20 0 0 {name=p9 lab=tap5}
C {iopin.sym} -200 0 0 0 {name=p10 lab=decision}
C {ipin.sym} -200 20 0 0 {name=p11 lab=vbm}
C {ipin.sym} -200 40 0 0 {name=p12 lab=en_hv}
C {iopin.sym} -200 60 0 0 {name=p13 lab=vcc}
C {iopin.sym} -200 80 0 0 {name=p14 lab=vdd}
C {iopin.sym} -200 100 0 0 {name=p15 lab=gnd}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=r1
w=2e-6
l=5.56e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 70 0 1 {name=l1 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 0 130 0 1 {name=l2 sig_type=std_logic lab=xh}
T {replica of the XOR load with no current: the f = 0 end} -20 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 100 0 0 {name=r2
w=2e-6
l=5.56e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 300 70 0 1 {name=l3 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 300 130 0 1 {name=l4 sig_type=std_logic lab=xl}
T {replica with both tails' current: the f = 1 end} 280 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 100 0 0 {name=c1
model=cap_cmim
w=18.26e-6
l=18.26e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 600 70 0 1 {name=l5 sig_type=std_logic lab=xh}
C {lab_pin.sym} 600 130 0 1 {name=l6 sig_type=std_logic lab=vcc}
T {as the XOR load's} 580 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 100 0 0 {name=c2
model=cap_cmim
w=18.26e-6
l=18.26e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 900 70 0 1 {name=l7 sig_type=std_logic lab=xl}
C {lab_pin.sym} 900 130 0 1 {name=l8 sig_type=std_logic lab=vcc}
T {as the XOR load's} 880 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 100 0 0 {name=rreplica_drop
w=4e-6
l=21.5e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1200 70 0 1 {name=l9 sig_type=std_logic lab=xl}
C {lab_pin.sym} 1200 130 0 1 {name=l10 sig_type=std_logic lab=replica_drain}
T {1.4 kOhm: sets the tail's Vce near the XOR tails', so the Early effect does not skew the span} 1180 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 100 0 0 {name=mreplica l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 0 {name=l11 sig_type=std_logic lab=replica_drain}
C {lab_pin.sym} 1480 100 0 0 {name=l12 sig_type=std_logic lab=en_hv}
C {lab_pin.sym} 1520 130 0 0 {name=l13 sig_type=std_logic lab=replica_source}
C {lab_pin.sym} 1520 100 0 0 {name=l14 sig_type=std_logic lab=gnd}
T {thick-oxide switch: holds the off tail's Vce low, on-drop under 50 mV} 1480 160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 100 0 0 {name=qreplica model=npn13G2 spiceprefix=X Nx=1 m=8
format="@spiceprefix@name @pinlist @model Nx=@Nx m=@m"
lvs_format="Q@name @pinlist @model le=900e-9 we=70.0n m=@m"}
C {lab_pin.sym} 1820 70 0 1 {name=l15 sig_type=std_logic lab=replica_source}
C {lab_pin.sym} 1780 100 0 0 {name=l16 sig_type=std_logic lab=vbm}
C {lab_pin.sym} 1820 130 0 1 {name=l17 sig_type=std_logic lab=replica_degen}
C {lab_pin.sym} 1820 100 0 1 {name=l18 sig_type=std_logic lab=gnd}
T {m=8 unit tails: both XOR tails} 1780 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 100 0 0 {name=rreplica_degen
w=1e-6
l=7e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=8}
C {lab_pin.sym} 2100 70 0 1 {name=l19 sig_type=std_logic lab=replica_degen}
C {lab_pin.sym} 2100 130 0 1 {name=l20 sig_type=std_logic lab=gnd}
T {unit tail degeneration, m=8} 2080 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 340 0 0 {name=c3
model=cap_cmim
w=32.66e-6
l=32.66e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 0 310 0 1 {name=l21 sig_type=std_logic lab=tap}
C {lab_pin.sym} 0 370 0 1 {name=l22 sig_type=std_logic lab=gnd}
T {1.6 pF as the filter's, so kickback is common mode} -20 400 0 0 0.2 0.2 {}
C {code.sym} 0 -120 0 0 {name=blocks
only_toplevel=false
value="xfilter xp filtered vbm en_hv vcc gnd mon_filter
xhigh xh hi vbm en_hv vcc gnd mon_filter
xlow xl lo vbm en_hv vcc gnd mon_filter
xstring hi lo t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 gnd mon_string
xselect t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 tap0 tap1 tap2 tap3 tap4 tap5 tap vdd gnd mon_select
xcompare clock tap filtered decision vdd gnd mon_comparator"}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 300 340 0 0 {name=x1 VDD=vdd VSS=gnd prefix=sg13g2_}
C {lab_pin.sym} 240 320 0 0 {name=l23 sig_type=std_logic lab=ref_clk}
C {lab_pin.sym} 240 360 0 0 {name=l24 sig_type=std_logic lab=en}
C {lab_pin.sym} 360 340 0 0 {name=l25 sig_type=std_logic lab=clock}
T {stops the comparator in mission mode} 280 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 340 0 0 {name=cw1
model=cparasitic
C=4f
spiceprefix=X}
C {lab_pin.sym} 600 310 0 1 {name=l26 sig_type=std_logic lab=xh}
C {lab_pin.sym} 600 370 0 1 {name=l27 sig_type=std_logic lab=gnd}
T {xh wire} 580 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 340 0 0 {name=cw2
model=cparasitic
C=4f
spiceprefix=X}
C {lab_pin.sym} 900 310 0 1 {name=l28 sig_type=std_logic lab=xl}
C {lab_pin.sym} 900 370 0 1 {name=l29 sig_type=std_logic lab=gnd}
T {xl wire} 880 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 340 0 0 {name=cw3
model=cparasitic
C=5f
spiceprefix=X}
C {lab_pin.sym} 1200 310 0 1 {name=l30 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1200 370 0 1 {name=l31 sig_type=std_logic lab=gnd}
T {tap wire} 1180 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 340 0 0 {name=cw4
model=cparasitic
C=5f
spiceprefix=X}
C {lab_pin.sym} 1500 310 0 1 {name=l32 sig_type=std_logic lab=filtered}
C {lab_pin.sym} 1500 370 0 1 {name=l33 sig_type=std_logic lab=gnd}
T {filtered wire} 1480 400 0 0 0.2 0.2 {}
