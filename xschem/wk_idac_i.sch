v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -900 0 0 {name=p1 lab=vfp}
C {devices/ipin.sym} 120 -900 0 0 {name=p2 lab=icode[6:0]}
C {devices/iopin.sym} 240 -900 0 0 {name=p3 lab=vring}
C {devices/iopin.sym} 360 -900 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 480 -900 0 0 {name=p5 lab=vss}
T {integral dac: II = IF * icode / 2048
bit i = 5 * 2^i unit fingers, IF = 10240 fingers in wk_idac_f
The switches sit below two cascodes and the dump has its own cascode, so the mirror finger sees one Vsd
whichever way it steers and no charge moves between vring and the dump. Nothing is ever switched off.} 0 -820 0 0 0.2 0.2 {}
T {cascode bias, shared with wk_idac_f and wk_iprop
16x density: unit finger Vsd 0.2 V, cascode >= 0.15 V at vring 1.35 V, ss
IF/160 rather than IF/640 keeps the 50 pF vcp node near 0.3 us.} -20 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MBP L=0.5 W=0.5 nf=1 mult=64 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 330 0 0 {name=l2 lab=nbc}
C {devices/lab_pin.sym} -20 300 0 0 {name=l3 lab=vfp}
C {devices/lab_pin.sym} 20 300 0 0 {name=l4 lab=vdd}
T {64 fingers: IF/160 (1.7..7 uA)} 60 280 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MBN L=1 W=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l5 lab=nbc}
C {devices/lab_pin.sym} 20 530 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} -20 500 0 0 {name=l7 lab=nbc}
C {devices/lab_pin.sym} 20 500 0 0 {name=l8 lab=vss}
T {weak inversion, Vgs 0.45 V} 60 480 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MBS L=1 W=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 0 {name=l9 lab=vcp}
C {devices/lab_pin.sym} 20 730 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} -20 700 0 0 {name=l11 lab=nbc}
C {devices/lab_pin.sym} 20 700 0 0 {name=l12 lab=vss}
T {IF/160 from the vcp diode} 60 680 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MCD L=1 W=0.5 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 20 930 0 0 {name=l14 lab=vcp}
C {devices/lab_pin.sym} -20 900 0 0 {name=l15 lab=vcp}
C {devices/lab_pin.sym} 20 900 0 0 {name=l16 lab=vdd}
T {16x density} 60 880 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=MB0 L=0.5 W=0.5 nf=1 mult=5 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 920 330 0 0 {name=l18 lab=y0}
C {devices/lab_pin.sym} 880 300 0 0 {name=l19 lab=vfp}
C {devices/lab_pin.sym} 920 300 0 0 {name=l20 lab=vdd}
T {bit 0: 5 fingers} 960 280 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 500 0 0 {name=MSA0 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 470 0 0 {name=l21 lab=y0}
C {devices/lab_pin.sym} 820 530 0 0 {name=l22 lab=a0}
C {devices/lab_pin.sym} 780 500 0 0 {name=l23 lab=ga0}
C {devices/lab_pin.sym} 820 500 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 500 0 0 {name=MSB0 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 470 0 0 {name=l25 lab=y0}
C {devices/lab_pin.sym} 1020 530 0 0 {name=l26 lab=b0}
C {devices/lab_pin.sym} 980 500 0 0 {name=l27 lab=gb0}
C {devices/lab_pin.sym} 1020 500 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 700 0 0 {name=MCA0 L=1 W=0.5 nf=1 mult=5 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 670 0 0 {name=l29 lab=a0}
C {devices/lab_pin.sym} 820 730 0 0 {name=l30 lab=vring}
C {devices/lab_pin.sym} 780 700 0 0 {name=l31 lab=vcp}
C {devices/lab_pin.sym} 820 700 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 700 0 0 {name=MCB0 L=1 W=0.5 nf=1 mult=5 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 670 0 0 {name=l33 lab=b0}
C {devices/lab_pin.sym} 1020 730 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 980 700 0 0 {name=l35 lab=vcp}
C {devices/lab_pin.sym} 1020 700 0 0 {name=l36 lab=vdd}
C {sky130_stdcells/inv_1.sym} 900 1000 0 0 {name=xUA0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 860 1000 0 0 {name=l37 lab=icode[0]}
C {devices/lab_pin.sym} 940 1000 0 0 {name=l38 lab=ga0}
C {sky130_stdcells/inv_1.sym} 900 1150 0 0 {name=xUB0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 860 1150 0 0 {name=l39 lab=ga0}
C {devices/lab_pin.sym} 940 1150 0 0 {name=l40 lab=gb0}
C {sky130_fd_pr/pfet_01v8.sym} 1500 300 0 0 {name=MB1 L=0.5 W=0.5 nf=1 mult=10 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l42 lab=y1}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l43 lab=vfp}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l44 lab=vdd}
T {bit 1: 10 fingers} 1560 280 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 500 0 0 {name=MSA1 L=0.15 W=0.42 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 470 0 0 {name=l45 lab=y1}
C {devices/lab_pin.sym} 1420 530 0 0 {name=l46 lab=a1}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l47 lab=ga1}
C {devices/lab_pin.sym} 1420 500 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 500 0 0 {name=MSB1 L=0.15 W=0.42 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 470 0 0 {name=l49 lab=y1}
C {devices/lab_pin.sym} 1620 530 0 0 {name=l50 lab=b1}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l51 lab=gb1}
C {devices/lab_pin.sym} 1620 500 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 700 0 0 {name=MCA1 L=1 W=0.5 nf=1 mult=10 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 670 0 0 {name=l53 lab=a1}
C {devices/lab_pin.sym} 1420 730 0 0 {name=l54 lab=vring}
C {devices/lab_pin.sym} 1380 700 0 0 {name=l55 lab=vcp}
C {devices/lab_pin.sym} 1420 700 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 700 0 0 {name=MCB1 L=1 W=0.5 nf=1 mult=10 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 670 0 0 {name=l57 lab=b1}
C {devices/lab_pin.sym} 1620 730 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 1580 700 0 0 {name=l59 lab=vcp}
C {devices/lab_pin.sym} 1620 700 0 0 {name=l60 lab=vdd}
C {sky130_stdcells/inv_1.sym} 1500 1000 0 0 {name=xUA1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1460 1000 0 0 {name=l61 lab=icode[1]}
C {devices/lab_pin.sym} 1540 1000 0 0 {name=l62 lab=ga1}
C {sky130_stdcells/inv_1.sym} 1500 1150 0 0 {name=xUB1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1460 1150 0 0 {name=l63 lab=ga1}
C {devices/lab_pin.sym} 1540 1150 0 0 {name=l64 lab=gb1}
C {sky130_fd_pr/pfet_01v8.sym} 2100 300 0 0 {name=MB2 L=0.5 W=0.5 nf=1 mult=20 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 270 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 2120 330 0 0 {name=l66 lab=y2}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l67 lab=vfp}
C {devices/lab_pin.sym} 2120 300 0 0 {name=l68 lab=vdd}
T {bit 2: 20 fingers} 2160 280 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 500 0 0 {name=MSA2 L=0.15 W=0.42 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 470 0 0 {name=l69 lab=y2}
C {devices/lab_pin.sym} 2020 530 0 0 {name=l70 lab=a2}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l71 lab=ga2}
C {devices/lab_pin.sym} 2020 500 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2200 500 0 0 {name=MSB2 L=0.15 W=0.42 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 470 0 0 {name=l73 lab=y2}
C {devices/lab_pin.sym} 2220 530 0 0 {name=l74 lab=b2}
C {devices/lab_pin.sym} 2180 500 0 0 {name=l75 lab=gb2}
C {devices/lab_pin.sym} 2220 500 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 700 0 0 {name=MCA2 L=1 W=0.5 nf=1 mult=20 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 670 0 0 {name=l77 lab=a2}
C {devices/lab_pin.sym} 2020 730 0 0 {name=l78 lab=vring}
C {devices/lab_pin.sym} 1980 700 0 0 {name=l79 lab=vcp}
C {devices/lab_pin.sym} 2020 700 0 0 {name=l80 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2200 700 0 0 {name=MCB2 L=1 W=0.5 nf=1 mult=20 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 670 0 0 {name=l81 lab=b2}
C {devices/lab_pin.sym} 2220 730 0 0 {name=l82 lab=vss}
C {devices/lab_pin.sym} 2180 700 0 0 {name=l83 lab=vcp}
C {devices/lab_pin.sym} 2220 700 0 0 {name=l84 lab=vdd}
C {sky130_stdcells/inv_1.sym} 2100 1000 0 0 {name=xUA2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2060 1000 0 0 {name=l85 lab=icode[2]}
C {devices/lab_pin.sym} 2140 1000 0 0 {name=l86 lab=ga2}
C {sky130_stdcells/inv_1.sym} 2100 1150 0 0 {name=xUB2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2060 1150 0 0 {name=l87 lab=ga2}
C {devices/lab_pin.sym} 2140 1150 0 0 {name=l88 lab=gb2}
C {sky130_fd_pr/pfet_01v8.sym} 2700 300 0 0 {name=MB3 L=0.5 W=0.5 nf=1 mult=40 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 270 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 2720 330 0 0 {name=l90 lab=y3}
C {devices/lab_pin.sym} 2680 300 0 0 {name=l91 lab=vfp}
C {devices/lab_pin.sym} 2720 300 0 0 {name=l92 lab=vdd}
T {bit 3: 40 fingers} 2760 280 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 500 0 0 {name=MSA3 L=0.15 W=0.42 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 470 0 0 {name=l93 lab=y3}
C {devices/lab_pin.sym} 2620 530 0 0 {name=l94 lab=a3}
C {devices/lab_pin.sym} 2580 500 0 0 {name=l95 lab=ga3}
C {devices/lab_pin.sym} 2620 500 0 0 {name=l96 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2800 500 0 0 {name=MSB3 L=0.15 W=0.42 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 470 0 0 {name=l97 lab=y3}
C {devices/lab_pin.sym} 2820 530 0 0 {name=l98 lab=b3}
C {devices/lab_pin.sym} 2780 500 0 0 {name=l99 lab=gb3}
C {devices/lab_pin.sym} 2820 500 0 0 {name=l100 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2600 700 0 0 {name=MCA3 L=1 W=0.5 nf=1 mult=40 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 670 0 0 {name=l101 lab=a3}
C {devices/lab_pin.sym} 2620 730 0 0 {name=l102 lab=vring}
C {devices/lab_pin.sym} 2580 700 0 0 {name=l103 lab=vcp}
C {devices/lab_pin.sym} 2620 700 0 0 {name=l104 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2800 700 0 0 {name=MCB3 L=1 W=0.5 nf=1 mult=40 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 670 0 0 {name=l105 lab=b3}
C {devices/lab_pin.sym} 2820 730 0 0 {name=l106 lab=vss}
C {devices/lab_pin.sym} 2780 700 0 0 {name=l107 lab=vcp}
C {devices/lab_pin.sym} 2820 700 0 0 {name=l108 lab=vdd}
C {sky130_stdcells/inv_1.sym} 2700 1000 0 0 {name=xUA3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2660 1000 0 0 {name=l109 lab=icode[3]}
C {devices/lab_pin.sym} 2740 1000 0 0 {name=l110 lab=ga3}
C {sky130_stdcells/inv_1.sym} 2700 1150 0 0 {name=xUB3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2660 1150 0 0 {name=l111 lab=ga3}
C {devices/lab_pin.sym} 2740 1150 0 0 {name=l112 lab=gb3}
C {sky130_fd_pr/pfet_01v8.sym} 3300 300 0 0 {name=MB4 L=0.5 W=0.5 nf=1 mult=80 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 270 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 3320 330 0 0 {name=l114 lab=y4}
C {devices/lab_pin.sym} 3280 300 0 0 {name=l115 lab=vfp}
C {devices/lab_pin.sym} 3320 300 0 0 {name=l116 lab=vdd}
T {bit 4: 80 fingers} 3360 280 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 500 0 0 {name=MSA4 L=0.15 W=0.42 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 470 0 0 {name=l117 lab=y4}
C {devices/lab_pin.sym} 3220 530 0 0 {name=l118 lab=a4}
C {devices/lab_pin.sym} 3180 500 0 0 {name=l119 lab=ga4}
C {devices/lab_pin.sym} 3220 500 0 0 {name=l120 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3400 500 0 0 {name=MSB4 L=0.15 W=0.42 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 470 0 0 {name=l121 lab=y4}
C {devices/lab_pin.sym} 3420 530 0 0 {name=l122 lab=b4}
C {devices/lab_pin.sym} 3380 500 0 0 {name=l123 lab=gb4}
C {devices/lab_pin.sym} 3420 500 0 0 {name=l124 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3200 700 0 0 {name=MCA4 L=1 W=0.5 nf=1 mult=80 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 670 0 0 {name=l125 lab=a4}
C {devices/lab_pin.sym} 3220 730 0 0 {name=l126 lab=vring}
C {devices/lab_pin.sym} 3180 700 0 0 {name=l127 lab=vcp}
C {devices/lab_pin.sym} 3220 700 0 0 {name=l128 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3400 700 0 0 {name=MCB4 L=1 W=0.5 nf=1 mult=80 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 670 0 0 {name=l129 lab=b4}
C {devices/lab_pin.sym} 3420 730 0 0 {name=l130 lab=vss}
C {devices/lab_pin.sym} 3380 700 0 0 {name=l131 lab=vcp}
C {devices/lab_pin.sym} 3420 700 0 0 {name=l132 lab=vdd}
C {sky130_stdcells/inv_1.sym} 3300 1000 0 0 {name=xUA4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3260 1000 0 0 {name=l133 lab=icode[4]}
C {devices/lab_pin.sym} 3340 1000 0 0 {name=l134 lab=ga4}
C {sky130_stdcells/inv_1.sym} 3300 1150 0 0 {name=xUB4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3260 1150 0 0 {name=l135 lab=ga4}
C {devices/lab_pin.sym} 3340 1150 0 0 {name=l136 lab=gb4}
C {sky130_fd_pr/pfet_01v8.sym} 3900 300 0 0 {name=MB5 L=0.5 W=0.5 nf=1 mult=160 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 270 0 0 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 3920 330 0 0 {name=l138 lab=y5}
C {devices/lab_pin.sym} 3880 300 0 0 {name=l139 lab=vfp}
C {devices/lab_pin.sym} 3920 300 0 0 {name=l140 lab=vdd}
T {bit 5: 160 fingers} 3960 280 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 500 0 0 {name=MSA5 L=0.15 W=0.42 nf=1 mult=32 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 470 0 0 {name=l141 lab=y5}
C {devices/lab_pin.sym} 3820 530 0 0 {name=l142 lab=a5}
C {devices/lab_pin.sym} 3780 500 0 0 {name=l143 lab=ga5}
C {devices/lab_pin.sym} 3820 500 0 0 {name=l144 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4000 500 0 0 {name=MSB5 L=0.15 W=0.42 nf=1 mult=32 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 470 0 0 {name=l145 lab=y5}
C {devices/lab_pin.sym} 4020 530 0 0 {name=l146 lab=b5}
C {devices/lab_pin.sym} 3980 500 0 0 {name=l147 lab=gb5}
C {devices/lab_pin.sym} 4020 500 0 0 {name=l148 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3800 700 0 0 {name=MCA5 L=1 W=0.5 nf=1 mult=160 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 670 0 0 {name=l149 lab=a5}
C {devices/lab_pin.sym} 3820 730 0 0 {name=l150 lab=vring}
C {devices/lab_pin.sym} 3780 700 0 0 {name=l151 lab=vcp}
C {devices/lab_pin.sym} 3820 700 0 0 {name=l152 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4000 700 0 0 {name=MCB5 L=1 W=0.5 nf=1 mult=160 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 670 0 0 {name=l153 lab=b5}
C {devices/lab_pin.sym} 4020 730 0 0 {name=l154 lab=vss}
C {devices/lab_pin.sym} 3980 700 0 0 {name=l155 lab=vcp}
C {devices/lab_pin.sym} 4020 700 0 0 {name=l156 lab=vdd}
C {sky130_stdcells/inv_1.sym} 3900 1000 0 0 {name=xUA5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3860 1000 0 0 {name=l157 lab=icode[5]}
C {devices/lab_pin.sym} 3940 1000 0 0 {name=l158 lab=ga5}
C {sky130_stdcells/inv_1.sym} 3900 1150 0 0 {name=xUB5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3860 1150 0 0 {name=l159 lab=ga5}
C {devices/lab_pin.sym} 3940 1150 0 0 {name=l160 lab=gb5}
C {sky130_fd_pr/pfet_01v8.sym} 4500 300 0 0 {name=MB6 L=0.5 W=0.5 nf=1 mult=320 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4520 270 0 0 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 4520 330 0 0 {name=l162 lab=y6}
C {devices/lab_pin.sym} 4480 300 0 0 {name=l163 lab=vfp}
C {devices/lab_pin.sym} 4520 300 0 0 {name=l164 lab=vdd}
T {bit 6: 320 fingers} 4560 280 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 500 0 0 {name=MSA6 L=0.15 W=0.42 nf=1 mult=64 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 470 0 0 {name=l165 lab=y6}
C {devices/lab_pin.sym} 4420 530 0 0 {name=l166 lab=a6}
C {devices/lab_pin.sym} 4380 500 0 0 {name=l167 lab=ga6}
C {devices/lab_pin.sym} 4420 500 0 0 {name=l168 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4600 500 0 0 {name=MSB6 L=0.15 W=0.42 nf=1 mult=64 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4620 470 0 0 {name=l169 lab=y6}
C {devices/lab_pin.sym} 4620 530 0 0 {name=l170 lab=b6}
C {devices/lab_pin.sym} 4580 500 0 0 {name=l171 lab=gb6}
C {devices/lab_pin.sym} 4620 500 0 0 {name=l172 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4400 700 0 0 {name=MCA6 L=1 W=0.5 nf=1 mult=320 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 670 0 0 {name=l173 lab=a6}
C {devices/lab_pin.sym} 4420 730 0 0 {name=l174 lab=vring}
C {devices/lab_pin.sym} 4380 700 0 0 {name=l175 lab=vcp}
C {devices/lab_pin.sym} 4420 700 0 0 {name=l176 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4600 700 0 0 {name=MCB6 L=1 W=0.5 nf=1 mult=320 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4620 670 0 0 {name=l177 lab=b6}
C {devices/lab_pin.sym} 4620 730 0 0 {name=l178 lab=vss}
C {devices/lab_pin.sym} 4580 700 0 0 {name=l179 lab=vcp}
C {devices/lab_pin.sym} 4620 700 0 0 {name=l180 lab=vdd}
C {sky130_stdcells/inv_1.sym} 4500 1000 0 0 {name=xUA6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 4460 1000 0 0 {name=l181 lab=icode[6]}
C {devices/lab_pin.sym} 4540 1000 0 0 {name=l182 lab=ga6}
C {sky130_stdcells/inv_1.sym} 4500 1150 0 0 {name=xUB6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 4460 1150 0 0 {name=l183 lab=ga6}
C {devices/lab_pin.sym} 4540 1150 0 0 {name=l184 lab=gb6}
T {switches scale with 2^i: 1 mV drop on every bit} 880 1250 0 0 0.2 0.2 {}
