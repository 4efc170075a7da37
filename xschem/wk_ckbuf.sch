v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {per phase pair, locked inverter chains} 0 -520 0 0 0.40 0.40 {}
C {devices/ipin.sym} 0 -440 0 0 {name=p1 lab=ph0}
C {devices/ipin.sym} 120 -440 0 0 {name=p2 lab=ph90}
C {devices/ipin.sym} 240 -440 0 0 {name=p3 lab=ph180}
C {devices/ipin.sym} 360 -440 0 0 {name=p4 lab=ph270}
C {devices/opin.sym} 480 -440 0 0 {name=p5 lab=ck0}
C {devices/opin.sym} 600 -440 0 0 {name=p6 lab=ck90}
C {devices/opin.sym} 720 -440 0 0 {name=p7 lab=ck180}
C {devices/opin.sym} 840 -440 0 0 {name=p8 lab=ck270}
C {devices/iopin.sym} 960 -440 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} 1080 -440 0 0 {name=p10 lab=vss}
T {ph0 / ph180 -> ck180 / ck0} 0 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MP1_0 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l1 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=ph0}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {input stage} 70 -220 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=MN1_0 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l5 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l6 sig_type=std_logic lab=ph0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l8 sig_type=std_logic lab=vss}
T {sole load on the phase} 70 -80 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=MPL1_0 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l9 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l10 sig_type=std_logic lab=a180}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {weak: small hysteresis} 770 -220 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -60 0 0 {name=MNL1_0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -90 0 1 {name=l13 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 680 -60 0 0 {name=l14 sig_type=std_logic lab=a180}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -60 0 1 {name=l16 sig_type=std_logic lab=vss}
T {weak: a pair switches together} 770 -80 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=MP2_0 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=l17 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l18 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 1420 -230 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {2x N for equal edges} 1470 -220 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -60 0 0 {name=MN2_0 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -90 0 1 {name=l21 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 1380 -60 0 0 {name=l22 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 -60 0 1 {name=l24 sig_type=std_logic lab=vss}
T {fan-out 3} 1470 -80 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -200 0 0 {name=MPL2_0 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -170 0 1 {name=l25 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 2080 -200 0 0 {name=l26 sig_type=std_logic lab=b180}
C {devices/lab_pin.sym} 2120 -230 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 -200 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {weak} 2170 -220 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -60 0 0 {name=MNL2_0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -90 0 1 {name=l29 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 2080 -60 0 0 {name=l30 sig_type=std_logic lab=b180}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 -60 0 1 {name=l32 sig_type=std_logic lab=vss}
T {weak: b pair complementary} 2170 -80 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -200 0 0 {name=MP3_0 L=0.15 W=5.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -170 0 1 {name=l33 sig_type=std_logic lab=ck180}
C {devices/lab_pin.sym} 2780 -200 0 0 {name=l34 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 2820 -230 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2820 -200 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {2x N for 50 % duty} 2870 -220 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -60 0 0 {name=MN3_0 L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -90 0 1 {name=l37 sig_type=std_logic lab=ck180}
C {devices/lab_pin.sym} 2780 -60 0 0 {name=l38 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 -60 0 1 {name=l40 sig_type=std_logic lab=vss}
T {50 fF in 50 ps} 2870 -80 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MP1_180 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l41 sig_type=std_logic lab=a180}
C {devices/lab_pin.sym} -20 200 0 0 {name=l42 sig_type=std_logic lab=ph180}
C {devices/lab_pin.sym} 20 170 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 200 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {input stage} 70 180 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 340 0 0 {name=MN1_180 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 310 0 1 {name=l45 sig_type=std_logic lab=a180}
C {devices/lab_pin.sym} -20 340 0 0 {name=l46 sig_type=std_logic lab=ph180}
C {devices/lab_pin.sym} 20 370 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 340 0 1 {name=l48 sig_type=std_logic lab=vss}
T {sole load on the phase} 70 320 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 200 0 0 {name=MPL1_180 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 230 0 1 {name=l49 sig_type=std_logic lab=a180}
C {devices/lab_pin.sym} 680 200 0 0 {name=l50 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 720 170 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 200 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {weak: small hysteresis} 770 180 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 340 0 0 {name=MNL1_180 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 310 0 1 {name=l53 sig_type=std_logic lab=a180}
C {devices/lab_pin.sym} 680 340 0 0 {name=l54 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 720 370 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 340 0 1 {name=l56 sig_type=std_logic lab=vss}
T {weak: a pair switches together} 770 320 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=MP2_180 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l57 sig_type=std_logic lab=b180}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l58 sig_type=std_logic lab=a180}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {2x N for equal edges} 1470 180 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 340 0 0 {name=MN2_180 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 310 0 1 {name=l61 sig_type=std_logic lab=b180}
C {devices/lab_pin.sym} 1380 340 0 0 {name=l62 sig_type=std_logic lab=a180}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 340 0 1 {name=l64 sig_type=std_logic lab=vss}
T {fan-out 3} 1470 320 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 200 0 0 {name=MPL2_180 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l65 sig_type=std_logic lab=b180}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l66 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 2120 170 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 200 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {weak} 2170 180 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 340 0 0 {name=MNL2_180 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 310 0 1 {name=l69 sig_type=std_logic lab=b180}
C {devices/lab_pin.sym} 2080 340 0 0 {name=l70 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 2120 370 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 340 0 1 {name=l72 sig_type=std_logic lab=vss}
T {weak: b pair complementary} 2170 320 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 200 0 0 {name=MP3_180 L=0.15 W=5.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 230 0 1 {name=l73 sig_type=std_logic lab=ck0}
C {devices/lab_pin.sym} 2780 200 0 0 {name=l74 sig_type=std_logic lab=b180}
C {devices/lab_pin.sym} 2820 170 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2820 200 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {2x N for 50 % duty} 2870 180 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 340 0 0 {name=MN3_180 L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 310 0 1 {name=l77 sig_type=std_logic lab=ck0}
C {devices/lab_pin.sym} 2780 340 0 0 {name=l78 sig_type=std_logic lab=b180}
C {devices/lab_pin.sym} 2820 370 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 340 0 1 {name=l80 sig_type=std_logic lab=vss}
T {50 fF in 50 ps} 2870 320 0 0 0.16 0.16 {}
T {ph90 / ph270 -> ck270 / ck90} 0 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MP1_90 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 730 0 1 {name=l81 sig_type=std_logic lab=a90}
C {devices/lab_pin.sym} -20 700 0 0 {name=l82 sig_type=std_logic lab=ph90}
C {devices/lab_pin.sym} 20 670 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 700 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {input stage} 70 680 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 840 0 0 {name=MN1_90 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 810 0 1 {name=l85 sig_type=std_logic lab=a90}
C {devices/lab_pin.sym} -20 840 0 0 {name=l86 sig_type=std_logic lab=ph90}
C {devices/lab_pin.sym} 20 870 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 840 0 1 {name=l88 sig_type=std_logic lab=vss}
T {sole load on the phase} 70 820 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 700 0 0 {name=MPL1_90 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 730 0 1 {name=l89 sig_type=std_logic lab=a90}
C {devices/lab_pin.sym} 680 700 0 0 {name=l90 sig_type=std_logic lab=a270}
C {devices/lab_pin.sym} 720 670 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 700 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {weak: small hysteresis} 770 680 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 840 0 0 {name=MNL1_90 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 810 0 1 {name=l93 sig_type=std_logic lab=a90}
C {devices/lab_pin.sym} 680 840 0 0 {name=l94 sig_type=std_logic lab=a270}
C {devices/lab_pin.sym} 720 870 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 840 0 1 {name=l96 sig_type=std_logic lab=vss}
T {weak: a pair switches together} 770 820 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 700 0 0 {name=MP2_90 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 730 0 1 {name=l97 sig_type=std_logic lab=b90}
C {devices/lab_pin.sym} 1380 700 0 0 {name=l98 sig_type=std_logic lab=a90}
C {devices/lab_pin.sym} 1420 670 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 700 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {2x N for equal edges} 1470 680 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 840 0 0 {name=MN2_90 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 810 0 1 {name=l101 sig_type=std_logic lab=b90}
C {devices/lab_pin.sym} 1380 840 0 0 {name=l102 sig_type=std_logic lab=a90}
C {devices/lab_pin.sym} 1420 870 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 840 0 1 {name=l104 sig_type=std_logic lab=vss}
T {fan-out 3} 1470 820 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 700 0 0 {name=MPL2_90 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 730 0 1 {name=l105 sig_type=std_logic lab=b90}
C {devices/lab_pin.sym} 2080 700 0 0 {name=l106 sig_type=std_logic lab=b270}
C {devices/lab_pin.sym} 2120 670 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 700 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {weak} 2170 680 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 840 0 0 {name=MNL2_90 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 810 0 1 {name=l109 sig_type=std_logic lab=b90}
C {devices/lab_pin.sym} 2080 840 0 0 {name=l110 sig_type=std_logic lab=b270}
C {devices/lab_pin.sym} 2120 870 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 840 0 1 {name=l112 sig_type=std_logic lab=vss}
T {weak: b pair complementary} 2170 820 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 700 0 0 {name=MP3_90 L=0.15 W=5.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 730 0 1 {name=l113 sig_type=std_logic lab=ck270}
C {devices/lab_pin.sym} 2780 700 0 0 {name=l114 sig_type=std_logic lab=b90}
C {devices/lab_pin.sym} 2820 670 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2820 700 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {2x N for 50 % duty} 2870 680 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 840 0 0 {name=MN3_90 L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 810 0 1 {name=l117 sig_type=std_logic lab=ck270}
C {devices/lab_pin.sym} 2780 840 0 0 {name=l118 sig_type=std_logic lab=b90}
C {devices/lab_pin.sym} 2820 870 0 1 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 840 0 1 {name=l120 sig_type=std_logic lab=vss}
T {50 fF in 50 ps} 2870 820 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=MP1_270 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l121 sig_type=std_logic lab=a270}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l122 sig_type=std_logic lab=ph270}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {input stage} 70 1080 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1240 0 0 {name=MN1_270 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1210 0 1 {name=l125 sig_type=std_logic lab=a270}
C {devices/lab_pin.sym} -20 1240 0 0 {name=l126 sig_type=std_logic lab=ph270}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1240 0 1 {name=l128 sig_type=std_logic lab=vss}
T {sole load on the phase} 70 1220 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1100 0 0 {name=MPL1_270 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1130 0 1 {name=l129 sig_type=std_logic lab=a270}
C {devices/lab_pin.sym} 680 1100 0 0 {name=l130 sig_type=std_logic lab=a90}
C {devices/lab_pin.sym} 720 1070 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 1100 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {weak: small hysteresis} 770 1080 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1240 0 0 {name=MNL1_270 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1210 0 1 {name=l133 sig_type=std_logic lab=a270}
C {devices/lab_pin.sym} 680 1240 0 0 {name=l134 sig_type=std_logic lab=a90}
C {devices/lab_pin.sym} 720 1270 0 1 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 1240 0 1 {name=l136 sig_type=std_logic lab=vss}
T {weak: a pair switches together} 770 1220 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1100 0 0 {name=MP2_270 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1130 0 1 {name=l137 sig_type=std_logic lab=b270}
C {devices/lab_pin.sym} 1380 1100 0 0 {name=l138 sig_type=std_logic lab=a270}
C {devices/lab_pin.sym} 1420 1070 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 1100 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {2x N for equal edges} 1470 1080 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1240 0 0 {name=MN2_270 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1210 0 1 {name=l141 sig_type=std_logic lab=b270}
C {devices/lab_pin.sym} 1380 1240 0 0 {name=l142 sig_type=std_logic lab=a270}
C {devices/lab_pin.sym} 1420 1270 0 1 {name=l143 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 1240 0 1 {name=l144 sig_type=std_logic lab=vss}
T {fan-out 3} 1470 1220 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1100 0 0 {name=MPL2_270 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1130 0 1 {name=l145 sig_type=std_logic lab=b270}
C {devices/lab_pin.sym} 2080 1100 0 0 {name=l146 sig_type=std_logic lab=b90}
C {devices/lab_pin.sym} 2120 1070 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 1100 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {weak} 2170 1080 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1240 0 0 {name=MNL2_270 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1210 0 1 {name=l149 sig_type=std_logic lab=b270}
C {devices/lab_pin.sym} 2080 1240 0 0 {name=l150 sig_type=std_logic lab=b90}
C {devices/lab_pin.sym} 2120 1270 0 1 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 1240 0 1 {name=l152 sig_type=std_logic lab=vss}
T {weak: b pair complementary} 2170 1220 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1100 0 0 {name=MP3_270 L=0.15 W=5.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1130 0 1 {name=l153 sig_type=std_logic lab=ck90}
C {devices/lab_pin.sym} 2780 1100 0 0 {name=l154 sig_type=std_logic lab=b270}
C {devices/lab_pin.sym} 2820 1070 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2820 1100 0 1 {name=l156 sig_type=std_logic lab=vdd}
T {2x N for 50 % duty} 2870 1080 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1240 0 0 {name=MN3_270 L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1210 0 1 {name=l157 sig_type=std_logic lab=ck90}
C {devices/lab_pin.sym} 2780 1240 0 0 {name=l158 sig_type=std_logic lab=b270}
C {devices/lab_pin.sym} 2820 1270 0 1 {name=l159 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 1240 0 1 {name=l160 sig_type=std_logic lab=vss}
T {50 fF in 50 ps} 2870 1220 0 0 0.16 0.16 {}
