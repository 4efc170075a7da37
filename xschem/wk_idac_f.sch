v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -1400 0 0 {name=p1 lab=iref_in}
C {devices/ipin.sym} 120 -1400 0 0 {name=p2 lab=fcode[6:0]}
C {devices/iopin.sym} 240 -1400 0 0 {name=p3 lab=vring}
C {devices/opin.sym} 360 -1400 0 0 {name=p4 lab=vfp}
C {devices/iopin.sym} 480 -1400 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 600 -1400 0 0 {name=p6 lab=vss}
T {frequency dac: code = 8b + m
IF = Iu * r^b * (1 + m*D), D = 1/dinv, r = 1 + 8*D (dinv = 91: D = 1.099 %)
steps 1.03..1.10 % in a band, 1.020 % across a band edge
unit finger W=0.5 L=0.5 under one cascode finger W=0.5 L=1 at vcp
IF = I_VF * 10240/nvf, II LSB = IF/2048, IP unit u = IF/2560
Set dinv and nvf only in the parameter block. Keep the 10240 fingers of the output,
because II/IF and IP/IF are finger counts against it.
vfp filter: tau = (R1 + 1/gm(VF)) * 25 pF of gates, 1/gm = 1..3.5 kohm with code} 0 -1320 0 0 0.2 0.2 {}
C {devices/code_shown.sym} 1900 -1400 0 0 {name=PARAMS only_toplevel=false value=".param dinv=91
* D = 1/dinv: the one place to change D
.param nvf=200
* SCALE: IF = I_VF*10240/nvf
.param n0=307
* band-0 fingers: the rounding of r^b sets the band-edge
* steps; re-pick n0 with D (307: 0.97..1.15 % at dinv = 91)
.param rr=\{1+8/dinv\}"}
T {stage 1: D as a finger ratio
The cascodes keep vp's 1 mV step per code off the main copy (D fell to 1.08 % without).
D cells steer below their cascodes because switches at vp kicked it by 6 mV (0.4 step).} -20 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MREF L=4 W=0.5 nf=1 mult=\{2*dinv\} model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=iref_in}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=iref_in}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {2*dinv fingers: 0.11 uA each} 60 -20 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 0 0 0 {name=MMC L=0.5 W=4 nf=1 mult=\{dinv\} model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l5 lab=vp}
C {devices/lab_pin.sym} 720 30 0 0 {name=l6 lab=sm}
C {devices/lab_pin.sym} 680 0 0 0 {name=l7 lab=iref_in}
C {devices/lab_pin.sym} 720 0 0 0 {name=l8 lab=vss}
T {Vds 0.2 V whatever vp does} 760 -20 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=MMS L=0.15 W=0.42 nf=1 mult=\{dinv\} model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 170 0 0 {name=l9 lab=sm}
C {devices/lab_pin.sym} 720 230 0 0 {name=l10 lab=cm}
C {devices/lab_pin.sym} 680 200 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 720 200 0 0 {name=l12 lab=vss}
T {always-on switch} 760 180 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 400 0 0 {name=MM L=4 W=0.5 nf=1 mult=\{dinv\} model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 370 0 0 {name=l13 lab=cm}
C {devices/lab_pin.sym} 720 430 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 680 400 0 0 {name=l15 lab=iref_in}
C {devices/lab_pin.sym} 720 400 0 0 {name=l16 lab=vss}
T {dinv fingers: 10 uA} 760 380 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 0 0 0 {name=MDC0 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l17 lab=vp}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l18 lab=sd0}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l19 lab=iref_in}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=MDK0 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l22 lab=sk0}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l23 lab=iref_in}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MDS0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l25 lab=sd0}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l26 lab=cd0}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l27 lab=fcode[0]}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MDX0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l29 lab=sk0}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l30 lab=cd0}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l31 lab=fcn0}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l32 lab=vss}
C {sky130_stdcells/inv_1.sym} 1700 -100 0 0 {name=xUDN0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1660 -100 0 0 {name=l33 lab=fcode[0]}
C {devices/lab_pin.sym} 1740 -100 0 0 {name=l34 lab=fcn0}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=MD0 L=4 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l35 lab=cd0}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l36 lab=vss}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l37 lab=iref_in}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l38 lab=vss}
T {1D: fcode[0]} 1560 380 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 0 0 0 {name=MDC1 L=0.5 W=4 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l39 lab=vp}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l40 lab=sd1}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l41 lab=iref_in}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 0 0 0 {name=MDK1 L=0.5 W=4 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l44 lab=sk1}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l45 lab=iref_in}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=MDS1 L=0.15 W=0.42 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 170 0 0 {name=l47 lab=sd1}
C {devices/lab_pin.sym} 2220 230 0 0 {name=l48 lab=cd1}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l49 lab=fcode[1]}
C {devices/lab_pin.sym} 2220 200 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=MDX1 L=0.15 W=0.42 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 170 0 0 {name=l51 lab=sk1}
C {devices/lab_pin.sym} 2420 230 0 0 {name=l52 lab=cd1}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l53 lab=fcn1}
C {devices/lab_pin.sym} 2420 200 0 0 {name=l54 lab=vss}
C {sky130_stdcells/inv_1.sym} 2500 -100 0 0 {name=xUDN1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2460 -100 0 0 {name=l55 lab=fcode[1]}
C {devices/lab_pin.sym} 2540 -100 0 0 {name=l56 lab=fcn1}
C {sky130_fd_pr/nfet_01v8.sym} 2300 400 0 0 {name=MD1 L=4 W=0.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 370 0 0 {name=l57 lab=cd1}
C {devices/lab_pin.sym} 2320 430 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 2280 400 0 0 {name=l59 lab=iref_in}
C {devices/lab_pin.sym} 2320 400 0 0 {name=l60 lab=vss}
T {2D: fcode[1]} 2360 380 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 0 0 0 {name=MDC2 L=0.5 W=4 nf=1 mult=4 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l61 lab=vp}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l62 lab=sd2}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l63 lab=iref_in}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 0 0 0 {name=MDK2 L=0.5 W=4 nf=1 mult=4 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3220 -30 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 3220 30 0 0 {name=l66 lab=sk2}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l67 lab=iref_in}
C {devices/lab_pin.sym} 3220 0 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 200 0 0 {name=MDS2 L=0.15 W=0.42 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 170 0 0 {name=l69 lab=sd2}
C {devices/lab_pin.sym} 3020 230 0 0 {name=l70 lab=cd2}
C {devices/lab_pin.sym} 2980 200 0 0 {name=l71 lab=fcode[2]}
C {devices/lab_pin.sym} 3020 200 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3200 200 0 0 {name=MDX2 L=0.15 W=0.42 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 170 0 0 {name=l73 lab=sk2}
C {devices/lab_pin.sym} 3220 230 0 0 {name=l74 lab=cd2}
C {devices/lab_pin.sym} 3180 200 0 0 {name=l75 lab=fcn2}
C {devices/lab_pin.sym} 3220 200 0 0 {name=l76 lab=vss}
C {sky130_stdcells/inv_1.sym} 3300 -100 0 0 {name=xUDN2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3260 -100 0 0 {name=l77 lab=fcode[2]}
C {devices/lab_pin.sym} 3340 -100 0 0 {name=l78 lab=fcn2}
C {sky130_fd_pr/nfet_01v8.sym} 3100 400 0 0 {name=MD2 L=4 W=0.5 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 370 0 0 {name=l79 lab=cd2}
C {devices/lab_pin.sym} 3120 430 0 0 {name=l80 lab=vss}
C {devices/lab_pin.sym} 3080 400 0 0 {name=l81 lab=iref_in}
C {devices/lab_pin.sym} 3120 400 0 0 {name=l82 lab=vss}
T {4D: fcode[2]} 3160 380 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MPB L=1 W=0.5 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 20 730 0 0 {name=l84 lab=vp}
C {devices/lab_pin.sym} -20 700 0 0 {name=l85 lab=vp}
C {devices/lab_pin.sym} 20 700 0 0 {name=l86 lab=vdd}
T {16 fingers: vp in 2 ns} 60 680 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 700 0 0 {name=MPC L=1 W=0.5 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 670 0 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 720 730 0 0 {name=l88 lab=vn2}
C {devices/lab_pin.sym} 680 700 0 0 {name=l89 lab=vp}
C {devices/lab_pin.sym} 720 700 0 0 {name=l90 lab=vdd}
T {1:1, Vsd 0.65 V} 760 680 0 0 0.18 0.18 {}
T {stage 3: band segments
N(b) = floor(n0*r^b + 0.5) fingers, all at MNB's Vds over 3.5:1
vn is kept near 10 ns (3 pF) because a slow vn overshoots a band-edge step.} -20 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MNC L=0.5 W=0.42 nf=1 mult=\{n0\} model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l91 lab=vn2}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l92 lab=vn}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l93 lab=vn2}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l94 lab=vss}
T {vn2 1.1 V} 60 1180 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MNB L=0.5 W=0.42 nf=1 mult=\{n0\} model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l95 lab=vn}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l96 lab=vss}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l97 lab=vn}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l98 lab=vss}
T {n0 fingers} 60 1380 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MW0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l99 lab=vf}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l100 lab=sn0}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MX0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l104 lab=sn0}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l105 lab=vss}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l106 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 1400 0 0 {name=MC0 L=0.5 W=0.42 nf=1 mult=\{n0\} model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1370 0 0 {name=l107 lab=sn0}
C {devices/lab_pin.sym} 720 1430 0 0 {name=l108 lab=sc0}
C {devices/lab_pin.sym} 680 1400 0 0 {name=l109 lab=vn2}
C {devices/lab_pin.sym} 720 1400 0 0 {name=l110 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 1600 0 0 {name=MS0 L=0.5 W=0.42 nf=1 mult=\{n0\} model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1570 0 0 {name=l111 lab=sc0}
C {devices/lab_pin.sym} 720 1630 0 0 {name=l112 lab=vss}
C {devices/lab_pin.sym} 680 1600 0 0 {name=l113 lab=vn}
C {devices/lab_pin.sym} 720 1600 0 0 {name=l114 lab=vss}
T {segment 0, always on} 760 1580 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1200 0 0 {name=MW1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1170 0 0 {name=l115 lab=vf}
C {devices/lab_pin.sym} 1320 1230 0 0 {name=l116 lab=sn1}
C {devices/lab_pin.sym} 1280 1200 0 0 {name=l117 lab=tb1}
C {devices/lab_pin.sym} 1320 1200 0 0 {name=l118 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=MX1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1170 0 0 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 1520 1230 0 0 {name=l120 lab=sn1}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l121 lab=tn1}
C {devices/lab_pin.sym} 1520 1200 0 0 {name=l122 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1400 0 0 {name=MC1 L=0.5 W=0.42 nf=1 mult=\{floor(n0*pow(rr,1)+0.5)-floor(n0*pow(rr,0)+0.5)\} model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1370 0 0 {name=l123 lab=sn1}
C {devices/lab_pin.sym} 1420 1430 0 0 {name=l124 lab=sc1}
C {devices/lab_pin.sym} 1380 1400 0 0 {name=l125 lab=vn2}
C {devices/lab_pin.sym} 1420 1400 0 0 {name=l126 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1600 0 0 {name=MS1 L=0.5 W=0.42 nf=1 mult=\{floor(n0*pow(rr,1)+0.5)-floor(n0*pow(rr,0)+0.5)\} model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1570 0 0 {name=l127 lab=sc1}
C {devices/lab_pin.sym} 1420 1630 0 0 {name=l128 lab=vss}
C {devices/lab_pin.sym} 1380 1600 0 0 {name=l129 lab=vn}
C {devices/lab_pin.sym} 1420 1600 0 0 {name=l130 lab=vss}
T {b >= 1} 1460 1580 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=MW2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1170 0 0 {name=l131 lab=vf}
C {devices/lab_pin.sym} 2020 1230 0 0 {name=l132 lab=sn2}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l133 lab=tb2}
C {devices/lab_pin.sym} 2020 1200 0 0 {name=l134 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1200 0 0 {name=MX2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1170 0 0 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 2220 1230 0 0 {name=l136 lab=sn2}
C {devices/lab_pin.sym} 2180 1200 0 0 {name=l137 lab=tn2}
C {devices/lab_pin.sym} 2220 1200 0 0 {name=l138 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1400 0 0 {name=MC2 L=0.5 W=0.42 nf=1 mult=\{floor(n0*pow(rr,2)+0.5)-floor(n0*pow(rr,1)+0.5)\} model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1370 0 0 {name=l139 lab=sn2}
C {devices/lab_pin.sym} 2120 1430 0 0 {name=l140 lab=sc2}
C {devices/lab_pin.sym} 2080 1400 0 0 {name=l141 lab=vn2}
C {devices/lab_pin.sym} 2120 1400 0 0 {name=l142 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1600 0 0 {name=MS2 L=0.5 W=0.42 nf=1 mult=\{floor(n0*pow(rr,2)+0.5)-floor(n0*pow(rr,1)+0.5)\} model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1570 0 0 {name=l143 lab=sc2}
C {devices/lab_pin.sym} 2120 1630 0 0 {name=l144 lab=vss}
C {devices/lab_pin.sym} 2080 1600 0 0 {name=l145 lab=vn}
C {devices/lab_pin.sym} 2120 1600 0 0 {name=l146 lab=vss}
T {b >= 2} 2160 1580 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1200 0 0 {name=MW3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 1170 0 0 {name=l147 lab=vf}
C {devices/lab_pin.sym} 2720 1230 0 0 {name=l148 lab=sn3}
C {devices/lab_pin.sym} 2680 1200 0 0 {name=l149 lab=tb3}
C {devices/lab_pin.sym} 2720 1200 0 0 {name=l150 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2900 1200 0 0 {name=MX3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 1170 0 0 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 2920 1230 0 0 {name=l152 lab=sn3}
C {devices/lab_pin.sym} 2880 1200 0 0 {name=l153 lab=tn3}
C {devices/lab_pin.sym} 2920 1200 0 0 {name=l154 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1400 0 0 {name=MC3 L=0.5 W=0.42 nf=1 mult=\{floor(n0*pow(rr,3)+0.5)-floor(n0*pow(rr,2)+0.5)\} model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1370 0 0 {name=l155 lab=sn3}
C {devices/lab_pin.sym} 2820 1430 0 0 {name=l156 lab=sc3}
C {devices/lab_pin.sym} 2780 1400 0 0 {name=l157 lab=vn2}
C {devices/lab_pin.sym} 2820 1400 0 0 {name=l158 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1600 0 0 {name=MS3 L=0.5 W=0.42 nf=1 mult=\{floor(n0*pow(rr,3)+0.5)-floor(n0*pow(rr,2)+0.5)\} model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1570 0 0 {name=l159 lab=sc3}
C {devices/lab_pin.sym} 2820 1630 0 0 {name=l160 lab=vss}
C {devices/lab_pin.sym} 2780 1600 0 0 {name=l161 lab=vn}
C {devices/lab_pin.sym} 2820 1600 0 0 {name=l162 lab=vss}
T {b >= 3} 2860 1580 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1850 0 0 {name=MW4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1820 0 0 {name=l163 lab=vf}
C {devices/lab_pin.sym} 620 1880 0 0 {name=l164 lab=sn4}
C {devices/lab_pin.sym} 580 1850 0 0 {name=l165 lab=tb4}
C {devices/lab_pin.sym} 620 1850 0 0 {name=l166 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1850 0 0 {name=MX4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1820 0 0 {name=l167 lab=vdd}
C {devices/lab_pin.sym} 820 1880 0 0 {name=l168 lab=sn4}
C {devices/lab_pin.sym} 780 1850 0 0 {name=l169 lab=tn4}
C {devices/lab_pin.sym} 820 1850 0 0 {name=l170 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 2050 0 0 {name=MC4 L=0.5 W=0.42 nf=1 mult=\{floor(n0*pow(rr,4)+0.5)-floor(n0*pow(rr,3)+0.5)\} model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 2020 0 0 {name=l171 lab=sn4}
C {devices/lab_pin.sym} 720 2080 0 0 {name=l172 lab=sc4}
C {devices/lab_pin.sym} 680 2050 0 0 {name=l173 lab=vn2}
C {devices/lab_pin.sym} 720 2050 0 0 {name=l174 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 2250 0 0 {name=MS4 L=0.5 W=0.42 nf=1 mult=\{floor(n0*pow(rr,4)+0.5)-floor(n0*pow(rr,3)+0.5)\} model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 2220 0 0 {name=l175 lab=sc4}
C {devices/lab_pin.sym} 720 2280 0 0 {name=l176 lab=vss}
C {devices/lab_pin.sym} 680 2250 0 0 {name=l177 lab=vn}
C {devices/lab_pin.sym} 720 2250 0 0 {name=l178 lab=vss}
T {b >= 4} 760 2230 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1850 0 0 {name=MW5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1820 0 0 {name=l179 lab=vf}
C {devices/lab_pin.sym} 1320 1880 0 0 {name=l180 lab=sn5}
C {devices/lab_pin.sym} 1280 1850 0 0 {name=l181 lab=tb5}
C {devices/lab_pin.sym} 1320 1850 0 0 {name=l182 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1850 0 0 {name=MX5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1820 0 0 {name=l183 lab=vdd}
C {devices/lab_pin.sym} 1520 1880 0 0 {name=l184 lab=sn5}
C {devices/lab_pin.sym} 1480 1850 0 0 {name=l185 lab=tn5}
C {devices/lab_pin.sym} 1520 1850 0 0 {name=l186 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2050 0 0 {name=MC5 L=0.5 W=0.42 nf=1 mult=\{floor(n0*pow(rr,5)+0.5)-floor(n0*pow(rr,4)+0.5)\} model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 2020 0 0 {name=l187 lab=sn5}
C {devices/lab_pin.sym} 1420 2080 0 0 {name=l188 lab=sc5}
C {devices/lab_pin.sym} 1380 2050 0 0 {name=l189 lab=vn2}
C {devices/lab_pin.sym} 1420 2050 0 0 {name=l190 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2250 0 0 {name=MS5 L=0.5 W=0.42 nf=1 mult=\{floor(n0*pow(rr,5)+0.5)-floor(n0*pow(rr,4)+0.5)\} model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 2220 0 0 {name=l191 lab=sc5}
C {devices/lab_pin.sym} 1420 2280 0 0 {name=l192 lab=vss}
C {devices/lab_pin.sym} 1380 2250 0 0 {name=l193 lab=vn}
C {devices/lab_pin.sym} 1420 2250 0 0 {name=l194 lab=vss}
T {b >= 5} 1460 2230 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1850 0 0 {name=MW6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1820 0 0 {name=l195 lab=vf}
C {devices/lab_pin.sym} 2020 1880 0 0 {name=l196 lab=sn6}
C {devices/lab_pin.sym} 1980 1850 0 0 {name=l197 lab=tb6}
C {devices/lab_pin.sym} 2020 1850 0 0 {name=l198 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1850 0 0 {name=MX6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1820 0 0 {name=l199 lab=vdd}
C {devices/lab_pin.sym} 2220 1880 0 0 {name=l200 lab=sn6}
C {devices/lab_pin.sym} 2180 1850 0 0 {name=l201 lab=tn6}
C {devices/lab_pin.sym} 2220 1850 0 0 {name=l202 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2050 0 0 {name=MC6 L=0.5 W=0.42 nf=1 mult=\{floor(n0*pow(rr,6)+0.5)-floor(n0*pow(rr,5)+0.5)\} model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 2020 0 0 {name=l203 lab=sn6}
C {devices/lab_pin.sym} 2120 2080 0 0 {name=l204 lab=sc6}
C {devices/lab_pin.sym} 2080 2050 0 0 {name=l205 lab=vn2}
C {devices/lab_pin.sym} 2120 2050 0 0 {name=l206 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2250 0 0 {name=MS6 L=0.5 W=0.42 nf=1 mult=\{floor(n0*pow(rr,6)+0.5)-floor(n0*pow(rr,5)+0.5)\} model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 2220 0 0 {name=l207 lab=sc6}
C {devices/lab_pin.sym} 2120 2280 0 0 {name=l208 lab=vss}
C {devices/lab_pin.sym} 2080 2250 0 0 {name=l209 lab=vn}
C {devices/lab_pin.sym} 2120 2250 0 0 {name=l210 lab=vss}
T {b >= 6} 2160 2230 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1850 0 0 {name=MW7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 1820 0 0 {name=l211 lab=vf}
C {devices/lab_pin.sym} 2720 1880 0 0 {name=l212 lab=sn7}
C {devices/lab_pin.sym} 2680 1850 0 0 {name=l213 lab=tb7}
C {devices/lab_pin.sym} 2720 1850 0 0 {name=l214 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2900 1850 0 0 {name=MX7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 1820 0 0 {name=l215 lab=vdd}
C {devices/lab_pin.sym} 2920 1880 0 0 {name=l216 lab=sn7}
C {devices/lab_pin.sym} 2880 1850 0 0 {name=l217 lab=tn7}
C {devices/lab_pin.sym} 2920 1850 0 0 {name=l218 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 2050 0 0 {name=MC7 L=0.5 W=0.42 nf=1 mult=\{floor(n0*pow(rr,7)+0.5)-floor(n0*pow(rr,6)+0.5)\} model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 2020 0 0 {name=l219 lab=sn7}
C {devices/lab_pin.sym} 2820 2080 0 0 {name=l220 lab=sc7}
C {devices/lab_pin.sym} 2780 2050 0 0 {name=l221 lab=vn2}
C {devices/lab_pin.sym} 2820 2050 0 0 {name=l222 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 2250 0 0 {name=MS7 L=0.5 W=0.42 nf=1 mult=\{floor(n0*pow(rr,7)+0.5)-floor(n0*pow(rr,6)+0.5)\} model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 2220 0 0 {name=l223 lab=sc7}
C {devices/lab_pin.sym} 2820 2280 0 0 {name=l224 lab=vss}
C {devices/lab_pin.sym} 2780 2250 0 0 {name=l225 lab=vn}
C {devices/lab_pin.sym} 2820 2250 0 0 {name=l226 lab=vss}
T {b >= 7} 2860 2230 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2500 0 0 {name=MW8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2470 0 0 {name=l227 lab=vf}
C {devices/lab_pin.sym} 620 2530 0 0 {name=l228 lab=sn8}
C {devices/lab_pin.sym} 580 2500 0 0 {name=l229 lab=tb8}
C {devices/lab_pin.sym} 620 2500 0 0 {name=l230 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 2500 0 0 {name=MX8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2470 0 0 {name=l231 lab=vdd}
C {devices/lab_pin.sym} 820 2530 0 0 {name=l232 lab=sn8}
C {devices/lab_pin.sym} 780 2500 0 0 {name=l233 lab=tn8}
C {devices/lab_pin.sym} 820 2500 0 0 {name=l234 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 2700 0 0 {name=MC8 L=0.5 W=0.42 nf=1 mult=\{floor(n0*pow(rr,8)+0.5)-floor(n0*pow(rr,7)+0.5)\} model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 2670 0 0 {name=l235 lab=sn8}
C {devices/lab_pin.sym} 720 2730 0 0 {name=l236 lab=sc8}
C {devices/lab_pin.sym} 680 2700 0 0 {name=l237 lab=vn2}
C {devices/lab_pin.sym} 720 2700 0 0 {name=l238 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 2900 0 0 {name=MS8 L=0.5 W=0.42 nf=1 mult=\{floor(n0*pow(rr,8)+0.5)-floor(n0*pow(rr,7)+0.5)\} model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 2870 0 0 {name=l239 lab=sc8}
C {devices/lab_pin.sym} 720 2930 0 0 {name=l240 lab=vss}
C {devices/lab_pin.sym} 680 2900 0 0 {name=l241 lab=vn}
C {devices/lab_pin.sym} 720 2900 0 0 {name=l242 lab=vss}
T {b >= 8} 760 2880 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2500 0 0 {name=MW9 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 2470 0 0 {name=l243 lab=vf}
C {devices/lab_pin.sym} 1320 2530 0 0 {name=l244 lab=sn9}
C {devices/lab_pin.sym} 1280 2500 0 0 {name=l245 lab=tb9}
C {devices/lab_pin.sym} 1320 2500 0 0 {name=l246 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2500 0 0 {name=MX9 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 2470 0 0 {name=l247 lab=vdd}
C {devices/lab_pin.sym} 1520 2530 0 0 {name=l248 lab=sn9}
C {devices/lab_pin.sym} 1480 2500 0 0 {name=l249 lab=tn9}
C {devices/lab_pin.sym} 1520 2500 0 0 {name=l250 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2700 0 0 {name=MC9 L=0.5 W=0.42 nf=1 mult=\{floor(n0*pow(rr,9)+0.5)-floor(n0*pow(rr,8)+0.5)\} model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 2670 0 0 {name=l251 lab=sn9}
C {devices/lab_pin.sym} 1420 2730 0 0 {name=l252 lab=sc9}
C {devices/lab_pin.sym} 1380 2700 0 0 {name=l253 lab=vn2}
C {devices/lab_pin.sym} 1420 2700 0 0 {name=l254 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2900 0 0 {name=MS9 L=0.5 W=0.42 nf=1 mult=\{floor(n0*pow(rr,9)+0.5)-floor(n0*pow(rr,8)+0.5)\} model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 2870 0 0 {name=l255 lab=sc9}
C {devices/lab_pin.sym} 1420 2930 0 0 {name=l256 lab=vss}
C {devices/lab_pin.sym} 1380 2900 0 0 {name=l257 lab=vn}
C {devices/lab_pin.sym} 1420 2900 0 0 {name=l258 lab=vss}
T {b >= 9} 1460 2880 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2500 0 0 {name=MW10 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 2470 0 0 {name=l259 lab=vf}
C {devices/lab_pin.sym} 2020 2530 0 0 {name=l260 lab=sn10}
C {devices/lab_pin.sym} 1980 2500 0 0 {name=l261 lab=tb10}
C {devices/lab_pin.sym} 2020 2500 0 0 {name=l262 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 2500 0 0 {name=MX10 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 2470 0 0 {name=l263 lab=vdd}
C {devices/lab_pin.sym} 2220 2530 0 0 {name=l264 lab=sn10}
C {devices/lab_pin.sym} 2180 2500 0 0 {name=l265 lab=tn10}
C {devices/lab_pin.sym} 2220 2500 0 0 {name=l266 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2700 0 0 {name=MC10 L=0.5 W=0.42 nf=1 mult=\{floor(n0*pow(rr,10)+0.5)-floor(n0*pow(rr,9)+0.5)\} model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 2670 0 0 {name=l267 lab=sn10}
C {devices/lab_pin.sym} 2120 2730 0 0 {name=l268 lab=sc10}
C {devices/lab_pin.sym} 2080 2700 0 0 {name=l269 lab=vn2}
C {devices/lab_pin.sym} 2120 2700 0 0 {name=l270 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2900 0 0 {name=MS10 L=0.5 W=0.42 nf=1 mult=\{floor(n0*pow(rr,10)+0.5)-floor(n0*pow(rr,9)+0.5)\} model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 2870 0 0 {name=l271 lab=sc10}
C {devices/lab_pin.sym} 2120 2930 0 0 {name=l272 lab=vss}
C {devices/lab_pin.sym} 2080 2900 0 0 {name=l273 lab=vn}
C {devices/lab_pin.sym} 2120 2900 0 0 {name=l274 lab=vss}
T {b >= 10} 2160 2880 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 2500 0 0 {name=MW11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 2470 0 0 {name=l275 lab=vf}
C {devices/lab_pin.sym} 2720 2530 0 0 {name=l276 lab=sn11}
C {devices/lab_pin.sym} 2680 2500 0 0 {name=l277 lab=tb11}
C {devices/lab_pin.sym} 2720 2500 0 0 {name=l278 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2900 2500 0 0 {name=MX11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 2470 0 0 {name=l279 lab=vdd}
C {devices/lab_pin.sym} 2920 2530 0 0 {name=l280 lab=sn11}
C {devices/lab_pin.sym} 2880 2500 0 0 {name=l281 lab=tn11}
C {devices/lab_pin.sym} 2920 2500 0 0 {name=l282 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 2700 0 0 {name=MC11 L=0.5 W=0.42 nf=1 mult=\{floor(n0*pow(rr,11)+0.5)-floor(n0*pow(rr,10)+0.5)\} model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 2670 0 0 {name=l283 lab=sn11}
C {devices/lab_pin.sym} 2820 2730 0 0 {name=l284 lab=sc11}
C {devices/lab_pin.sym} 2780 2700 0 0 {name=l285 lab=vn2}
C {devices/lab_pin.sym} 2820 2700 0 0 {name=l286 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 2900 0 0 {name=MS11 L=0.5 W=0.42 nf=1 mult=\{floor(n0*pow(rr,11)+0.5)-floor(n0*pow(rr,10)+0.5)\} model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 2870 0 0 {name=l287 lab=sc11}
C {devices/lab_pin.sym} 2820 2930 0 0 {name=l288 lab=vss}
C {devices/lab_pin.sym} 2780 2900 0 0 {name=l289 lab=vn}
C {devices/lab_pin.sym} 2820 2900 0 0 {name=l290 lab=vss}
T {b >= 11} 2860 2880 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 3150 0 0 {name=MW12 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 3120 0 0 {name=l291 lab=vf}
C {devices/lab_pin.sym} 620 3180 0 0 {name=l292 lab=sn12}
C {devices/lab_pin.sym} 580 3150 0 0 {name=l293 lab=tb12}
C {devices/lab_pin.sym} 620 3150 0 0 {name=l294 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 3150 0 0 {name=MX12 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 3120 0 0 {name=l295 lab=vdd}
C {devices/lab_pin.sym} 820 3180 0 0 {name=l296 lab=sn12}
C {devices/lab_pin.sym} 780 3150 0 0 {name=l297 lab=tn12}
C {devices/lab_pin.sym} 820 3150 0 0 {name=l298 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 3350 0 0 {name=MC12 L=0.5 W=0.42 nf=1 mult=\{floor(n0*pow(rr,12)+0.5)-floor(n0*pow(rr,11)+0.5)\} model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 3320 0 0 {name=l299 lab=sn12}
C {devices/lab_pin.sym} 720 3380 0 0 {name=l300 lab=sc12}
C {devices/lab_pin.sym} 680 3350 0 0 {name=l301 lab=vn2}
C {devices/lab_pin.sym} 720 3350 0 0 {name=l302 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 3550 0 0 {name=MS12 L=0.5 W=0.42 nf=1 mult=\{floor(n0*pow(rr,12)+0.5)-floor(n0*pow(rr,11)+0.5)\} model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 3520 0 0 {name=l303 lab=sc12}
C {devices/lab_pin.sym} 720 3580 0 0 {name=l304 lab=vss}
C {devices/lab_pin.sym} 680 3550 0 0 {name=l305 lab=vn}
C {devices/lab_pin.sym} 720 3550 0 0 {name=l306 lab=vss}
T {b >= 12} 760 3530 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 3150 0 0 {name=MW13 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 3120 0 0 {name=l307 lab=vf}
C {devices/lab_pin.sym} 1320 3180 0 0 {name=l308 lab=sn13}
C {devices/lab_pin.sym} 1280 3150 0 0 {name=l309 lab=tb13}
C {devices/lab_pin.sym} 1320 3150 0 0 {name=l310 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 3150 0 0 {name=MX13 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 3120 0 0 {name=l311 lab=vdd}
C {devices/lab_pin.sym} 1520 3180 0 0 {name=l312 lab=sn13}
C {devices/lab_pin.sym} 1480 3150 0 0 {name=l313 lab=tn13}
C {devices/lab_pin.sym} 1520 3150 0 0 {name=l314 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 3350 0 0 {name=MC13 L=0.5 W=0.42 nf=1 mult=\{floor(n0*pow(rr,13)+0.5)-floor(n0*pow(rr,12)+0.5)\} model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 3320 0 0 {name=l315 lab=sn13}
C {devices/lab_pin.sym} 1420 3380 0 0 {name=l316 lab=sc13}
C {devices/lab_pin.sym} 1380 3350 0 0 {name=l317 lab=vn2}
C {devices/lab_pin.sym} 1420 3350 0 0 {name=l318 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 3550 0 0 {name=MS13 L=0.5 W=0.42 nf=1 mult=\{floor(n0*pow(rr,13)+0.5)-floor(n0*pow(rr,12)+0.5)\} model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 3520 0 0 {name=l319 lab=sc13}
C {devices/lab_pin.sym} 1420 3580 0 0 {name=l320 lab=vss}
C {devices/lab_pin.sym} 1380 3550 0 0 {name=l321 lab=vn}
C {devices/lab_pin.sym} 1420 3550 0 0 {name=l322 lab=vss}
T {b >= 13} 1460 3530 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 3150 0 0 {name=MW14 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 3120 0 0 {name=l323 lab=vf}
C {devices/lab_pin.sym} 2020 3180 0 0 {name=l324 lab=sn14}
C {devices/lab_pin.sym} 1980 3150 0 0 {name=l325 lab=tb14}
C {devices/lab_pin.sym} 2020 3150 0 0 {name=l326 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 3150 0 0 {name=MX14 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 3120 0 0 {name=l327 lab=vdd}
C {devices/lab_pin.sym} 2220 3180 0 0 {name=l328 lab=sn14}
C {devices/lab_pin.sym} 2180 3150 0 0 {name=l329 lab=tn14}
C {devices/lab_pin.sym} 2220 3150 0 0 {name=l330 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 3350 0 0 {name=MC14 L=0.5 W=0.42 nf=1 mult=\{floor(n0*pow(rr,14)+0.5)-floor(n0*pow(rr,13)+0.5)\} model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 3320 0 0 {name=l331 lab=sn14}
C {devices/lab_pin.sym} 2120 3380 0 0 {name=l332 lab=sc14}
C {devices/lab_pin.sym} 2080 3350 0 0 {name=l333 lab=vn2}
C {devices/lab_pin.sym} 2120 3350 0 0 {name=l334 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 3550 0 0 {name=MS14 L=0.5 W=0.42 nf=1 mult=\{floor(n0*pow(rr,14)+0.5)-floor(n0*pow(rr,13)+0.5)\} model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 3520 0 0 {name=l335 lab=sc14}
C {devices/lab_pin.sym} 2120 3580 0 0 {name=l336 lab=vss}
C {devices/lab_pin.sym} 2080 3550 0 0 {name=l337 lab=vn}
C {devices/lab_pin.sym} 2120 3550 0 0 {name=l338 lab=vss}
T {b >= 14} 2160 3530 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 3150 0 0 {name=MW15 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 3120 0 0 {name=l339 lab=vf}
C {devices/lab_pin.sym} 2720 3180 0 0 {name=l340 lab=sn15}
C {devices/lab_pin.sym} 2680 3150 0 0 {name=l341 lab=tb15}
C {devices/lab_pin.sym} 2720 3150 0 0 {name=l342 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2900 3150 0 0 {name=MX15 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 3120 0 0 {name=l343 lab=vdd}
C {devices/lab_pin.sym} 2920 3180 0 0 {name=l344 lab=sn15}
C {devices/lab_pin.sym} 2880 3150 0 0 {name=l345 lab=tn15}
C {devices/lab_pin.sym} 2920 3150 0 0 {name=l346 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 3350 0 0 {name=MC15 L=0.5 W=0.42 nf=1 mult=\{floor(n0*pow(rr,15)+0.5)-floor(n0*pow(rr,14)+0.5)\} model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 3320 0 0 {name=l347 lab=sn15}
C {devices/lab_pin.sym} 2820 3380 0 0 {name=l348 lab=sc15}
C {devices/lab_pin.sym} 2780 3350 0 0 {name=l349 lab=vn2}
C {devices/lab_pin.sym} 2820 3350 0 0 {name=l350 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 3550 0 0 {name=MS15 L=0.5 W=0.42 nf=1 mult=\{floor(n0*pow(rr,15)+0.5)-floor(n0*pow(rr,14)+0.5)\} model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 3520 0 0 {name=l351 lab=sc15}
C {devices/lab_pin.sym} 2820 3580 0 0 {name=l352 lab=vss}
C {devices/lab_pin.sym} 2780 3550 0 0 {name=l353 lab=vn}
C {devices/lab_pin.sym} 2820 3550 0 0 {name=l354 lab=vss}
T {b >= 15} 2860 3530 0 0 0.18 0.18 {}
T {thermometer decoder} 3720 1100 0 0 0.2 0.2 {}
C {sky130_stdcells/or4_1.sym} 3800 1300 0 0 {name=xU1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3740 1240 0 0 {name=l355 lab=fcode[6]}
C {devices/lab_pin.sym} 3740 1280 0 0 {name=l356 lab=fcode[5]}
C {devices/lab_pin.sym} 3740 1320 0 0 {name=l357 lab=fcode[4]}
C {devices/lab_pin.sym} 3740 1360 0 0 {name=l358 lab=fcode[3]}
C {devices/lab_pin.sym} 3860 1300 0 0 {name=l359 lab=tb1}
C {sky130_stdcells/or3_1.sym} 4200 1300 0 0 {name=xU2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 4140 1260 0 0 {name=l360 lab=fcode[6]}
C {devices/lab_pin.sym} 4140 1300 0 0 {name=l361 lab=fcode[5]}
C {devices/lab_pin.sym} 4140 1340 0 0 {name=l362 lab=fcode[4]}
C {devices/lab_pin.sym} 4260 1300 0 0 {name=l363 lab=tb2}
C {sky130_stdcells/a211o_1.sym} 4600 1300 0 0 {name=xU3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 4520 1240 0 0 {name=l364 lab=fcode[4]}
C {devices/lab_pin.sym} 4520 1280 0 0 {name=l365 lab=fcode[3]}
C {devices/lab_pin.sym} 4520 1320 0 0 {name=l366 lab=fcode[5]}
C {devices/lab_pin.sym} 4520 1360 0 0 {name=l367 lab=fcode[6]}
C {devices/lab_pin.sym} 4680 1300 0 0 {name=l368 lab=tb3}
C {sky130_stdcells/or2_1.sym} 3800 1500 0 0 {name=xU4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3740 1480 0 0 {name=l369 lab=fcode[6]}
C {devices/lab_pin.sym} 3740 1520 0 0 {name=l370 lab=fcode[5]}
C {devices/lab_pin.sym} 3860 1500 0 0 {name=l371 lab=tb4}
C {sky130_stdcells/o21a_1.sym} 4200 1500 0 0 {name=xU5a VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 4120 1460 0 0 {name=l372 lab=fcode[4]}
C {devices/lab_pin.sym} 4120 1500 0 0 {name=l373 lab=fcode[3]}
C {devices/lab_pin.sym} 4120 1540 0 0 {name=l374 lab=fcode[5]}
C {devices/lab_pin.sym} 4280 1500 0 0 {name=l375 lab=n5}
C {sky130_stdcells/or2_1.sym} 4600 1500 0 0 {name=xU5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 4540 1480 0 0 {name=l376 lab=fcode[6]}
C {devices/lab_pin.sym} 4540 1520 0 0 {name=l377 lab=n5}
C {devices/lab_pin.sym} 4660 1500 0 0 {name=l378 lab=tb5}
C {sky130_stdcells/a21o_1.sym} 3800 1700 0 0 {name=xU6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3720 1660 0 0 {name=l379 lab=fcode[5]}
C {devices/lab_pin.sym} 3720 1700 0 0 {name=l380 lab=fcode[4]}
C {devices/lab_pin.sym} 3720 1740 0 0 {name=l381 lab=fcode[6]}
C {devices/lab_pin.sym} 3880 1700 0 0 {name=l382 lab=tb6}
C {sky130_stdcells/a31o_1.sym} 4200 1700 0 0 {name=xU7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 4120 1640 0 0 {name=l383 lab=fcode[5]}
C {devices/lab_pin.sym} 4120 1680 0 0 {name=l384 lab=fcode[4]}
C {devices/lab_pin.sym} 4120 1720 0 0 {name=l385 lab=fcode[3]}
C {devices/lab_pin.sym} 4120 1760 0 0 {name=l386 lab=fcode[6]}
C {devices/lab_pin.sym} 4280 1700 0 0 {name=l387 lab=tb7}
C {sky130_stdcells/buf_1.sym} 4600 1700 0 0 {name=xU8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 4560 1700 0 0 {name=l388 lab=fcode[6]}
C {devices/lab_pin.sym} 4640 1700 0 0 {name=l389 lab=tb8}
C {sky130_stdcells/o31a_1.sym} 3800 1900 0 0 {name=xU9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3720 1840 0 0 {name=l390 lab=fcode[5]}
C {devices/lab_pin.sym} 3720 1880 0 0 {name=l391 lab=fcode[4]}
C {devices/lab_pin.sym} 3720 1920 0 0 {name=l392 lab=fcode[3]}
C {devices/lab_pin.sym} 3720 1960 0 0 {name=l393 lab=fcode[6]}
C {devices/lab_pin.sym} 3880 1900 0 0 {name=l394 lab=tb9}
C {sky130_stdcells/o21a_1.sym} 4200 1900 0 0 {name=xU10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 4120 1860 0 0 {name=l395 lab=fcode[5]}
C {devices/lab_pin.sym} 4120 1900 0 0 {name=l396 lab=fcode[4]}
C {devices/lab_pin.sym} 4120 1940 0 0 {name=l397 lab=fcode[6]}
C {devices/lab_pin.sym} 4280 1900 0 0 {name=l398 lab=tb10}
C {sky130_stdcells/a21o_1.sym} 4600 1900 0 0 {name=xU11a VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 4520 1860 0 0 {name=l399 lab=fcode[4]}
C {devices/lab_pin.sym} 4520 1900 0 0 {name=l400 lab=fcode[3]}
C {devices/lab_pin.sym} 4520 1940 0 0 {name=l401 lab=fcode[5]}
C {devices/lab_pin.sym} 4680 1900 0 0 {name=l402 lab=n11}
C {sky130_stdcells/and2_1.sym} 3800 2100 0 0 {name=xU11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3740 2080 0 0 {name=l403 lab=n11}
C {devices/lab_pin.sym} 3740 2120 0 0 {name=l404 lab=fcode[6]}
C {devices/lab_pin.sym} 3860 2100 0 0 {name=l405 lab=tb11}
C {sky130_stdcells/and2_1.sym} 4200 2100 0 0 {name=xU12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 4140 2080 0 0 {name=l406 lab=fcode[6]}
C {devices/lab_pin.sym} 4140 2120 0 0 {name=l407 lab=fcode[5]}
C {devices/lab_pin.sym} 4260 2100 0 0 {name=l408 lab=tb12}
C {sky130_stdcells/o211a_1.sym} 4600 2100 0 0 {name=xU13 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 4520 2040 0 0 {name=l409 lab=fcode[4]}
C {devices/lab_pin.sym} 4520 2080 0 0 {name=l410 lab=fcode[3]}
C {devices/lab_pin.sym} 4520 2120 0 0 {name=l411 lab=fcode[5]}
C {devices/lab_pin.sym} 4520 2160 0 0 {name=l412 lab=fcode[6]}
C {devices/lab_pin.sym} 4680 2100 0 0 {name=l413 lab=tb13}
C {sky130_stdcells/and3_1.sym} 3800 2300 0 0 {name=xU14 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3740 2260 0 0 {name=l414 lab=fcode[6]}
C {devices/lab_pin.sym} 3740 2300 0 0 {name=l415 lab=fcode[5]}
C {devices/lab_pin.sym} 3740 2340 0 0 {name=l416 lab=fcode[4]}
C {devices/lab_pin.sym} 3860 2300 0 0 {name=l417 lab=tb14}
C {sky130_stdcells/and4_1.sym} 4200 2300 0 0 {name=xU15 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 4140 2240 0 0 {name=l418 lab=fcode[6]}
C {devices/lab_pin.sym} 4140 2280 0 0 {name=l419 lab=fcode[5]}
C {devices/lab_pin.sym} 4140 2320 0 0 {name=l420 lab=fcode[4]}
C {devices/lab_pin.sym} 4140 2360 0 0 {name=l421 lab=fcode[3]}
C {devices/lab_pin.sym} 4260 2300 0 0 {name=l422 lab=tb15}
C {sky130_stdcells/inv_1.sym} 5200 1300 0 0 {name=xUT1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 5160 1300 0 0 {name=l423 lab=tb1}
C {devices/lab_pin.sym} 5240 1300 0 0 {name=l424 lab=tn1}
C {sky130_stdcells/inv_1.sym} 5200 1400 0 0 {name=xUT2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 5160 1400 0 0 {name=l425 lab=tb2}
C {devices/lab_pin.sym} 5240 1400 0 0 {name=l426 lab=tn2}
C {sky130_stdcells/inv_1.sym} 5200 1500 0 0 {name=xUT3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 5160 1500 0 0 {name=l427 lab=tb3}
C {devices/lab_pin.sym} 5240 1500 0 0 {name=l428 lab=tn3}
C {sky130_stdcells/inv_1.sym} 5200 1600 0 0 {name=xUT4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 5160 1600 0 0 {name=l429 lab=tb4}
C {devices/lab_pin.sym} 5240 1600 0 0 {name=l430 lab=tn4}
C {sky130_stdcells/inv_1.sym} 5200 1700 0 0 {name=xUT5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 5160 1700 0 0 {name=l431 lab=tb5}
C {devices/lab_pin.sym} 5240 1700 0 0 {name=l432 lab=tn5}
C {sky130_stdcells/inv_1.sym} 5200 1800 0 0 {name=xUT6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 5160 1800 0 0 {name=l433 lab=tb6}
C {devices/lab_pin.sym} 5240 1800 0 0 {name=l434 lab=tn6}
C {sky130_stdcells/inv_1.sym} 5200 1900 0 0 {name=xUT7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 5160 1900 0 0 {name=l435 lab=tb7}
C {devices/lab_pin.sym} 5240 1900 0 0 {name=l436 lab=tn7}
C {sky130_stdcells/inv_1.sym} 5200 2000 0 0 {name=xUT8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 5160 2000 0 0 {name=l437 lab=tb8}
C {devices/lab_pin.sym} 5240 2000 0 0 {name=l438 lab=tn8}
C {sky130_stdcells/inv_1.sym} 5200 2100 0 0 {name=xUT9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 5160 2100 0 0 {name=l439 lab=tb9}
C {devices/lab_pin.sym} 5240 2100 0 0 {name=l440 lab=tn9}
C {sky130_stdcells/inv_1.sym} 5200 2200 0 0 {name=xUT10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 5160 2200 0 0 {name=l441 lab=tb10}
C {devices/lab_pin.sym} 5240 2200 0 0 {name=l442 lab=tn10}
C {sky130_stdcells/inv_1.sym} 5200 2300 0 0 {name=xUT11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 5160 2300 0 0 {name=l443 lab=tb11}
C {devices/lab_pin.sym} 5240 2300 0 0 {name=l444 lab=tn11}
C {sky130_stdcells/inv_1.sym} 5200 2400 0 0 {name=xUT12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 5160 2400 0 0 {name=l445 lab=tb12}
C {devices/lab_pin.sym} 5240 2400 0 0 {name=l446 lab=tn12}
C {sky130_stdcells/inv_1.sym} 5200 2500 0 0 {name=xUT13 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 5160 2500 0 0 {name=l447 lab=tb13}
C {devices/lab_pin.sym} 5240 2500 0 0 {name=l448 lab=tn13}
C {sky130_stdcells/inv_1.sym} 5200 2600 0 0 {name=xUT14 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 5160 2600 0 0 {name=l449 lab=tb14}
C {devices/lab_pin.sym} 5240 2600 0 0 {name=l450 lab=tn14}
C {sky130_stdcells/inv_1.sym} 5200 2700 0 0 {name=xUT15 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 5160 2700 0 0 {name=l451 lab=tb15}
C {devices/lab_pin.sym} 5240 2700 0 0 {name=l452 lab=tn15}
T {Off segments are steered to vdd, not switched off. With plain off-switches a 63 -> 64 step
dipped vf by 0.2 V and IF by 6 % for 0.5 us.} 5100 1140 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4000 0 0 {name=MVF L=0.5 W=0.5 nf=1 mult=\{nvf\} model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3970 0 0 {name=l453 lab=vdd}
C {devices/lab_pin.sym} 20 4030 0 0 {name=l454 lab=xvf}
C {devices/lab_pin.sym} -20 4000 0 0 {name=l455 lab=vf}
C {devices/lab_pin.sym} 20 4000 0 0 {name=l456 lab=vdd}
T {nvf fingers (scale)} 60 3980 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4200 0 0 {name=MVFC L=1 W=0.5 nf=1 mult=\{nvf\} model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 4170 0 0 {name=l457 lab=xvf}
C {devices/lab_pin.sym} 20 4230 0 0 {name=l458 lab=vf}
C {devices/lab_pin.sym} -20 4200 0 0 {name=l459 lab=vcp}
C {devices/lab_pin.sym} 20 4200 0 0 {name=l460 lab=vdd}
T {same Vsd as every output finger} 60 4180 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 900 4100 0 0 {name=R1 W=1 L=9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 4070 0 0 {name=l461 lab=vf}
C {devices/lab_pin.sym} 900 4130 0 0 {name=l462 lab=vfp}
C {devices/lab_pin.sym} 880 4100 0 0 {name=l463 lab=vss}
T {3.3 kohm: 2 MHz at mid code} 940 4080 0 0 0.18 0.18 {}
T {cascode bias, shared with wk_idac_i and wk_iprop
16x density: unit finger Vsd 0.2 V, cascode >= 0.15 V at vring 1.35 V, ss
IF/160 rather than IF/640 keeps the 50 pF vcp node near 0.3 us.} 1880 3810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 4000 0 0 {name=MBP L=0.5 W=0.5 nf=1 mult=64 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 3970 0 0 {name=l464 lab=vdd}
C {devices/lab_pin.sym} 1920 4030 0 0 {name=l465 lab=nbc}
C {devices/lab_pin.sym} 1880 4000 0 0 {name=l466 lab=vfp}
C {devices/lab_pin.sym} 1920 4000 0 0 {name=l467 lab=vdd}
T {64 fingers: IF/160 (1.7..7 uA)} 1960 3980 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 4200 0 0 {name=MBN L=1 W=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 4170 0 0 {name=l468 lab=nbc}
C {devices/lab_pin.sym} 1920 4230 0 0 {name=l469 lab=vss}
C {devices/lab_pin.sym} 1880 4200 0 0 {name=l470 lab=nbc}
C {devices/lab_pin.sym} 1920 4200 0 0 {name=l471 lab=vss}
T {weak inversion, Vgs 0.45 V} 1960 4180 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 4400 0 0 {name=MBS L=1 W=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 4370 0 0 {name=l472 lab=vcp}
C {devices/lab_pin.sym} 1920 4430 0 0 {name=l473 lab=vss}
C {devices/lab_pin.sym} 1880 4400 0 0 {name=l474 lab=nbc}
C {devices/lab_pin.sym} 1920 4400 0 0 {name=l475 lab=vss}
T {IF/160 from the vcp diode} 1960 4380 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 4600 0 0 {name=MCD L=1 W=0.5 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 4570 0 0 {name=l476 lab=vdd}
C {devices/lab_pin.sym} 1920 4630 0 0 {name=l477 lab=vcp}
C {devices/lab_pin.sym} 1880 4600 0 0 {name=l478 lab=vcp}
C {devices/lab_pin.sym} 1920 4600 0 0 {name=l479 lab=vdd}
T {16x density} 1960 4580 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 4000 0 0 {name=MOF L=0.5 W=0.5 nf=1 mult=10240 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 3970 0 0 {name=l480 lab=vdd}
C {devices/lab_pin.sym} 2920 4030 0 0 {name=l481 lab=yf}
C {devices/lab_pin.sym} 2880 4000 0 0 {name=l482 lab=vfp}
C {devices/lab_pin.sym} 2920 4000 0 0 {name=l483 lab=vdd}
T {10240 fingers: IF/10240 each} 2960 3980 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 4200 0 0 {name=MOFC L=1 W=0.5 nf=1 mult=10240 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 4170 0 0 {name=l484 lab=yf}
C {devices/lab_pin.sym} 2920 4230 0 0 {name=l485 lab=vring}
C {devices/lab_pin.sym} 2880 4200 0 0 {name=l486 lab=vcp}
C {devices/lab_pin.sym} 2920 4200 0 0 {name=l487 lab=vdd}
T {dIF < 0.2 % over vring 0.6..1.35 V} 2960 4180 0 0 0.18 0.18 {}
