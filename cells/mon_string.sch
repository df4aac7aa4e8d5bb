v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {64-tap rppd string} -40 -260 0 0 0.5 0.5 {}
C {iopin.sym} -200 -180 0 0 {name=p1 lab=hi}
C {iopin.sym} -200 -160 0 0 {name=p2 lab=lo}
C {opin.sym} -80 -140 0 0 {name=p3 lab=t0}
C {opin.sym} -80 -120 0 0 {name=p4 lab=t1}
C {opin.sym} -80 -100 0 0 {name=p5 lab=t2}
C {opin.sym} -80 -80 0 0 {name=p6 lab=t3}
C {opin.sym} -80 -60 0 0 {name=p7 lab=t4}
C {opin.sym} -80 -40 0 0 {name=p8 lab=t5}
C {opin.sym} -80 -20 0 0 {name=p9 lab=t6}
C {opin.sym} -80 0 0 0 {name=p10 lab=t7}
C {opin.sym} -80 20 0 0 {name=p11 lab=t8}
C {opin.sym} -80 40 0 0 {name=p12 lab=t9}
C {opin.sym} -80 60 0 0 {name=p13 lab=t10}
C {opin.sym} -80 80 0 0 {name=p14 lab=t11}
C {opin.sym} -80 100 0 0 {name=p15 lab=t12}
C {opin.sym} -80 120 0 0 {name=p16 lab=t13}
C {opin.sym} -80 140 0 0 {name=p17 lab=t14}
C {opin.sym} -80 160 0 0 {name=p18 lab=t15}
C {opin.sym} -80 180 0 0 {name=p19 lab=t16}
C {opin.sym} -80 200 0 0 {name=p20 lab=t17}
C {opin.sym} -80 220 0 0 {name=p21 lab=t18}
C {opin.sym} -80 240 0 0 {name=p22 lab=t19}
C {opin.sym} -80 260 0 0 {name=p23 lab=t20}
C {opin.sym} -80 280 0 0 {name=p24 lab=t21}
C {opin.sym} -80 300 0 0 {name=p25 lab=t22}
C {opin.sym} -80 320 0 0 {name=p26 lab=t23}
C {opin.sym} -80 340 0 0 {name=p27 lab=t24}
C {opin.sym} -80 360 0 0 {name=p28 lab=t25}
C {opin.sym} -80 380 0 0 {name=p29 lab=t26}
C {opin.sym} -80 400 0 0 {name=p30 lab=t27}
C {opin.sym} -80 420 0 0 {name=p31 lab=t28}
C {opin.sym} -80 440 0 0 {name=p32 lab=t29}
C {opin.sym} -80 460 0 0 {name=p33 lab=t30}
C {opin.sym} -80 480 0 0 {name=p34 lab=t31}
C {opin.sym} -80 500 0 0 {name=p35 lab=t32}
C {opin.sym} -80 520 0 0 {name=p36 lab=t33}
C {opin.sym} -80 540 0 0 {name=p37 lab=t34}
C {opin.sym} -80 560 0 0 {name=p38 lab=t35}
C {opin.sym} -80 580 0 0 {name=p39 lab=t36}
C {opin.sym} -80 600 0 0 {name=p40 lab=t37}
C {opin.sym} -80 620 0 0 {name=p41 lab=t38}
C {opin.sym} -80 640 0 0 {name=p42 lab=t39}
C {opin.sym} -80 660 0 0 {name=p43 lab=t40}
C {opin.sym} -80 680 0 0 {name=p44 lab=t41}
C {opin.sym} -80 700 0 0 {name=p45 lab=t42}
C {opin.sym} -80 720 0 0 {name=p46 lab=t43}
C {opin.sym} -80 740 0 0 {name=p47 lab=t44}
C {opin.sym} -80 760 0 0 {name=p48 lab=t45}
C {opin.sym} -80 780 0 0 {name=p49 lab=t46}
C {opin.sym} -80 800 0 0 {name=p50 lab=t47}
C {opin.sym} -80 820 0 0 {name=p51 lab=t48}
C {opin.sym} -80 840 0 0 {name=p52 lab=t49}
C {opin.sym} -80 860 0 0 {name=p53 lab=t50}
C {opin.sym} -80 880 0 0 {name=p54 lab=t51}
C {opin.sym} -80 900 0 0 {name=p55 lab=t52}
C {opin.sym} -80 920 0 0 {name=p56 lab=t53}
C {opin.sym} -80 940 0 0 {name=p57 lab=t54}
C {opin.sym} -80 960 0 0 {name=p58 lab=t55}
C {opin.sym} -80 980 0 0 {name=p59 lab=t56}
C {opin.sym} -80 1000 0 0 {name=p60 lab=t57}
C {opin.sym} -80 1020 0 0 {name=p61 lab=t58}
C {opin.sym} -80 1040 0 0 {name=p62 lab=t59}
C {opin.sym} -80 1060 0 0 {name=p63 lab=t60}
C {opin.sym} -80 1080 0 0 {name=p64 lab=t61}
C {opin.sym} -80 1100 0 0 {name=p65 lab=t62}
C {opin.sym} -80 1120 0 0 {name=p66 lab=t63}
C {iopin.sym} -200 1140 0 0 {name=p67 lab=gnd}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=r0
w=1e-6
l=89.9e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 70 0 1 {name=l1 sig_type=std_logic lab=hi}
C {lab_pin.sym} 0 130 0 1 {name=l2 sig_type=std_logic lab=t0}
T {top: 148 units less the filter's 20 kOhm, so tap 32 sits at mid-span} -20 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 100 0 0 {name=r1
w=2e-6
l=2e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 300 70 0 1 {name=l3 sig_type=std_logic lab=t0}
C {lab_pin.sym} 300 130 0 1 {name=l4 sig_type=std_logic lab=t1}
T {unit: 1/360 of the span, 0.5 degree} 280 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 100 0 0 {name=r2
w=2e-6
l=2e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 600 70 0 1 {name=l5 sig_type=std_logic lab=t1}
C {lab_pin.sym} 600 130 0 1 {name=l6 sig_type=std_logic lab=t2}
T {unit} 580 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 100 0 0 {name=r3
w=2e-6
l=2e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 900 70 0 1 {name=l7 sig_type=std_logic lab=t2}
C {lab_pin.sym} 900 130 0 1 {name=l8 sig_type=std_logic lab=t3}
T {unit} 880 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 100 0 0 {name=r4
w=2e-6
l=2e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1200 70 0 1 {name=l9 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1200 130 0 1 {name=l10 sig_type=std_logic lab=t4}
T {unit} 1180 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 100 0 0 {name=r5
w=2e-6
l=2e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1500 70 0 1 {name=l11 sig_type=std_logic lab=t4}
C {lab_pin.sym} 1500 130 0 1 {name=l12 sig_type=std_logic lab=t5}
T {unit} 1480 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 100 0 0 {name=r6
w=2e-6
l=2e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1800 70 0 1 {name=l13 sig_type=std_logic lab=t5}
C {lab_pin.sym} 1800 130 0 1 {name=l14 sig_type=std_logic lab=t6}
T {unit} 1780 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 100 0 0 {name=r7
w=2e-6
l=2e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2100 70 0 1 {name=l15 sig_type=std_logic lab=t6}
C {lab_pin.sym} 2100 130 0 1 {name=l16 sig_type=std_logic lab=t7}
T {unit} 2080 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 340 0 0 {name=r8
w=2e-6
l=2e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 310 0 1 {name=l17 sig_type=std_logic lab=t7}
C {lab_pin.sym} 0 370 0 1 {name=l18 sig_type=std_logic lab=t8}
T {unit} -20 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 340 0 0 {name=r9
w=2e-6
l=2e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 300 310 0 1 {name=l19 sig_type=std_logic lab=t8}
C {lab_pin.sym} 300 370 0 1 {name=l20 sig_type=std_logic lab=t9}
T {unit} 280 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 340 0 0 {name=r10
w=2e-6
l=2e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 600 310 0 1 {name=l21 sig_type=std_logic lab=t9}
C {lab_pin.sym} 600 370 0 1 {name=l22 sig_type=std_logic lab=t10}
T {unit} 580 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 340 0 0 {name=r11
w=2e-6
l=2e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 900 310 0 1 {name=l23 sig_type=std_logic lab=t10}
C {lab_pin.sym} 900 370 0 1 {name=l24 sig_type=std_logic lab=t11}
T {unit} 880 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 340 0 0 {name=r12
w=2e-6
l=2e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1200 310 0 1 {name=l25 sig_type=std_logic lab=t11}
C {lab_pin.sym} 1200 370 0 1 {name=l26 sig_type=std_logic lab=t12}
T {unit} 1180 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 340 0 0 {name=r13
w=2e-6
l=2e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1500 310 0 1 {name=l27 sig_type=std_logic lab=t12}
C {lab_pin.sym} 1500 370 0 1 {name=l28 sig_type=std_logic lab=t13}
T {unit} 1480 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 340 0 0 {name=r14
w=2e-6
l=2e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1800 310 0 1 {name=l29 sig_type=std_logic lab=t13}
C {lab_pin.sym} 1800 370 0 1 {name=l30 sig_type=std_logic lab=t14}
T {unit} 1780 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 340 0 0 {name=r15
w=2e-6
l=2e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2100 310 0 1 {name=l31 sig_type=std_logic lab=t14}
C {lab_pin.sym} 2100 370 0 1 {name=l32 sig_type=std_logic lab=t15}
T {unit} 2080 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 580 0 0 {name=r16
w=2e-6
l=2e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 550 0 1 {name=l33 sig_type=std_logic lab=t15}
C {lab_pin.sym} 0 610 0 1 {name=l34 sig_type=std_logic lab=t16}
T {unit} -20 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 580 0 0 {name=r17
w=2e-6
l=2e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 300 550 0 1 {name=l35 sig_type=std_logic lab=t16}
C {lab_pin.sym} 300 610 0 1 {name=l36 sig_type=std_logic lab=t17}
T {unit} 280 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 580 0 0 {name=r18
w=2e-6
l=2e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 600 550 0 1 {name=l37 sig_type=std_logic lab=t17}
C {lab_pin.sym} 600 610 0 1 {name=l38 sig_type=std_logic lab=t18}
T {unit} 580 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 580 0 0 {name=r19
w=2e-6
l=2e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 900 550 0 1 {name=l39 sig_type=std_logic lab=t18}
C {lab_pin.sym} 900 610 0 1 {name=l40 sig_type=std_logic lab=t19}
T {unit} 880 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 580 0 0 {name=r20
w=2e-6
l=2e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1200 550 0 1 {name=l41 sig_type=std_logic lab=t19}
C {lab_pin.sym} 1200 610 0 1 {name=l42 sig_type=std_logic lab=t20}
T {unit} 1180 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 580 0 0 {name=r21
w=2e-6
l=2e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1500 550 0 1 {name=l43 sig_type=std_logic lab=t20}
C {lab_pin.sym} 1500 610 0 1 {name=l44 sig_type=std_logic lab=t21}
T {unit} 1480 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 580 0 0 {name=r22
w=2e-6
l=2e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1800 550 0 1 {name=l45 sig_type=std_logic lab=t21}
C {lab_pin.sym} 1800 610 0 1 {name=l46 sig_type=std_logic lab=t22}
T {unit} 1780 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 580 0 0 {name=r23
w=2e-6
l=2e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2100 550 0 1 {name=l47 sig_type=std_logic lab=t22}
C {lab_pin.sym} 2100 610 0 1 {name=l48 sig_type=std_logic lab=t23}
T {unit} 2080 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 820 0 0 {name=r24
w=2e-6
l=2e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 790 0 1 {name=l49 sig_type=std_logic lab=t23}
C {lab_pin.sym} 0 850 0 1 {name=l50 sig_type=std_logic lab=t24}
T {unit} -20 880 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 820 0 0 {name=r25
w=2e-6
l=2e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 300 790 0 1 {name=l51 sig_type=std_logic lab=t24}
C {lab_pin.sym} 300 850 0 1 {name=l52 sig_type=std_logic lab=t25}
T {unit} 280 880 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 820 0 0 {name=r26
w=2e-6
l=2e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 600 790 0 1 {name=l53 sig_type=std_logic lab=t25}
C {lab_pin.sym} 600 850 0 1 {name=l54 sig_type=std_logic lab=t26}
T {unit} 580 880 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 820 0 0 {name=r27
w=2e-6
l=2e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 900 790 0 1 {name=l55 sig_type=std_logic lab=t26}
C {lab_pin.sym} 900 850 0 1 {name=l56 sig_type=std_logic lab=t27}
T {unit} 880 880 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 820 0 0 {name=r28
w=2e-6
l=2e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1200 790 0 1 {name=l57 sig_type=std_logic lab=t27}
C {lab_pin.sym} 1200 850 0 1 {name=l58 sig_type=std_logic lab=t28}
T {unit} 1180 880 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 820 0 0 {name=r29
w=2e-6
l=2e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1500 790 0 1 {name=l59 sig_type=std_logic lab=t28}
C {lab_pin.sym} 1500 850 0 1 {name=l60 sig_type=std_logic lab=t29}
T {unit} 1480 880 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 820 0 0 {name=r30
w=2e-6
l=2e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1800 790 0 1 {name=l61 sig_type=std_logic lab=t29}
C {lab_pin.sym} 1800 850 0 1 {name=l62 sig_type=std_logic lab=t30}
T {unit} 1780 880 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 820 0 0 {name=r31
w=2e-6
l=2e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2100 790 0 1 {name=l63 sig_type=std_logic lab=t30}
C {lab_pin.sym} 2100 850 0 1 {name=l64 sig_type=std_logic lab=t31}
T {unit} 2080 880 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1060 0 0 {name=r32
w=2e-6
l=2e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 1030 0 1 {name=l65 sig_type=std_logic lab=t31}
C {lab_pin.sym} 0 1090 0 1 {name=l66 sig_type=std_logic lab=t32}
T {unit} -20 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1060 0 0 {name=r33
w=2e-6
l=2e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 300 1030 0 1 {name=l67 sig_type=std_logic lab=t32}
C {lab_pin.sym} 300 1090 0 1 {name=l68 sig_type=std_logic lab=t33}
T {unit} 280 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1060 0 0 {name=r34
w=2e-6
l=2e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 600 1030 0 1 {name=l69 sig_type=std_logic lab=t33}
C {lab_pin.sym} 600 1090 0 1 {name=l70 sig_type=std_logic lab=t34}
T {unit} 580 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1060 0 0 {name=r35
w=2e-6
l=2e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 900 1030 0 1 {name=l71 sig_type=std_logic lab=t34}
C {lab_pin.sym} 900 1090 0 1 {name=l72 sig_type=std_logic lab=t35}
T {unit} 880 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1060 0 0 {name=r36
w=2e-6
l=2e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1200 1030 0 1 {name=l73 sig_type=std_logic lab=t35}
C {lab_pin.sym} 1200 1090 0 1 {name=l74 sig_type=std_logic lab=t36}
T {unit} 1180 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1060 0 0 {name=r37
w=2e-6
l=2e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1500 1030 0 1 {name=l75 sig_type=std_logic lab=t36}
C {lab_pin.sym} 1500 1090 0 1 {name=l76 sig_type=std_logic lab=t37}
T {unit} 1480 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 1060 0 0 {name=r38
w=2e-6
l=2e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1800 1030 0 1 {name=l77 sig_type=std_logic lab=t37}
C {lab_pin.sym} 1800 1090 0 1 {name=l78 sig_type=std_logic lab=t38}
T {unit} 1780 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 1060 0 0 {name=r39
w=2e-6
l=2e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2100 1030 0 1 {name=l79 sig_type=std_logic lab=t38}
C {lab_pin.sym} 2100 1090 0 1 {name=l80 sig_type=std_logic lab=t39}
T {unit} 2080 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1300 0 0 {name=r40
w=2e-6
l=2e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 1270 0 1 {name=l81 sig_type=std_logic lab=t39}
C {lab_pin.sym} 0 1330 0 1 {name=l82 sig_type=std_logic lab=t40}
T {unit} -20 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1300 0 0 {name=r41
w=2e-6
l=2e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 300 1270 0 1 {name=l83 sig_type=std_logic lab=t40}
C {lab_pin.sym} 300 1330 0 1 {name=l84 sig_type=std_logic lab=t41}
T {unit} 280 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1300 0 0 {name=r42
w=2e-6
l=2e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 600 1270 0 1 {name=l85 sig_type=std_logic lab=t41}
C {lab_pin.sym} 600 1330 0 1 {name=l86 sig_type=std_logic lab=t42}
T {unit} 580 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1300 0 0 {name=r43
w=2e-6
l=2e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 900 1270 0 1 {name=l87 sig_type=std_logic lab=t42}
C {lab_pin.sym} 900 1330 0 1 {name=l88 sig_type=std_logic lab=t43}
T {unit} 880 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1300 0 0 {name=r44
w=2e-6
l=2e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1200 1270 0 1 {name=l89 sig_type=std_logic lab=t43}
C {lab_pin.sym} 1200 1330 0 1 {name=l90 sig_type=std_logic lab=t44}
T {unit} 1180 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1300 0 0 {name=r45
w=2e-6
l=2e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1500 1270 0 1 {name=l91 sig_type=std_logic lab=t44}
C {lab_pin.sym} 1500 1330 0 1 {name=l92 sig_type=std_logic lab=t45}
T {unit} 1480 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 1300 0 0 {name=r46
w=2e-6
l=2e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1800 1270 0 1 {name=l93 sig_type=std_logic lab=t45}
C {lab_pin.sym} 1800 1330 0 1 {name=l94 sig_type=std_logic lab=t46}
T {unit} 1780 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 1300 0 0 {name=r47
w=2e-6
l=2e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2100 1270 0 1 {name=l95 sig_type=std_logic lab=t46}
C {lab_pin.sym} 2100 1330 0 1 {name=l96 sig_type=std_logic lab=t47}
T {unit} 2080 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1540 0 0 {name=r48
w=2e-6
l=2e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 1510 0 1 {name=l97 sig_type=std_logic lab=t47}
C {lab_pin.sym} 0 1570 0 1 {name=l98 sig_type=std_logic lab=t48}
T {unit} -20 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1540 0 0 {name=r49
w=2e-6
l=2e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 300 1510 0 1 {name=l99 sig_type=std_logic lab=t48}
C {lab_pin.sym} 300 1570 0 1 {name=l100 sig_type=std_logic lab=t49}
T {unit} 280 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1540 0 0 {name=r50
w=2e-6
l=2e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 600 1510 0 1 {name=l101 sig_type=std_logic lab=t49}
C {lab_pin.sym} 600 1570 0 1 {name=l102 sig_type=std_logic lab=t50}
T {unit} 580 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1540 0 0 {name=r51
w=2e-6
l=2e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 900 1510 0 1 {name=l103 sig_type=std_logic lab=t50}
C {lab_pin.sym} 900 1570 0 1 {name=l104 sig_type=std_logic lab=t51}
T {unit} 880 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1540 0 0 {name=r52
w=2e-6
l=2e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1200 1510 0 1 {name=l105 sig_type=std_logic lab=t51}
C {lab_pin.sym} 1200 1570 0 1 {name=l106 sig_type=std_logic lab=t52}
T {unit} 1180 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1540 0 0 {name=r53
w=2e-6
l=2e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1500 1510 0 1 {name=l107 sig_type=std_logic lab=t52}
C {lab_pin.sym} 1500 1570 0 1 {name=l108 sig_type=std_logic lab=t53}
T {unit} 1480 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 1540 0 0 {name=r54
w=2e-6
l=2e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1800 1510 0 1 {name=l109 sig_type=std_logic lab=t53}
C {lab_pin.sym} 1800 1570 0 1 {name=l110 sig_type=std_logic lab=t54}
T {unit} 1780 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 1540 0 0 {name=r55
w=2e-6
l=2e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2100 1510 0 1 {name=l111 sig_type=std_logic lab=t54}
C {lab_pin.sym} 2100 1570 0 1 {name=l112 sig_type=std_logic lab=t55}
T {unit} 2080 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1780 0 0 {name=r56
w=2e-6
l=2e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 1750 0 1 {name=l113 sig_type=std_logic lab=t55}
C {lab_pin.sym} 0 1810 0 1 {name=l114 sig_type=std_logic lab=t56}
T {unit} -20 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1780 0 0 {name=r57
w=2e-6
l=2e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 300 1750 0 1 {name=l115 sig_type=std_logic lab=t56}
C {lab_pin.sym} 300 1810 0 1 {name=l116 sig_type=std_logic lab=t57}
T {unit} 280 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1780 0 0 {name=r58
w=2e-6
l=2e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 600 1750 0 1 {name=l117 sig_type=std_logic lab=t57}
C {lab_pin.sym} 600 1810 0 1 {name=l118 sig_type=std_logic lab=t58}
T {unit} 580 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1780 0 0 {name=r59
w=2e-6
l=2e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 900 1750 0 1 {name=l119 sig_type=std_logic lab=t58}
C {lab_pin.sym} 900 1810 0 1 {name=l120 sig_type=std_logic lab=t59}
T {unit} 880 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1780 0 0 {name=r60
w=2e-6
l=2e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1200 1750 0 1 {name=l121 sig_type=std_logic lab=t59}
C {lab_pin.sym} 1200 1810 0 1 {name=l122 sig_type=std_logic lab=t60}
T {unit} 1180 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1780 0 0 {name=r61
w=2e-6
l=2e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1500 1750 0 1 {name=l123 sig_type=std_logic lab=t60}
C {lab_pin.sym} 1500 1810 0 1 {name=l124 sig_type=std_logic lab=t61}
T {unit} 1480 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 1780 0 0 {name=r62
w=2e-6
l=2e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1800 1750 0 1 {name=l125 sig_type=std_logic lab=t61}
C {lab_pin.sym} 1800 1810 0 1 {name=l126 sig_type=std_logic lab=t62}
T {unit} 1780 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 1780 0 0 {name=r63
w=2e-6
l=2e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2100 1750 0 1 {name=l127 sig_type=std_logic lab=t62}
C {lab_pin.sym} 2100 1810 0 1 {name=l128 sig_type=std_logic lab=t63}
T {unit} 2080 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2020 0 0 {name=r64
w=1e-6
l=91.05e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 1990 0 1 {name=l129 sig_type=std_logic lab=t63}
C {lab_pin.sym} 0 2050 0 1 {name=l130 sig_type=std_logic lab=lo}
T {bottom: 149 units less the filter's 20 kOhm} -20 2080 0 0 0.2 0.2 {}
