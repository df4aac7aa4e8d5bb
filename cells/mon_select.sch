v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tap selector, a binary tree of muxes} -40 -260 0 0 0.5 0.5 {}
C {iopin.sym} -200 -180 0 0 {name=p1 lab=t0}
C {iopin.sym} -200 -160 0 0 {name=p2 lab=t1}
C {iopin.sym} -200 -140 0 0 {name=p3 lab=t2}
C {iopin.sym} -200 -120 0 0 {name=p4 lab=t3}
C {iopin.sym} -200 -100 0 0 {name=p5 lab=t4}
C {iopin.sym} -200 -80 0 0 {name=p6 lab=t5}
C {iopin.sym} -200 -60 0 0 {name=p7 lab=t6}
C {iopin.sym} -200 -40 0 0 {name=p8 lab=t7}
C {iopin.sym} -200 -20 0 0 {name=p9 lab=t8}
C {iopin.sym} -200 0 0 0 {name=p10 lab=t9}
C {iopin.sym} -200 20 0 0 {name=p11 lab=t10}
C {iopin.sym} -200 40 0 0 {name=p12 lab=t11}
C {iopin.sym} -200 60 0 0 {name=p13 lab=t12}
C {iopin.sym} -200 80 0 0 {name=p14 lab=t13}
C {iopin.sym} -200 100 0 0 {name=p15 lab=t14}
C {iopin.sym} -200 120 0 0 {name=p16 lab=t15}
C {iopin.sym} -200 140 0 0 {name=p17 lab=t16}
C {iopin.sym} -200 160 0 0 {name=p18 lab=t17}
C {iopin.sym} -200 180 0 0 {name=p19 lab=t18}
C {iopin.sym} -200 200 0 0 {name=p20 lab=t19}
C {iopin.sym} -200 220 0 0 {name=p21 lab=t20}
C {iopin.sym} -200 240 0 0 {name=p22 lab=t21}
C {iopin.sym} -200 260 0 0 {name=p23 lab=t22}
C {iopin.sym} -200 280 0 0 {name=p24 lab=t23}
C {iopin.sym} -200 300 0 0 {name=p25 lab=t24}
C {iopin.sym} -200 320 0 0 {name=p26 lab=t25}
C {iopin.sym} -200 340 0 0 {name=p27 lab=t26}
C {iopin.sym} -200 360 0 0 {name=p28 lab=t27}
C {iopin.sym} -200 380 0 0 {name=p29 lab=t28}
C {iopin.sym} -200 400 0 0 {name=p30 lab=t29}
C {iopin.sym} -200 420 0 0 {name=p31 lab=t30}
C {iopin.sym} -200 440 0 0 {name=p32 lab=t31}
C {iopin.sym} -200 460 0 0 {name=p33 lab=t32}
C {iopin.sym} -200 480 0 0 {name=p34 lab=t33}
C {iopin.sym} -200 500 0 0 {name=p35 lab=t34}
C {iopin.sym} -200 520 0 0 {name=p36 lab=t35}
C {iopin.sym} -200 540 0 0 {name=p37 lab=t36}
C {iopin.sym} -200 560 0 0 {name=p38 lab=t37}
C {iopin.sym} -200 580 0 0 {name=p39 lab=t38}
C {iopin.sym} -200 600 0 0 {name=p40 lab=t39}
C {iopin.sym} -200 620 0 0 {name=p41 lab=t40}
C {iopin.sym} -200 640 0 0 {name=p42 lab=t41}
C {iopin.sym} -200 660 0 0 {name=p43 lab=t42}
C {iopin.sym} -200 680 0 0 {name=p44 lab=t43}
C {iopin.sym} -200 700 0 0 {name=p45 lab=t44}
C {iopin.sym} -200 720 0 0 {name=p46 lab=t45}
C {iopin.sym} -200 740 0 0 {name=p47 lab=t46}
C {iopin.sym} -200 760 0 0 {name=p48 lab=t47}
C {iopin.sym} -200 780 0 0 {name=p49 lab=t48}
C {iopin.sym} -200 800 0 0 {name=p50 lab=t49}
C {iopin.sym} -200 820 0 0 {name=p51 lab=t50}
C {iopin.sym} -200 840 0 0 {name=p52 lab=t51}
C {iopin.sym} -200 860 0 0 {name=p53 lab=t52}
C {iopin.sym} -200 880 0 0 {name=p54 lab=t53}
C {iopin.sym} -200 900 0 0 {name=p55 lab=t54}
C {iopin.sym} -200 920 0 0 {name=p56 lab=t55}
C {iopin.sym} -200 940 0 0 {name=p57 lab=t56}
C {iopin.sym} -200 960 0 0 {name=p58 lab=t57}
C {iopin.sym} -200 980 0 0 {name=p59 lab=t58}
C {iopin.sym} -200 1000 0 0 {name=p60 lab=t59}
C {iopin.sym} -200 1020 0 0 {name=p61 lab=t60}
C {iopin.sym} -200 1040 0 0 {name=p62 lab=t61}
C {iopin.sym} -200 1060 0 0 {name=p63 lab=t62}
C {iopin.sym} -200 1080 0 0 {name=p64 lab=t63}
C {ipin.sym} -200 1100 0 0 {name=p65 lab=s0}
C {ipin.sym} -200 1120 0 0 {name=p66 lab=s1}
C {ipin.sym} -200 1140 0 0 {name=p67 lab=s2}
C {ipin.sym} -200 1160 0 0 {name=p68 lab=s3}
C {ipin.sym} -200 1180 0 0 {name=p69 lab=s4}
C {ipin.sym} -200 1200 0 0 {name=p70 lab=s5}
C {iopin.sym} -200 1220 0 0 {name=p71 lab=out}
C {iopin.sym} -200 1240 0 0 {name=p72 lab=vdd}
C {iopin.sym} -200 1260 0 0 {name=p73 lab=gnd}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 100 0 0 {name=x1 VDD=vdd VSS=gnd prefix=sg13g2_}
C {lab_pin.sym} -40 100 0 0 {name=l1 sig_type=std_logic lab=s0}
C {lab_pin.sym} 40 100 0 0 {name=l2 sig_type=std_logic lab=sb0}
T {complement of the select bit} -20 160 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 100 0 0 {name=x2 VDD=vdd VSS=gnd prefix=sg13g2_}
C {lab_pin.sym} 260 100 0 0 {name=l3 sig_type=std_logic lab=s1}
C {lab_pin.sym} 340 100 0 0 {name=l4 sig_type=std_logic lab=sb1}
T {as x1} 280 160 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 100 0 0 {name=x3 VDD=vdd VSS=gnd prefix=sg13g2_}
C {lab_pin.sym} 560 100 0 0 {name=l5 sig_type=std_logic lab=s2}
C {lab_pin.sym} 640 100 0 0 {name=l6 sig_type=std_logic lab=sb2}
T {as x1} 580 160 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 100 0 0 {name=x4 VDD=vdd VSS=gnd prefix=sg13g2_}
C {lab_pin.sym} 860 100 0 0 {name=l7 sig_type=std_logic lab=s3}
C {lab_pin.sym} 940 100 0 0 {name=l8 sig_type=std_logic lab=sb3}
T {as x1} 880 160 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 100 0 0 {name=x5 VDD=vdd VSS=gnd prefix=sg13g2_}
C {lab_pin.sym} 1160 100 0 0 {name=l9 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1240 100 0 0 {name=l10 sig_type=std_logic lab=sb4}
T {as x1} 1180 160 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1500 100 0 0 {name=x6 VDD=vdd VSS=gnd prefix=sg13g2_}
C {lab_pin.sym} 1460 100 0 0 {name=l11 sig_type=std_logic lab=s5}
C {lab_pin.sym} 1540 100 0 0 {name=l12 sig_type=std_logic lab=sb5}
T {as x1} 1480 160 0 0 0.2 0.2 {}
C {code.sym} 0 -120 0 0 {name=tree
only_toplevel=false
value="xm0_0 t0 t1 s0 sb0 n0_0 vdd gnd mon_mux2
xm0_1 t2 t3 s0 sb0 n0_1 vdd gnd mon_mux2
xm0_2 t4 t5 s0 sb0 n0_2 vdd gnd mon_mux2
xm0_3 t6 t7 s0 sb0 n0_3 vdd gnd mon_mux2
xm0_4 t8 t9 s0 sb0 n0_4 vdd gnd mon_mux2
xm0_5 t10 t11 s0 sb0 n0_5 vdd gnd mon_mux2
xm0_6 t12 t13 s0 sb0 n0_6 vdd gnd mon_mux2
xm0_7 t14 t15 s0 sb0 n0_7 vdd gnd mon_mux2
xm0_8 t16 t17 s0 sb0 n0_8 vdd gnd mon_mux2
xm0_9 t18 t19 s0 sb0 n0_9 vdd gnd mon_mux2
xm0_10 t20 t21 s0 sb0 n0_10 vdd gnd mon_mux2
xm0_11 t22 t23 s0 sb0 n0_11 vdd gnd mon_mux2
xm0_12 t24 t25 s0 sb0 n0_12 vdd gnd mon_mux2
xm0_13 t26 t27 s0 sb0 n0_13 vdd gnd mon_mux2
xm0_14 t28 t29 s0 sb0 n0_14 vdd gnd mon_mux2
xm0_15 t30 t31 s0 sb0 n0_15 vdd gnd mon_mux2
xm0_16 t32 t33 s0 sb0 n0_16 vdd gnd mon_mux2
xm0_17 t34 t35 s0 sb0 n0_17 vdd gnd mon_mux2
xm0_18 t36 t37 s0 sb0 n0_18 vdd gnd mon_mux2
xm0_19 t38 t39 s0 sb0 n0_19 vdd gnd mon_mux2
xm0_20 t40 t41 s0 sb0 n0_20 vdd gnd mon_mux2
xm0_21 t42 t43 s0 sb0 n0_21 vdd gnd mon_mux2
xm0_22 t44 t45 s0 sb0 n0_22 vdd gnd mon_mux2
xm0_23 t46 t47 s0 sb0 n0_23 vdd gnd mon_mux2
xm0_24 t48 t49 s0 sb0 n0_24 vdd gnd mon_mux2
xm0_25 t50 t51 s0 sb0 n0_25 vdd gnd mon_mux2
xm0_26 t52 t53 s0 sb0 n0_26 vdd gnd mon_mux2
xm0_27 t54 t55 s0 sb0 n0_27 vdd gnd mon_mux2
xm0_28 t56 t57 s0 sb0 n0_28 vdd gnd mon_mux2
xm0_29 t58 t59 s0 sb0 n0_29 vdd gnd mon_mux2
xm0_30 t60 t61 s0 sb0 n0_30 vdd gnd mon_mux2
xm0_31 t62 t63 s0 sb0 n0_31 vdd gnd mon_mux2
xm1_0 n0_0 n0_1 s1 sb1 n1_0 vdd gnd mon_mux2
xm1_1 n0_2 n0_3 s1 sb1 n1_1 vdd gnd mon_mux2
xm1_2 n0_4 n0_5 s1 sb1 n1_2 vdd gnd mon_mux2
xm1_3 n0_6 n0_7 s1 sb1 n1_3 vdd gnd mon_mux2
xm1_4 n0_8 n0_9 s1 sb1 n1_4 vdd gnd mon_mux2
xm1_5 n0_10 n0_11 s1 sb1 n1_5 vdd gnd mon_mux2
xm1_6 n0_12 n0_13 s1 sb1 n1_6 vdd gnd mon_mux2
xm1_7 n0_14 n0_15 s1 sb1 n1_7 vdd gnd mon_mux2
xm1_8 n0_16 n0_17 s1 sb1 n1_8 vdd gnd mon_mux2
xm1_9 n0_18 n0_19 s1 sb1 n1_9 vdd gnd mon_mux2
xm1_10 n0_20 n0_21 s1 sb1 n1_10 vdd gnd mon_mux2
xm1_11 n0_22 n0_23 s1 sb1 n1_11 vdd gnd mon_mux2
xm1_12 n0_24 n0_25 s1 sb1 n1_12 vdd gnd mon_mux2
xm1_13 n0_26 n0_27 s1 sb1 n1_13 vdd gnd mon_mux2
xm1_14 n0_28 n0_29 s1 sb1 n1_14 vdd gnd mon_mux2
xm1_15 n0_30 n0_31 s1 sb1 n1_15 vdd gnd mon_mux2
xm2_0 n1_0 n1_1 s2 sb2 n2_0 vdd gnd mon_mux2
xm2_1 n1_2 n1_3 s2 sb2 n2_1 vdd gnd mon_mux2
xm2_2 n1_4 n1_5 s2 sb2 n2_2 vdd gnd mon_mux2
xm2_3 n1_6 n1_7 s2 sb2 n2_3 vdd gnd mon_mux2
xm2_4 n1_8 n1_9 s2 sb2 n2_4 vdd gnd mon_mux2
xm2_5 n1_10 n1_11 s2 sb2 n2_5 vdd gnd mon_mux2
xm2_6 n1_12 n1_13 s2 sb2 n2_6 vdd gnd mon_mux2
xm2_7 n1_14 n1_15 s2 sb2 n2_7 vdd gnd mon_mux2
xm3_0 n2_0 n2_1 s3 sb3 n3_0 vdd gnd mon_mux2
xm3_1 n2_2 n2_3 s3 sb3 n3_1 vdd gnd mon_mux2
xm3_2 n2_4 n2_5 s3 sb3 n3_2 vdd gnd mon_mux2
xm3_3 n2_6 n2_7 s3 sb3 n3_3 vdd gnd mon_mux2
xm4_0 n3_0 n3_1 s4 sb4 n4_0 vdd gnd mon_mux2
xm4_1 n3_2 n3_3 s4 sb4 n4_1 vdd gnd mon_mux2
xm5_0 n4_0 n4_1 s5 sb5 out vdd gnd mon_mux2"}
