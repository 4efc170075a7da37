v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {coarse frequency detector} 0 -700 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -600 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 120 -600 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} 240 -600 0 0 {name=p3 lab=ck0}
C {devices/ipin.sym} 360 -600 0 0 {name=p4 lab=ck90}
C {devices/ipin.sym} 480 -600 0 0 {name=p5 lab=ck180}
C {devices/ipin.sym} 600 -600 0 0 {name=p6 lab=ck270}
C {devices/ipin.sym} 720 -600 0 0 {name=p7 lab=cfd_en}
C {devices/ipin.sym} 840 -600 0 0 {name=p8 lab=cfd_clr}
C {devices/ipin.sym} 960 -600 0 0 {name=p9 lab=ibias}
C {devices/opin.sym} 1080 -600 0 0 {name=p10 lab=fc_up[3:0]}
C {devices/iopin.sym} 1200 -600 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} 1320 -600 0 0 {name=p12 lab=vss}
T {slicer: only rising edges of dck count} 0 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -360 0 0 {name=MS L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -390 0 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -20 -360 0 0 {name=l2 lab=cfd_en}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l3 lab=nb}
C {devices/lab_pin.sym} 20 -360 0 0 {name=l4 lab=vss}
T {20 uA at < 50 mV} 60 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -220 0 0 {name=MD L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -250 0 0 {name=l5 lab=nb}
C {devices/lab_pin.sym} -20 -220 0 0 {name=l6 lab=nb}
C {devices/lab_pin.sym} 20 -190 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -220 0 0 {name=l8 lab=vss}
T {ibias 0.80 V, L=1 for the mirror} 60 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -80 0 0 {name=MOFF L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -110 0 0 {name=l9 lab=nb}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l10 lab=enb}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 -80 0 0 {name=l12 lab=vss}
T {nb to ground when off} 60 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1050 -80 0 0 {name=MT L=1 W=4 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1070 -110 0 0 {name=l13 lab=tail}
C {devices/lab_pin.sym} 1030 -80 0 0 {name=l14 lab=nb}
C {devices/lab_pin.sym} 1070 -50 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1070 -80 0 0 {name=l16 lab=vss}
T {160 uA: so crosses in 70 ps} 1110 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -220 0 0 {name=M1 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -250 0 0 {name=l17 lab=dm}
C {devices/lab_pin.sym} 680 -220 0 0 {name=l18 lab=inp}
C {devices/lab_pin.sym} 720 -190 0 0 {name=l19 lab=tail}
C {devices/lab_pin.sym} 720 -220 0 0 {name=l20 lab=vss}
T {Cin 4 fF (inp), 10 fF (inn)} 760 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -220 0 0 {name=M2 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -250 0 0 {name=l21 lab=so}
C {devices/lab_pin.sym} 1380 -220 0 0 {name=l22 lab=inn}
C {devices/lab_pin.sym} 1420 -190 0 0 {name=l23 lab=tail}
C {devices/lab_pin.sym} 1420 -220 0 0 {name=l24 lab=vss}
T {matched to M1} 1460 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -360 0 0 {name=M3 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -330 0 0 {name=l25 lab=dm}
C {devices/lab_pin.sym} 680 -360 0 0 {name=l26 lab=dm}
C {devices/lab_pin.sym} 720 -390 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 720 -360 0 0 {name=l28 lab=vdd}
T {so rests at 0.8 V, near the trip} 760 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -360 0 0 {name=M4 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -330 0 0 {name=l29 lab=so}
C {devices/lab_pin.sym} 1380 -360 0 0 {name=l30 lab=dm}
C {devices/lab_pin.sym} 1420 -390 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1420 -360 0 0 {name=l32 lab=vdd}
T {matched to M3} 1460 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -360 0 0 {name=MPK L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -330 0 0 {name=l33 lab=so}
C {devices/lab_pin.sym} 1980 -360 0 0 {name=l34 lab=cfd_en}
C {devices/lab_pin.sym} 2020 -390 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 2020 -360 0 0 {name=l36 lab=vdd}
T {Park so high when off. A pull-down here leaked 85 uA through M2, M1, M3.} 2060 -370 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2700 -80 0 0 {name=xen VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2660 -80 0 0 {name=l37 lab=cfd_en}
C {devices/lab_pin.sym} 2740 -80 0 0 {name=l38 lab=enb}
T {enb} 2640 -40 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 2700 -360 0 0 {name=xs1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2660 -360 0 0 {name=l39 lab=so}
C {devices/lab_pin.sym} 2740 -360 0 0 {name=l40 lab=sob}
T {light load on so (nand2 cost 40 ps)} 2640 -320 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 3000 -360 0 0 {name=xs2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2960 -360 0 0 {name=l41 lab=sob}
C {devices/lab_pin.sym} 3040 -360 0 0 {name=l42 lab=dck}
T {8 flip-flops, 15 fF} 2940 -320 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 2700 -220 0 0 {name=xclr VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2660 -220 0 0 {name=l43 lab=cfd_clr}
C {devices/lab_pin.sym} 2740 -220 0 0 {name=l44 lab=clrb}
T {4 dividers, 4 flags} 2640 -180 0 0 0.2 0.2 {}
T {detectors x = 0..3 on ck0, ck90, ck180, ck270} 0 40 0 0 0.3 0.3 {}
T {window opens and closes on dck samples, so it equals h high within 1 %} 0 80 0 0 0.25 0.25 {}
C {sky130_stdcells/and2_1.sym} 0 300 0 0 {name=xg0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 280 0 0 {name=l45 lab=ck0}
C {devices/lab_pin.sym} -60 320 0 0 {name=l46 lab=cfd_en}
C {devices/lab_pin.sym} 60 300 0 0 {name=l47 lab=ckg0}
T {gated by cfd_en} -60 340 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrbp_1.sym} 400 300 0 0 {name=xdv0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 310 280 0 0 {name=l48 lab=ckg0}
C {devices/lab_pin.sym} 310 300 0 0 {name=l49 lab=hb0}
C {devices/lab_pin.sym} 310 320 0 0 {name=l50 lab=clrb}
C {devices/lab_pin.sym} 490 280 0 0 {name=l51 lab=h0}
C {devices/lab_pin.sym} 490 300 0 0 {name=l52 lab=hb0}
T {h high T + 27 ps at tt (Q_N: T + 136)} 340 340 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 800 360 0 0 {name=xd0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 760 360 0 0 {name=l53 lab=h0}
C {devices/lab_pin.sym} 840 360 0 0 {name=l54 lab=hd0}
T {window opens 60 ps late} 740 400 0 0 0.2 0.2 {}
C {sky130_stdcells/and3_1.sym} 1150 360 0 0 {name=xa0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1090 320 0 0 {name=l55 lab=h0}
C {devices/lab_pin.sym} 1090 360 0 0 {name=l56 lab=hd0}
C {devices/lab_pin.sym} 1090 400 0 0 {name=l57 lab=cfd_en}
C {devices/lab_pin.sym} 1210 360 0 0 {name=l58 lab=rb0}
T {closes at h, 0 when off} 1090 400 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 1550 300 0 0 {name=xf10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1460 280 0 0 {name=l59 lab=dck}
C {devices/lab_pin.sym} 1460 300 0 0 {name=l60 lab=rb0}
C {devices/lab_pin.sym} 1460 320 0 0 {name=l61 lab=rb0}
C {devices/lab_pin.sym} 1640 280 0 0 {name=l62 lab=q10}
T {D = rb, not 1, because a dfrtp released with CLK high passes D to Q.} 1490 340 0 0 0.2 0.2 {}
C {sky130_stdcells/a21o_1.sym} 1950 300 0 0 {name=xo0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1870 260 0 0 {name=l63 lab=q10}
C {devices/lab_pin.sym} 1870 300 0 0 {name=l64 lab=h0}
C {devices/lab_pin.sym} 1870 340 0 0 {name=l65 lab=q20}
C {devices/lab_pin.sym} 2030 300 0 0 {name=l66 lab=d20}
T {sticky second edge} 1890 340 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 2350 300 0 0 {name=xf20 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2260 280 0 0 {name=l67 lab=dck}
C {devices/lab_pin.sym} 2260 300 0 0 {name=l68 lab=d20}
C {devices/lab_pin.sym} 2260 320 0 0 {name=l69 lab=clrb}
C {devices/lab_pin.sym} 2440 280 0 0 {name=l70 lab=q20}
T {flag, cleared by cfd_clr} 2290 340 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_2.sym} 2750 300 0 0 {name=xb0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2710 300 0 0 {name=l71 lab=q20}
C {devices/lab_pin.sym} 2790 300 0 0 {name=l72 lab=fc_up[0]}
T {route to the logic} 2690 340 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 0 600 0 0 {name=xg1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 580 0 0 {name=l73 lab=ck90}
C {devices/lab_pin.sym} -60 620 0 0 {name=l74 lab=cfd_en}
C {devices/lab_pin.sym} 60 600 0 0 {name=l75 lab=ckg1}
C {sky130_stdcells/dfrbp_1.sym} 400 600 0 0 {name=xdv1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 310 580 0 0 {name=l76 lab=ckg1}
C {devices/lab_pin.sym} 310 600 0 0 {name=l77 lab=hb1}
C {devices/lab_pin.sym} 310 620 0 0 {name=l78 lab=clrb}
C {devices/lab_pin.sym} 490 580 0 0 {name=l79 lab=h1}
C {devices/lab_pin.sym} 490 600 0 0 {name=l80 lab=hb1}
C {sky130_stdcells/buf_1.sym} 800 660 0 0 {name=xd1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 760 660 0 0 {name=l81 lab=h1}
C {devices/lab_pin.sym} 840 660 0 0 {name=l82 lab=hd1}
C {sky130_stdcells/and3_1.sym} 1150 660 0 0 {name=xa1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1090 620 0 0 {name=l83 lab=h1}
C {devices/lab_pin.sym} 1090 660 0 0 {name=l84 lab=hd1}
C {devices/lab_pin.sym} 1090 700 0 0 {name=l85 lab=cfd_en}
C {devices/lab_pin.sym} 1210 660 0 0 {name=l86 lab=rb1}
C {sky130_stdcells/dfrtp_1.sym} 1550 600 0 0 {name=xf11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1460 580 0 0 {name=l87 lab=dck}
C {devices/lab_pin.sym} 1460 600 0 0 {name=l88 lab=rb1}
C {devices/lab_pin.sym} 1460 620 0 0 {name=l89 lab=rb1}
C {devices/lab_pin.sym} 1640 580 0 0 {name=l90 lab=q11}
C {sky130_stdcells/a21o_1.sym} 1950 600 0 0 {name=xo1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1870 560 0 0 {name=l91 lab=q11}
C {devices/lab_pin.sym} 1870 600 0 0 {name=l92 lab=h1}
C {devices/lab_pin.sym} 1870 640 0 0 {name=l93 lab=q21}
C {devices/lab_pin.sym} 2030 600 0 0 {name=l94 lab=d21}
C {sky130_stdcells/dfrtp_1.sym} 2350 600 0 0 {name=xf21 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2260 580 0 0 {name=l95 lab=dck}
C {devices/lab_pin.sym} 2260 600 0 0 {name=l96 lab=d21}
C {devices/lab_pin.sym} 2260 620 0 0 {name=l97 lab=clrb}
C {devices/lab_pin.sym} 2440 580 0 0 {name=l98 lab=q21}
C {sky130_stdcells/buf_2.sym} 2750 600 0 0 {name=xb1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2710 600 0 0 {name=l99 lab=q21}
C {devices/lab_pin.sym} 2790 600 0 0 {name=l100 lab=fc_up[1]}
C {sky130_stdcells/and2_1.sym} 0 900 0 0 {name=xg2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 880 0 0 {name=l101 lab=ck180}
C {devices/lab_pin.sym} -60 920 0 0 {name=l102 lab=cfd_en}
C {devices/lab_pin.sym} 60 900 0 0 {name=l103 lab=ckg2}
C {sky130_stdcells/dfrbp_1.sym} 400 900 0 0 {name=xdv2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 310 880 0 0 {name=l104 lab=ckg2}
C {devices/lab_pin.sym} 310 900 0 0 {name=l105 lab=hb2}
C {devices/lab_pin.sym} 310 920 0 0 {name=l106 lab=clrb}
C {devices/lab_pin.sym} 490 880 0 0 {name=l107 lab=h2}
C {devices/lab_pin.sym} 490 900 0 0 {name=l108 lab=hb2}
C {sky130_stdcells/buf_1.sym} 800 960 0 0 {name=xd2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 760 960 0 0 {name=l109 lab=h2}
C {devices/lab_pin.sym} 840 960 0 0 {name=l110 lab=hd2}
C {sky130_stdcells/and3_1.sym} 1150 960 0 0 {name=xa2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1090 920 0 0 {name=l111 lab=h2}
C {devices/lab_pin.sym} 1090 960 0 0 {name=l112 lab=hd2}
C {devices/lab_pin.sym} 1090 1000 0 0 {name=l113 lab=cfd_en}
C {devices/lab_pin.sym} 1210 960 0 0 {name=l114 lab=rb2}
C {sky130_stdcells/dfrtp_1.sym} 1550 900 0 0 {name=xf12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1460 880 0 0 {name=l115 lab=dck}
C {devices/lab_pin.sym} 1460 900 0 0 {name=l116 lab=rb2}
C {devices/lab_pin.sym} 1460 920 0 0 {name=l117 lab=rb2}
C {devices/lab_pin.sym} 1640 880 0 0 {name=l118 lab=q12}
C {sky130_stdcells/a21o_1.sym} 1950 900 0 0 {name=xo2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1870 860 0 0 {name=l119 lab=q12}
C {devices/lab_pin.sym} 1870 900 0 0 {name=l120 lab=h2}
C {devices/lab_pin.sym} 1870 940 0 0 {name=l121 lab=q22}
C {devices/lab_pin.sym} 2030 900 0 0 {name=l122 lab=d22}
C {sky130_stdcells/dfrtp_1.sym} 2350 900 0 0 {name=xf22 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2260 880 0 0 {name=l123 lab=dck}
C {devices/lab_pin.sym} 2260 900 0 0 {name=l124 lab=d22}
C {devices/lab_pin.sym} 2260 920 0 0 {name=l125 lab=clrb}
C {devices/lab_pin.sym} 2440 880 0 0 {name=l126 lab=q22}
C {sky130_stdcells/buf_2.sym} 2750 900 0 0 {name=xb2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2710 900 0 0 {name=l127 lab=q22}
C {devices/lab_pin.sym} 2790 900 0 0 {name=l128 lab=fc_up[2]}
C {sky130_stdcells/and2_1.sym} 0 1200 0 0 {name=xg3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 1180 0 0 {name=l129 lab=ck270}
C {devices/lab_pin.sym} -60 1220 0 0 {name=l130 lab=cfd_en}
C {devices/lab_pin.sym} 60 1200 0 0 {name=l131 lab=ckg3}
C {sky130_stdcells/dfrbp_1.sym} 400 1200 0 0 {name=xdv3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 310 1180 0 0 {name=l132 lab=ckg3}
C {devices/lab_pin.sym} 310 1200 0 0 {name=l133 lab=hb3}
C {devices/lab_pin.sym} 310 1220 0 0 {name=l134 lab=clrb}
C {devices/lab_pin.sym} 490 1180 0 0 {name=l135 lab=h3}
C {devices/lab_pin.sym} 490 1200 0 0 {name=l136 lab=hb3}
C {sky130_stdcells/buf_1.sym} 800 1260 0 0 {name=xd3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 760 1260 0 0 {name=l137 lab=h3}
C {devices/lab_pin.sym} 840 1260 0 0 {name=l138 lab=hd3}
C {sky130_stdcells/and3_1.sym} 1150 1260 0 0 {name=xa3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1090 1220 0 0 {name=l139 lab=h3}
C {devices/lab_pin.sym} 1090 1260 0 0 {name=l140 lab=hd3}
C {devices/lab_pin.sym} 1090 1300 0 0 {name=l141 lab=cfd_en}
C {devices/lab_pin.sym} 1210 1260 0 0 {name=l142 lab=rb3}
C {sky130_stdcells/dfrtp_1.sym} 1550 1200 0 0 {name=xf13 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1460 1180 0 0 {name=l143 lab=dck}
C {devices/lab_pin.sym} 1460 1200 0 0 {name=l144 lab=rb3}
C {devices/lab_pin.sym} 1460 1220 0 0 {name=l145 lab=rb3}
C {devices/lab_pin.sym} 1640 1180 0 0 {name=l146 lab=q13}
C {sky130_stdcells/a21o_1.sym} 1950 1200 0 0 {name=xo3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1870 1160 0 0 {name=l147 lab=q13}
C {devices/lab_pin.sym} 1870 1200 0 0 {name=l148 lab=h3}
C {devices/lab_pin.sym} 1870 1240 0 0 {name=l149 lab=q23}
C {devices/lab_pin.sym} 2030 1200 0 0 {name=l150 lab=d23}
C {sky130_stdcells/dfrtp_1.sym} 2350 1200 0 0 {name=xf23 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2260 1180 0 0 {name=l151 lab=dck}
C {devices/lab_pin.sym} 2260 1200 0 0 {name=l152 lab=d23}
C {devices/lab_pin.sym} 2260 1220 0 0 {name=l153 lab=clrb}
C {devices/lab_pin.sym} 2440 1180 0 0 {name=l154 lab=q23}
C {sky130_stdcells/buf_2.sym} 2750 1200 0 0 {name=xb3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2710 1200 0 0 {name=l155 lab=q23}
C {devices/lab_pin.sym} 2790 1200 0 0 {name=l156 lab=fc_up[3]}
