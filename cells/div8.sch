v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {div8  self-correcting Johnson divide-by-eight} -600 -120 0 0 0.5 0.5 {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=clk}
C {opin.sym} -600 40 0 0 {name=p2 lab=fb}
C {opin.sym} -600 80 0 0 {name=p3 lab=fbb}
C {opin.sym} -600 120 0 0 {name=p4 lab=s0}
C {opin.sym} -600 160 0 0 {name=p5 lab=s1}
C {opin.sym} -600 200 0 0 {name=p6 lab=s2}
C {opin.sym} -600 240 0 0 {name=p7 lab=s3}
C {iopin.sym} -600 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -600 320 0 0 {name=p9 lab=gnd}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 0 0 0 {name=x0 VDD=vdd VSS=gnd prefix=sg13g2_}
C {lab_pin.sym} -90 -20 0 0 {name=l1 sig_type=std_logic lab=clk}
C {lab_pin.sym} -90 0 0 0 {name=l2 sig_type=std_logic lab=fbb}
C {lab_pin.sym} -90 20 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 90 -20 0 0 {name=l4 sig_type=std_logic lab=q0}
C {lab_pin.sym} 90 0 0 0 {name=l5 sig_type=std_logic lab=q0n}
T {stage 0, D from Q_N of stage 3 (twist)} -90 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 300 0 0 0 {name=x1 VDD=vdd VSS=gnd prefix=sg13g2_}
C {lab_pin.sym} 210 -20 0 0 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} 210 0 0 0 {name=l7 sig_type=std_logic lab=q0}
C {lab_pin.sym} 210 20 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 390 -20 0 0 {name=l9 sig_type=std_logic lab=q1}
C {lab_pin.sym} 390 0 0 0 {name=l10 sig_type=std_logic lab=q1n}
T {stage 1, no reset: every state joins the count} 210 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 600 0 0 0 {name=x2 VDD=vdd VSS=gnd prefix=sg13g2_}
C {lab_pin.sym} 510 -20 0 0 {name=l11 sig_type=std_logic lab=clk}
C {lab_pin.sym} 510 0 0 0 {name=l12 sig_type=std_logic lab=d2}
C {lab_pin.sym} 510 20 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 690 -20 0 0 {name=l14 sig_type=std_logic lab=q2}
C {lab_pin.sym} 690 0 0 0 {name=l15 sig_type=std_logic lab=q2n}
T {stage 2, kit cell: 1.6 GHz at the slow corner} 510 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 900 0 0 0 {name=x3 VDD=vdd VSS=gnd prefix=sg13g2_}
C {lab_pin.sym} 810 -20 0 0 {name=l16 sig_type=std_logic lab=clk}
C {lab_pin.sym} 810 0 0 0 {name=l17 sig_type=std_logic lab=q2}
C {lab_pin.sym} 810 20 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 990 -20 0 0 {name=l19 sig_type=std_logic lab=fb}
C {lab_pin.sym} 990 0 0 0 {name=l20 sig_type=std_logic lab=fbb}
T {stage 3 drives fb and fbb unbuffered: least delay to the detector} 810 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_a21o_1.sym} 1200 0 0 0 {name=x4 VDD=vdd VSS=gnd prefix=sg13g2_}
C {lab_pin.sym} 1120 -40 0 0 {name=l21 sig_type=std_logic lab=q0}
C {lab_pin.sym} 1120 0 0 0 {name=l22 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1120 40 0 0 {name=l23 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1280 0 0 0 {name=l24 sig_type=std_logic lab=d2}
T {D2 = Q1 or (Q0 and Q2): breaks the second cycle, every state joins within 5 clocks} 1110 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1500 0 0 0 {name=x5 VDD=vdd VSS=gnd prefix=sg13g2_}
C {lab_pin.sym} 1460 0 0 0 {name=l25 sig_type=std_logic lab=q0}
C {lab_pin.sym} 1540 0 0 0 {name=l26 sig_type=std_logic lab=s0}
T {buffers keep the logic wiring off the counter} 1410 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 0 220 0 0 {name=x6 VDD=vdd VSS=gnd prefix=sg13g2_}
C {lab_pin.sym} -40 220 0 0 {name=l27 sig_type=std_logic lab=q1}
C {lab_pin.sym} 40 220 0 0 {name=l28 sig_type=std_logic lab=s1}
T {as x5} -90 280 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 300 220 0 0 {name=x7 VDD=vdd VSS=gnd prefix=sg13g2_}
C {lab_pin.sym} 260 220 0 0 {name=l29 sig_type=std_logic lab=q2}
C {lab_pin.sym} 340 220 0 0 {name=l30 sig_type=std_logic lab=s2}
T {as x5} 210 280 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 600 220 0 0 {name=x8 VDD=vdd VSS=gnd prefix=sg13g2_}
C {lab_pin.sym} 560 220 0 0 {name=l31 sig_type=std_logic lab=fb}
C {lab_pin.sym} 640 220 0 0 {name=l32 sig_type=std_logic lab=s3}
T {as x5} 510 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 220 0 0 {name=c1 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 900 190 0 0 {name=l33 sig_type=std_logic lab=clk}
C {lab_pin.sym} 900 250 0 0 {name=l34 sig_type=std_logic lab=gnd}
T {clock trunk across four flip-flops, about 40 um} 810 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 220 0 0 {name=c2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 190 0 0 {name=l35 sig_type=std_logic lab=q0}
C {lab_pin.sym} 1200 250 0 0 {name=l36 sig_type=std_logic lab=gnd}
T {local wires, about 15 um each} 1110 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 220 0 0 {name=c3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 190 0 0 {name=l37 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1500 250 0 0 {name=l38 sig_type=std_logic lab=gnd}
T {as c2} 1410 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 440 0 0 {name=c4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 410 0 0 {name=l39 sig_type=std_logic lab=q2}
C {lab_pin.sym} 0 470 0 0 {name=l40 sig_type=std_logic lab=gnd}
T {as c2} -90 500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 440 0 0 {name=c5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 300 410 0 0 {name=l41 sig_type=std_logic lab=d2}
C {lab_pin.sym} 300 470 0 0 {name=l42 sig_type=std_logic lab=gnd}
T {gate to flip-flop, about 8 um} 210 500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 440 0 0 {name=c6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 410 0 0 {name=l43 sig_type=std_logic lab=fbb}
C {lab_pin.sym} 600 470 0 0 {name=l44 sig_type=std_logic lab=gnd}
T {inside the cell, about 15 um. The route to bbpd is a bench load} 510 500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 440 0 0 {name=c7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 410 0 0 {name=l45 sig_type=std_logic lab=fb}
C {lab_pin.sym} 900 470 0 0 {name=l46 sig_type=std_logic lab=gnd}
T {as c6} 810 500 0 0 0.2 0.2 {}
