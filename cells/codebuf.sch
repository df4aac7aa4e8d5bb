v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Code buffers: one sg13g2_buf_2 a bank bit, the logic's drive into the dco banks} 0 -120 0 0 0.3 0.3 {}
T {buf_2: drives the bank switch gates and a few fF of wire within one reference cycle} 0 -90 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=c0_in}
C {ipin.sym} -400 40 0 0 {name=p2 lab=c1_in}
C {ipin.sym} -400 80 0 0 {name=p3 lab=c2_in}
C {ipin.sym} -400 120 0 0 {name=p4 lab=c3_in}
C {ipin.sym} -400 160 0 0 {name=p5 lab=c4_in}
C {ipin.sym} -400 200 0 0 {name=p6 lab=f0_in}
C {ipin.sym} -400 240 0 0 {name=p7 lab=f1_in}
C {ipin.sym} -400 280 0 0 {name=p8 lab=f2_in}
C {ipin.sym} -400 320 0 0 {name=p9 lab=f3_in}
C {ipin.sym} -400 360 0 0 {name=p10 lab=f4_in}
C {ipin.sym} -400 400 0 0 {name=p11 lab=f5_in}
C {ipin.sym} -400 440 0 0 {name=p12 lab=f6_in}
C {ipin.sym} -400 480 0 0 {name=p13 lab=f7_in}
C {ipin.sym} -400 520 0 0 {name=p14 lab=f8_in}
C {ipin.sym} -400 560 0 0 {name=p15 lab=f9_in}
C {ipin.sym} -400 600 0 0 {name=p16 lab=f10_in}
C {opin.sym} 600 640 0 0 {name=p17 lab=c0}
C {opin.sym} 600 680 0 0 {name=p18 lab=c1}
C {opin.sym} 600 720 0 0 {name=p19 lab=c2}
C {opin.sym} 600 760 0 0 {name=p20 lab=c3}
C {opin.sym} 600 800 0 0 {name=p21 lab=c4}
C {opin.sym} 600 840 0 0 {name=p22 lab=f0}
C {opin.sym} 600 880 0 0 {name=p23 lab=f1}
C {opin.sym} 600 920 0 0 {name=p24 lab=f2}
C {opin.sym} 600 960 0 0 {name=p25 lab=f3}
C {opin.sym} 600 1000 0 0 {name=p26 lab=f4}
C {opin.sym} 600 1040 0 0 {name=p27 lab=f5}
C {opin.sym} 600 1080 0 0 {name=p28 lab=f6}
C {opin.sym} 600 1120 0 0 {name=p29 lab=f7}
C {opin.sym} 600 1160 0 0 {name=p30 lab=f8}
C {opin.sym} 600 1200 0 0 {name=p31 lab=f9}
C {opin.sym} 600 1240 0 0 {name=p32 lab=f10}
C {iopin.sym} 600 1280 0 0 {name=p33 lab=vdd}
C {iopin.sym} 600 1320 0 0 {name=p34 lab=gnd}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 100 0 0 0 {name=xc0 VDD=vdd VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 60 0 0 0 {name=la0 lab=c0_in}
C {lab_pin.sym} 140 0 0 1 {name=lx0 lab=c0}
C {sg13g2_pr/cap_cpara.sym} 240 30 0 0 {name=cwc0 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 240 0 0 0 {name=lw0 lab=c0}
C {lab_pin.sym} 240 60 0 0 {name=lg0 lab=gnd}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 100 80 0 0 {name=xc1 VDD=vdd VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 60 80 0 0 {name=la1 lab=c1_in}
C {lab_pin.sym} 140 80 0 1 {name=lx1 lab=c1}
C {sg13g2_pr/cap_cpara.sym} 240 110 0 0 {name=cwc1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 240 80 0 0 {name=lw1 lab=c1}
C {lab_pin.sym} 240 140 0 0 {name=lg1 lab=gnd}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 100 160 0 0 {name=xc2 VDD=vdd VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 60 160 0 0 {name=la2 lab=c2_in}
C {lab_pin.sym} 140 160 0 1 {name=lx2 lab=c2}
C {sg13g2_pr/cap_cpara.sym} 240 190 0 0 {name=cwc2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 240 160 0 0 {name=lw2 lab=c2}
C {lab_pin.sym} 240 220 0 0 {name=lg2 lab=gnd}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 100 240 0 0 {name=xc3 VDD=vdd VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 60 240 0 0 {name=la3 lab=c3_in}
C {lab_pin.sym} 140 240 0 1 {name=lx3 lab=c3}
C {sg13g2_pr/cap_cpara.sym} 240 270 0 0 {name=cwc3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 240 240 0 0 {name=lw3 lab=c3}
C {lab_pin.sym} 240 300 0 0 {name=lg3 lab=gnd}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 100 320 0 0 {name=xc4 VDD=vdd VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 60 320 0 0 {name=la4 lab=c4_in}
C {lab_pin.sym} 140 320 0 1 {name=lx4 lab=c4}
C {sg13g2_pr/cap_cpara.sym} 240 350 0 0 {name=cwc4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 240 320 0 0 {name=lw4 lab=c4}
C {lab_pin.sym} 240 380 0 0 {name=lg4 lab=gnd}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 100 400 0 0 {name=xf0 VDD=vdd VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 60 400 0 0 {name=la5 lab=f0_in}
C {lab_pin.sym} 140 400 0 1 {name=lx5 lab=f0}
C {sg13g2_pr/cap_cpara.sym} 240 430 0 0 {name=cwf0 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 240 400 0 0 {name=lw5 lab=f0}
C {lab_pin.sym} 240 460 0 0 {name=lg5 lab=gnd}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 100 480 0 0 {name=xf1 VDD=vdd VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 60 480 0 0 {name=la6 lab=f1_in}
C {lab_pin.sym} 140 480 0 1 {name=lx6 lab=f1}
C {sg13g2_pr/cap_cpara.sym} 240 510 0 0 {name=cwf1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 240 480 0 0 {name=lw6 lab=f1}
C {lab_pin.sym} 240 540 0 0 {name=lg6 lab=gnd}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 100 560 0 0 {name=xf2 VDD=vdd VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 60 560 0 0 {name=la7 lab=f2_in}
C {lab_pin.sym} 140 560 0 1 {name=lx7 lab=f2}
C {sg13g2_pr/cap_cpara.sym} 240 590 0 0 {name=cwf2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 240 560 0 0 {name=lw7 lab=f2}
C {lab_pin.sym} 240 620 0 0 {name=lg7 lab=gnd}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 100 640 0 0 {name=xf3 VDD=vdd VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 60 640 0 0 {name=la8 lab=f3_in}
C {lab_pin.sym} 140 640 0 1 {name=lx8 lab=f3}
C {sg13g2_pr/cap_cpara.sym} 240 670 0 0 {name=cwf3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 240 640 0 0 {name=lw8 lab=f3}
C {lab_pin.sym} 240 700 0 0 {name=lg8 lab=gnd}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 100 720 0 0 {name=xf4 VDD=vdd VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 60 720 0 0 {name=la9 lab=f4_in}
C {lab_pin.sym} 140 720 0 1 {name=lx9 lab=f4}
C {sg13g2_pr/cap_cpara.sym} 240 750 0 0 {name=cwf4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 240 720 0 0 {name=lw9 lab=f4}
C {lab_pin.sym} 240 780 0 0 {name=lg9 lab=gnd}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 100 800 0 0 {name=xf5 VDD=vdd VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 60 800 0 0 {name=la10 lab=f5_in}
C {lab_pin.sym} 140 800 0 1 {name=lx10 lab=f5}
C {sg13g2_pr/cap_cpara.sym} 240 830 0 0 {name=cwf5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 240 800 0 0 {name=lw10 lab=f5}
C {lab_pin.sym} 240 860 0 0 {name=lg10 lab=gnd}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 100 880 0 0 {name=xf6 VDD=vdd VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 60 880 0 0 {name=la11 lab=f6_in}
C {lab_pin.sym} 140 880 0 1 {name=lx11 lab=f6}
C {sg13g2_pr/cap_cpara.sym} 240 910 0 0 {name=cwf6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 240 880 0 0 {name=lw11 lab=f6}
C {lab_pin.sym} 240 940 0 0 {name=lg11 lab=gnd}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 100 960 0 0 {name=xf7 VDD=vdd VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 60 960 0 0 {name=la12 lab=f7_in}
C {lab_pin.sym} 140 960 0 1 {name=lx12 lab=f7}
C {sg13g2_pr/cap_cpara.sym} 240 990 0 0 {name=cwf7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 240 960 0 0 {name=lw12 lab=f7}
C {lab_pin.sym} 240 1020 0 0 {name=lg12 lab=gnd}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 100 1040 0 0 {name=xf8 VDD=vdd VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 60 1040 0 0 {name=la13 lab=f8_in}
C {lab_pin.sym} 140 1040 0 1 {name=lx13 lab=f8}
C {sg13g2_pr/cap_cpara.sym} 240 1070 0 0 {name=cwf8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 240 1040 0 0 {name=lw13 lab=f8}
C {lab_pin.sym} 240 1100 0 0 {name=lg13 lab=gnd}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 100 1120 0 0 {name=xf9 VDD=vdd VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 60 1120 0 0 {name=la14 lab=f9_in}
C {lab_pin.sym} 140 1120 0 1 {name=lx14 lab=f9}
C {sg13g2_pr/cap_cpara.sym} 240 1150 0 0 {name=cwf9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 240 1120 0 0 {name=lw14 lab=f9}
C {lab_pin.sym} 240 1180 0 0 {name=lg14 lab=gnd}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 100 1200 0 0 {name=xf10 VDD=vdd VSS=gnd prefix=sg13g2_ }
C {lab_pin.sym} 60 1200 0 0 {name=la15 lab=f10_in}
C {lab_pin.sym} 140 1200 0 1 {name=lx15 lab=f10}
C {sg13g2_pr/cap_cpara.sym} 240 1230 0 0 {name=cwf10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 240 1200 0 0 {name=lw15 lab=f10}
C {lab_pin.sym} 240 1260 0 0 {name=lg15 lab=gnd}
