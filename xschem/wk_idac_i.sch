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
T {integral dac: II = IF * icode / 2048, written by wk_idac_i_draw.py
bit i = 5 * 2^i unit fingers, IF = 10240 fingers in wk_idac_f
Each bit keeps its own cascode and steers below it into one shared cascode to vring (aa) or one
to the dump (bb), so no bit's cascode source is left without current. The amplifier holds bb at aa,
because a steered bit's drain would otherwise carry the difference into vring at every carry.} 0 -820 0 0 0.2 0.2 {}
T {cascode bias} -20 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MBP L=0.5 W=0.5 nf=1 mult=64 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 330 0 0 {name=l2 lab=nbc}
C {devices/lab_pin.sym} -20 300 0 0 {name=l3 lab=vfp}
C {devices/lab_pin.sym} 20 300 0 0 {name=l4 lab=vdd}
T {64 fingers: IF/160 (2.9..11 uA)} 60 280 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MBN L=1 W=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l5 lab=nbc}
C {devices/lab_pin.sym} 20 530 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} -20 500 0 0 {name=l7 lab=nbc}
C {devices/lab_pin.sym} 20 500 0 0 {name=l8 lab=vss}
T {nbc 0.69 V} 60 480 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MBS L=1 W=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 0 {name=l9 lab=vcp}
C {devices/lab_pin.sym} 20 730 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} -20 700 0 0 {name=l11 lab=nbc}
C {devices/lab_pin.sym} 20 700 0 0 {name=l12 lab=vss}
T {IF/160 from the vcp diode} 60 680 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MCD L=1 W=0.5 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 20 930 0 0 {name=l14 lab=vcp}
C {devices/lab_pin.sym} -20 900 0 0 {name=l15 lab=vcp}
C {devices/lab_pin.sym} 20 900 0 0 {name=l16 lab=vdd}
T {32 units a finger, 6x the bit cascodes: mirror Vsd 0.26..0.32 V} 60 880 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1100 0 0 {name=CP W=32 L=32 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 0 1130 0 0 {name=l18 lab=vcp}
T {2 pF decap} 40 1080 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=MBS2 L=1 W=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 670 0 0 {name=l19 lab=vcs}
C {devices/lab_pin.sym} 420 730 0 0 {name=l20 lab=vss}
C {devices/lab_pin.sym} 380 700 0 0 {name=l21 lab=nbc}
C {devices/lab_pin.sym} 420 700 0 0 {name=l22 lab=vss}
T {IF/160 from the vcs diode} 460 680 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=MCD2 L=1 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 420 930 0 0 {name=l24 lab=vcs}
C {devices/lab_pin.sym} 380 900 0 0 {name=l25 lab=vcs}
C {devices/lab_pin.sym} 420 900 0 0 {name=l26 lab=vdd}
T {one finger: the bit cascodes keep 0.27..0.29 V} 460 880 0 0 0.18 0.18 {}
T {shared cascodes} 880 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=MCA L=1 W=0.5 nf=1 mult=635 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 0 {name=l27 lab=aa}
C {devices/lab_pin.sym} 920 330 0 0 {name=l28 lab=vring}
C {devices/lab_pin.sym} 880 300 0 0 {name=l29 lab=vcs}
C {devices/lab_pin.sym} 920 300 0 0 {name=l30 lab=vdd}
T {635 fingers, the bits' sum: aa 1.10..1.35 V} 960 280 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 500 0 0 {name=MCB L=1 W=0.5 nf=1 mult=635 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 470 0 0 {name=l31 lab=bb}
C {devices/lab_pin.sym} 920 530 0 0 {name=l32 lab=vss}
C {devices/lab_pin.sym} 880 500 0 0 {name=l33 lab=vcsb}
C {devices/lab_pin.sym} 920 500 0 0 {name=l34 lab=vdd}
T {bb held at aa} 1480 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 300 0 0 {name=MOL L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l36 lab=od}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l37 lab=od}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l38 lab=vdd}
T {lvt: the pair keeps 0.7 V} 1560 280 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 300 0 0 {name=MOM L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l40 lab=oo}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l41 lab=od}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l42 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=MOA L=1 W=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 470 0 0 {name=l43 lab=od}
C {devices/lab_pin.sym} 1520 530 0 0 {name=l44 lab=ot}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l45 lab=aa}
C {devices/lab_pin.sym} 1520 500 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 500 0 0 {name=MOB L=1 W=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 470 0 0 {name=l47 lab=oo}
C {devices/lab_pin.sym} 1820 530 0 0 {name=l48 lab=ot}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l49 lab=bb}
C {devices/lab_pin.sym} 1820 500 0 0 {name=l50 lab=vss}
T {bb within 3 mV of aa} 1860 480 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1650 700 0 0 {name=MOT L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1670 670 0 0 {name=l51 lab=ot}
C {devices/lab_pin.sym} 1670 730 0 0 {name=l52 lab=vss}
C {devices/lab_pin.sym} 1630 700 0 0 {name=l53 lab=nbc}
C {devices/lab_pin.sym} 1670 700 0 0 {name=l54 lab=vss}
T {IF/1280} 1710 680 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 500 0 0 {name=CC W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 470 0 0 {name=l55 lab=oo}
C {devices/lab_pin.sym} 2100 530 0 0 {name=l56 lab=vss}
T {0.8 pF: 3 MHz loop} 2140 480 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=MFS L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 270 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 2420 330 0 0 {name=l58 lab=vcsb}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l59 lab=oo}
C {devices/lab_pin.sym} 2420 300 0 0 {name=l60 lab=vss}
T {level shift to vcsb 0.17..0.24 V, oo near od} 2460 280 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 500 0 0 {name=MFB L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 470 0 0 {name=l61 lab=vcsb}
C {devices/lab_pin.sym} 2420 530 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 2380 500 0 0 {name=l63 lab=nbc}
C {devices/lab_pin.sym} 2420 500 0 0 {name=l64 lab=vss}
T {Both switches of a bit open within 8 ps of their icode edge (a pass gate against an inverter).
A steered current follows the switch that opens, so each bit's time in aa is its code's within those 8 ps.} 880 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1500 0 0 {name=MB0 L=0.5 W=0.5 nf=1 mult=5 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1470 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 920 1530 0 0 {name=l66 lab=s0}
C {devices/lab_pin.sym} 880 1500 0 0 {name=l67 lab=vfp}
C {devices/lab_pin.sym} 920 1500 0 0 {name=l68 lab=vdd}
T {bit 0: 5 fingers} 960 1480 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1700 0 0 {name=MCT0 L=1 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1670 0 0 {name=l69 lab=s0}
C {devices/lab_pin.sym} 920 1730 0 0 {name=l70 lab=y0}
C {devices/lab_pin.sym} 880 1700 0 0 {name=l71 lab=vcp}
C {devices/lab_pin.sym} 920 1700 0 0 {name=l72 lab=vdd}
T {1 finger} 960 1680 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1900 0 0 {name=MSA0 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1870 0 0 {name=l73 lab=y0}
C {devices/lab_pin.sym} 820 1930 0 0 {name=l74 lab=aa}
C {devices/lab_pin.sym} 780 1900 0 0 {name=l75 lab=ga0}
C {devices/lab_pin.sym} 820 1900 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1900 0 0 {name=MSB0 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1870 0 0 {name=l77 lab=y0}
C {devices/lab_pin.sym} 1020 1930 0 0 {name=l78 lab=bb}
C {devices/lab_pin.sym} 980 1900 0 0 {name=l79 lab=gb0}
C {devices/lab_pin.sym} 1020 1900 0 0 {name=l80 lab=vdd}
C {sky130_stdcells/inv_1.sym} 900 2100 0 0 {name=xUA0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 860 2100 0 0 {name=l81 lab=icode[0]}
C {devices/lab_pin.sym} 940 2100 0 0 {name=l82 lab=u0}
C {sky130_stdcells/inv_1.sym} 900 2250 0 0 {name=xPB0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 860 2250 0 0 {name=l83 lab=u0}
C {devices/lab_pin.sym} 940 2250 0 0 {name=l84 lab=gb0}
C {sky130_fd_pr/nfet_01v8.sym} 800 2400 0 0 {name=MTN0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2370 0 0 {name=l85 lab=xd0}
C {devices/lab_pin.sym} 820 2430 0 0 {name=l86 lab=icode[0]}
C {devices/lab_pin.sym} 780 2400 0 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 820 2400 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2400 0 0 {name=MTP0 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2370 0 0 {name=l89 lab=icode[0]}
C {devices/lab_pin.sym} 1020 2430 0 0 {name=l90 lab=xd0}
C {devices/lab_pin.sym} 980 2400 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1020 2400 0 0 {name=l92 lab=vdd}
C {sky130_stdcells/inv_1.sym} 900 2600 0 0 {name=xPA0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 860 2600 0 0 {name=l93 lab=xd0}
C {devices/lab_pin.sym} 940 2600 0 0 {name=l94 lab=ga0}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1500 0 0 {name=MB1 L=0.5 W=0.5 nf=1 mult=10 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1470 0 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 1620 1530 0 0 {name=l96 lab=s1}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l97 lab=vfp}
C {devices/lab_pin.sym} 1620 1500 0 0 {name=l98 lab=vdd}
T {bit 1: 10 fingers} 1660 1480 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1700 0 0 {name=MCT1 L=1 W=0.5 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1670 0 0 {name=l99 lab=s1}
C {devices/lab_pin.sym} 1620 1730 0 0 {name=l100 lab=y1}
C {devices/lab_pin.sym} 1580 1700 0 0 {name=l101 lab=vcp}
C {devices/lab_pin.sym} 1620 1700 0 0 {name=l102 lab=vdd}
T {2 fingers} 1660 1680 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1900 0 0 {name=MSA1 L=0.15 W=0.42 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1870 0 0 {name=l103 lab=y1}
C {devices/lab_pin.sym} 1520 1930 0 0 {name=l104 lab=aa}
C {devices/lab_pin.sym} 1480 1900 0 0 {name=l105 lab=ga1}
C {devices/lab_pin.sym} 1520 1900 0 0 {name=l106 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1900 0 0 {name=MSB1 L=0.15 W=0.42 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1870 0 0 {name=l107 lab=y1}
C {devices/lab_pin.sym} 1720 1930 0 0 {name=l108 lab=bb}
C {devices/lab_pin.sym} 1680 1900 0 0 {name=l109 lab=gb1}
C {devices/lab_pin.sym} 1720 1900 0 0 {name=l110 lab=vdd}
C {sky130_stdcells/inv_1.sym} 1600 2100 0 0 {name=xUA1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1560 2100 0 0 {name=l111 lab=icode[1]}
C {devices/lab_pin.sym} 1640 2100 0 0 {name=l112 lab=u1}
C {sky130_stdcells/inv_1.sym} 1600 2250 0 0 {name=xPB1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1560 2250 0 0 {name=l113 lab=u1}
C {devices/lab_pin.sym} 1640 2250 0 0 {name=l114 lab=gb1}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2400 0 0 {name=MTN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 2370 0 0 {name=l115 lab=xd1}
C {devices/lab_pin.sym} 1520 2430 0 0 {name=l116 lab=icode[1]}
C {devices/lab_pin.sym} 1480 2400 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 1520 2400 0 0 {name=l118 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 2400 0 0 {name=MTP1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 2370 0 0 {name=l119 lab=icode[1]}
C {devices/lab_pin.sym} 1720 2430 0 0 {name=l120 lab=xd1}
C {devices/lab_pin.sym} 1680 2400 0 0 {name=l121 lab=vss}
C {devices/lab_pin.sym} 1720 2400 0 0 {name=l122 lab=vdd}
C {sky130_stdcells/inv_1.sym} 1600 2600 0 0 {name=xPA1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1560 2600 0 0 {name=l123 lab=xd1}
C {devices/lab_pin.sym} 1640 2600 0 0 {name=l124 lab=ga1}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1500 0 0 {name=MB2 L=0.5 W=0.5 nf=1 mult=20 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 1470 0 0 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 2320 1530 0 0 {name=l126 lab=s2}
C {devices/lab_pin.sym} 2280 1500 0 0 {name=l127 lab=vfp}
C {devices/lab_pin.sym} 2320 1500 0 0 {name=l128 lab=vdd}
T {bit 2: 20 fingers} 2360 1480 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1700 0 0 {name=MCT2 L=1 W=0.5 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 1670 0 0 {name=l129 lab=s2}
C {devices/lab_pin.sym} 2320 1730 0 0 {name=l130 lab=y2}
C {devices/lab_pin.sym} 2280 1700 0 0 {name=l131 lab=vcp}
C {devices/lab_pin.sym} 2320 1700 0 0 {name=l132 lab=vdd}
T {4 fingers} 2360 1680 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1900 0 0 {name=MSA2 L=0.15 W=0.42 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1870 0 0 {name=l133 lab=y2}
C {devices/lab_pin.sym} 2220 1930 0 0 {name=l134 lab=aa}
C {devices/lab_pin.sym} 2180 1900 0 0 {name=l135 lab=ga2}
C {devices/lab_pin.sym} 2220 1900 0 0 {name=l136 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1900 0 0 {name=MSB2 L=0.15 W=0.42 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1870 0 0 {name=l137 lab=y2}
C {devices/lab_pin.sym} 2420 1930 0 0 {name=l138 lab=bb}
C {devices/lab_pin.sym} 2380 1900 0 0 {name=l139 lab=gb2}
C {devices/lab_pin.sym} 2420 1900 0 0 {name=l140 lab=vdd}
C {sky130_stdcells/inv_1.sym} 2300 2100 0 0 {name=xUA2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2260 2100 0 0 {name=l141 lab=icode[2]}
C {devices/lab_pin.sym} 2340 2100 0 0 {name=l142 lab=u2}
C {sky130_stdcells/inv_1.sym} 2300 2250 0 0 {name=xPB2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2260 2250 0 0 {name=l143 lab=u2}
C {devices/lab_pin.sym} 2340 2250 0 0 {name=l144 lab=gb2}
C {sky130_fd_pr/nfet_01v8.sym} 2200 2400 0 0 {name=MTN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 2370 0 0 {name=l145 lab=xd2}
C {devices/lab_pin.sym} 2220 2430 0 0 {name=l146 lab=icode[2]}
C {devices/lab_pin.sym} 2180 2400 0 0 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 2220 2400 0 0 {name=l148 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 2400 0 0 {name=MTP2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 2370 0 0 {name=l149 lab=icode[2]}
C {devices/lab_pin.sym} 2420 2430 0 0 {name=l150 lab=xd2}
C {devices/lab_pin.sym} 2380 2400 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 2420 2400 0 0 {name=l152 lab=vdd}
C {sky130_stdcells/inv_1.sym} 2300 2600 0 0 {name=xPA2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2260 2600 0 0 {name=l153 lab=xd2}
C {devices/lab_pin.sym} 2340 2600 0 0 {name=l154 lab=ga2}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1500 0 0 {name=MB3 L=0.5 W=0.5 nf=1 mult=40 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 1470 0 0 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 3020 1530 0 0 {name=l156 lab=s3}
C {devices/lab_pin.sym} 2980 1500 0 0 {name=l157 lab=vfp}
C {devices/lab_pin.sym} 3020 1500 0 0 {name=l158 lab=vdd}
T {bit 3: 40 fingers} 3060 1480 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1700 0 0 {name=MCT3 L=1 W=0.5 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 1670 0 0 {name=l159 lab=s3}
C {devices/lab_pin.sym} 3020 1730 0 0 {name=l160 lab=y3}
C {devices/lab_pin.sym} 2980 1700 0 0 {name=l161 lab=vcp}
C {devices/lab_pin.sym} 3020 1700 0 0 {name=l162 lab=vdd}
T {8 fingers} 3060 1680 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 1900 0 0 {name=MSA3 L=0.15 W=0.42 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 1870 0 0 {name=l163 lab=y3}
C {devices/lab_pin.sym} 2920 1930 0 0 {name=l164 lab=aa}
C {devices/lab_pin.sym} 2880 1900 0 0 {name=l165 lab=ga3}
C {devices/lab_pin.sym} 2920 1900 0 0 {name=l166 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3100 1900 0 0 {name=MSB3 L=0.15 W=0.42 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 1870 0 0 {name=l167 lab=y3}
C {devices/lab_pin.sym} 3120 1930 0 0 {name=l168 lab=bb}
C {devices/lab_pin.sym} 3080 1900 0 0 {name=l169 lab=gb3}
C {devices/lab_pin.sym} 3120 1900 0 0 {name=l170 lab=vdd}
C {sky130_stdcells/inv_1.sym} 3000 2100 0 0 {name=xUA3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2960 2100 0 0 {name=l171 lab=icode[3]}
C {devices/lab_pin.sym} 3040 2100 0 0 {name=l172 lab=u3}
C {sky130_stdcells/inv_1.sym} 3000 2250 0 0 {name=xPB3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2960 2250 0 0 {name=l173 lab=u3}
C {devices/lab_pin.sym} 3040 2250 0 0 {name=l174 lab=gb3}
C {sky130_fd_pr/nfet_01v8.sym} 2900 2400 0 0 {name=MTN3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 2370 0 0 {name=l175 lab=xd3}
C {devices/lab_pin.sym} 2920 2430 0 0 {name=l176 lab=icode[3]}
C {devices/lab_pin.sym} 2880 2400 0 0 {name=l177 lab=vdd}
C {devices/lab_pin.sym} 2920 2400 0 0 {name=l178 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3100 2400 0 0 {name=MTP3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 2370 0 0 {name=l179 lab=icode[3]}
C {devices/lab_pin.sym} 3120 2430 0 0 {name=l180 lab=xd3}
C {devices/lab_pin.sym} 3080 2400 0 0 {name=l181 lab=vss}
C {devices/lab_pin.sym} 3120 2400 0 0 {name=l182 lab=vdd}
C {sky130_stdcells/inv_1.sym} 3000 2600 0 0 {name=xPA3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2960 2600 0 0 {name=l183 lab=xd3}
C {devices/lab_pin.sym} 3040 2600 0 0 {name=l184 lab=ga3}
C {sky130_fd_pr/pfet_01v8.sym} 3700 1500 0 0 {name=MB4 L=0.5 W=0.5 nf=1 mult=80 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 1470 0 0 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 3720 1530 0 0 {name=l186 lab=s4}
C {devices/lab_pin.sym} 3680 1500 0 0 {name=l187 lab=vfp}
C {devices/lab_pin.sym} 3720 1500 0 0 {name=l188 lab=vdd}
T {bit 4: 80 fingers} 3760 1480 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 1700 0 0 {name=MCT4 L=1 W=0.5 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 1670 0 0 {name=l189 lab=s4}
C {devices/lab_pin.sym} 3720 1730 0 0 {name=l190 lab=y4}
C {devices/lab_pin.sym} 3680 1700 0 0 {name=l191 lab=vcp}
C {devices/lab_pin.sym} 3720 1700 0 0 {name=l192 lab=vdd}
T {16 fingers} 3760 1680 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 1900 0 0 {name=MSA4 L=0.15 W=0.42 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 1870 0 0 {name=l193 lab=y4}
C {devices/lab_pin.sym} 3620 1930 0 0 {name=l194 lab=aa}
C {devices/lab_pin.sym} 3580 1900 0 0 {name=l195 lab=ga4}
C {devices/lab_pin.sym} 3620 1900 0 0 {name=l196 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3800 1900 0 0 {name=MSB4 L=0.15 W=0.42 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 1870 0 0 {name=l197 lab=y4}
C {devices/lab_pin.sym} 3820 1930 0 0 {name=l198 lab=bb}
C {devices/lab_pin.sym} 3780 1900 0 0 {name=l199 lab=gb4}
C {devices/lab_pin.sym} 3820 1900 0 0 {name=l200 lab=vdd}
C {sky130_stdcells/inv_1.sym} 3700 2100 0 0 {name=xUA4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3660 2100 0 0 {name=l201 lab=icode[4]}
C {devices/lab_pin.sym} 3740 2100 0 0 {name=l202 lab=u4}
C {sky130_stdcells/inv_1.sym} 3700 2250 0 0 {name=xPB4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3660 2250 0 0 {name=l203 lab=u4}
C {devices/lab_pin.sym} 3740 2250 0 0 {name=l204 lab=gb4}
C {sky130_fd_pr/nfet_01v8.sym} 3600 2400 0 0 {name=MTN4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 2370 0 0 {name=l205 lab=xd4}
C {devices/lab_pin.sym} 3620 2430 0 0 {name=l206 lab=icode[4]}
C {devices/lab_pin.sym} 3580 2400 0 0 {name=l207 lab=vdd}
C {devices/lab_pin.sym} 3620 2400 0 0 {name=l208 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3800 2400 0 0 {name=MTP4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 2370 0 0 {name=l209 lab=icode[4]}
C {devices/lab_pin.sym} 3820 2430 0 0 {name=l210 lab=xd4}
C {devices/lab_pin.sym} 3780 2400 0 0 {name=l211 lab=vss}
C {devices/lab_pin.sym} 3820 2400 0 0 {name=l212 lab=vdd}
C {sky130_stdcells/inv_1.sym} 3700 2600 0 0 {name=xPA4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3660 2600 0 0 {name=l213 lab=xd4}
C {devices/lab_pin.sym} 3740 2600 0 0 {name=l214 lab=ga4}
C {sky130_fd_pr/pfet_01v8.sym} 4400 1500 0 0 {name=MB5 L=0.5 W=0.5 nf=1 mult=160 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 1470 0 0 {name=l215 lab=vdd}
C {devices/lab_pin.sym} 4420 1530 0 0 {name=l216 lab=s5}
C {devices/lab_pin.sym} 4380 1500 0 0 {name=l217 lab=vfp}
C {devices/lab_pin.sym} 4420 1500 0 0 {name=l218 lab=vdd}
T {bit 5: 160 fingers} 4460 1480 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 1700 0 0 {name=MCT5 L=1 W=0.5 nf=1 mult=32 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 1670 0 0 {name=l219 lab=s5}
C {devices/lab_pin.sym} 4420 1730 0 0 {name=l220 lab=y5}
C {devices/lab_pin.sym} 4380 1700 0 0 {name=l221 lab=vcp}
C {devices/lab_pin.sym} 4420 1700 0 0 {name=l222 lab=vdd}
T {32 fingers} 4460 1680 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 4300 1900 0 0 {name=MSA5 L=0.15 W=0.42 nf=1 mult=32 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4320 1870 0 0 {name=l223 lab=y5}
C {devices/lab_pin.sym} 4320 1930 0 0 {name=l224 lab=aa}
C {devices/lab_pin.sym} 4280 1900 0 0 {name=l225 lab=ga5}
C {devices/lab_pin.sym} 4320 1900 0 0 {name=l226 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4500 1900 0 0 {name=MSB5 L=0.15 W=0.42 nf=1 mult=32 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4520 1870 0 0 {name=l227 lab=y5}
C {devices/lab_pin.sym} 4520 1930 0 0 {name=l228 lab=bb}
C {devices/lab_pin.sym} 4480 1900 0 0 {name=l229 lab=gb5}
C {devices/lab_pin.sym} 4520 1900 0 0 {name=l230 lab=vdd}
C {sky130_stdcells/inv_1.sym} 4400 2100 0 0 {name=xUA5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 4360 2100 0 0 {name=l231 lab=icode[5]}
C {devices/lab_pin.sym} 4440 2100 0 0 {name=l232 lab=u5}
C {sky130_stdcells/inv_1.sym} 4400 2250 0 0 {name=xPB5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 4360 2250 0 0 {name=l233 lab=u5}
C {devices/lab_pin.sym} 4440 2250 0 0 {name=l234 lab=gb5}
C {sky130_fd_pr/nfet_01v8.sym} 4300 2400 0 0 {name=MTN5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4320 2370 0 0 {name=l235 lab=xd5}
C {devices/lab_pin.sym} 4320 2430 0 0 {name=l236 lab=icode[5]}
C {devices/lab_pin.sym} 4280 2400 0 0 {name=l237 lab=vdd}
C {devices/lab_pin.sym} 4320 2400 0 0 {name=l238 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4500 2400 0 0 {name=MTP5 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4520 2370 0 0 {name=l239 lab=icode[5]}
C {devices/lab_pin.sym} 4520 2430 0 0 {name=l240 lab=xd5}
C {devices/lab_pin.sym} 4480 2400 0 0 {name=l241 lab=vss}
C {devices/lab_pin.sym} 4520 2400 0 0 {name=l242 lab=vdd}
C {sky130_stdcells/inv_1.sym} 4400 2600 0 0 {name=xPA5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 4360 2600 0 0 {name=l243 lab=xd5}
C {devices/lab_pin.sym} 4440 2600 0 0 {name=l244 lab=ga5}
C {sky130_fd_pr/pfet_01v8.sym} 5100 1500 0 0 {name=MB6 L=0.5 W=0.5 nf=1 mult=320 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5120 1470 0 0 {name=l245 lab=vdd}
C {devices/lab_pin.sym} 5120 1530 0 0 {name=l246 lab=s6}
C {devices/lab_pin.sym} 5080 1500 0 0 {name=l247 lab=vfp}
C {devices/lab_pin.sym} 5120 1500 0 0 {name=l248 lab=vdd}
T {bit 6: 320 fingers} 5160 1480 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 5100 1700 0 0 {name=MCT6 L=1 W=0.5 nf=1 mult=64 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5120 1670 0 0 {name=l249 lab=s6}
C {devices/lab_pin.sym} 5120 1730 0 0 {name=l250 lab=y6}
C {devices/lab_pin.sym} 5080 1700 0 0 {name=l251 lab=vcp}
C {devices/lab_pin.sym} 5120 1700 0 0 {name=l252 lab=vdd}
T {64 fingers} 5160 1680 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 5000 1900 0 0 {name=MSA6 L=0.15 W=0.42 nf=1 mult=64 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5020 1870 0 0 {name=l253 lab=y6}
C {devices/lab_pin.sym} 5020 1930 0 0 {name=l254 lab=aa}
C {devices/lab_pin.sym} 4980 1900 0 0 {name=l255 lab=ga6}
C {devices/lab_pin.sym} 5020 1900 0 0 {name=l256 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 5200 1900 0 0 {name=MSB6 L=0.15 W=0.42 nf=1 mult=64 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5220 1870 0 0 {name=l257 lab=y6}
C {devices/lab_pin.sym} 5220 1930 0 0 {name=l258 lab=bb}
C {devices/lab_pin.sym} 5180 1900 0 0 {name=l259 lab=gb6}
C {devices/lab_pin.sym} 5220 1900 0 0 {name=l260 lab=vdd}
C {sky130_stdcells/inv_1.sym} 5100 2100 0 0 {name=xUA6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 5060 2100 0 0 {name=l261 lab=icode[6]}
C {devices/lab_pin.sym} 5140 2100 0 0 {name=l262 lab=u6}
C {sky130_stdcells/inv_1.sym} 5100 2250 0 0 {name=xPB6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 5060 2250 0 0 {name=l263 lab=u6}
C {devices/lab_pin.sym} 5140 2250 0 0 {name=l264 lab=gb6}
C {sky130_fd_pr/nfet_01v8.sym} 5000 2400 0 0 {name=MTN6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5020 2370 0 0 {name=l265 lab=xd6}
C {devices/lab_pin.sym} 5020 2430 0 0 {name=l266 lab=icode[6]}
C {devices/lab_pin.sym} 4980 2400 0 0 {name=l267 lab=vdd}
C {devices/lab_pin.sym} 5020 2400 0 0 {name=l268 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5200 2400 0 0 {name=MTP6 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5220 2370 0 0 {name=l269 lab=icode[6]}
C {devices/lab_pin.sym} 5220 2430 0 0 {name=l270 lab=xd6}
C {devices/lab_pin.sym} 5180 2400 0 0 {name=l271 lab=vss}
C {devices/lab_pin.sym} 5220 2400 0 0 {name=l272 lab=vdd}
C {sky130_stdcells/inv_1.sym} 5100 2600 0 0 {name=xPA6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 5060 2600 0 0 {name=l273 lab=xd6}
C {devices/lab_pin.sym} 5140 2600 0 0 {name=l274 lab=ga6}
T {switches scale with 2^i: the same drop and the same channel charge on every bit} 880 2750 0 0 0.2 0.2 {}
