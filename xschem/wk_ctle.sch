v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {ctle} -400 -820 0 0 0.35 0.35 {}
T {figures from bench/tb_ctle.sp at tt, input CM 1.2 V, 90 fF a side} -400 -780 0 0 0.25 0.25 {}
C {devices/ipin.sym} -380 -720 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -270 -720 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -160 -720 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -50 -720 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} 60 -720 0 0 {name=p5 lab=ibias}
C {devices/iopin.sym} 170 -720 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 280 -720 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -200 -520 0 0 {name=R1 W=1.41 L=1.48 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -200 -550 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -200 -490 0 0 {name=l2 lab=outn}
C {devices/lab_pin.sym} -220 -520 0 0 {name=l3 lab=vss}
T {620 ohm: out CM 1.24 V, pole 1.7 GHz} 700 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -520 0 0 {name=R2 W=1.41 L=1.48 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -550 0 0 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 300 -490 0 0 {name=l5 lab=outp}
C {devices/lab_pin.sym} 280 -520 0 0 {name=l6 lab=vss}
T {matched to R1} 700 -505 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -220 -340 0 0 {name=M1 L=0.15 W=50 nf=10 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -200 -370 0 1 {name=l7 lab=outn}
C {devices/lab_pin.sym} -240 -340 0 0 {name=l8 lab=inp}
C {devices/lab_pin.sym} -200 -310 0 1 {name=l9 lab=sp}
C {devices/lab_pin.sym} -200 -340 0 1 {name=l10 lab=vss}
T {lvt, gm 12.6 mS, gm.RL = 7.8: sources 0.46 V (0.38 V at ss)} 700 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 -340 0 0 {name=M2 L=0.15 W=50 nf=10 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 300 -370 0 1 {name=l11 lab=outp}
C {devices/lab_pin.sym} 260 -340 0 0 {name=l12 lab=inn}
C {devices/lab_pin.sym} 300 -310 0 1 {name=l13 lab=sn}
C {devices/lab_pin.sym} 300 -340 0 1 {name=l14 lab=vss}
T {matched to M1} 700 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -200 0 0 {name=R3 W=1.41 L=3.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l15 lab=sp}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l16 lab=sn}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l17 lab=vss}
T {Rs = 970 ohm: DC gain -0.4 dB} 700 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -60 0 0 {name=C1 W=12.5 L=12.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -90 0 0 {name=l18 lab=sp}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l19 lab=sn}
T {Cs = 0.64 pF: zero 256 MHz, boost 6.9 dB (5.2 at ff)} 700 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 60 0 0 {name=C2 W=12.5 L=12.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 30 0 0 {name=l20 lab=sn}
C {devices/lab_pin.sym} 0 90 0 0 {name=l21 lab=sp}
T {plates swapped for equal load} 700 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -220 200 0 0 {name=M3 L=0.5 W=4 nf=2 mult=25 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -200 170 0 1 {name=l22 lab=sp}
C {devices/lab_pin.sym} -240 200 0 0 {name=l23 lab=ibias}
C {devices/lab_pin.sym} -200 230 0 1 {name=l24 lab=vss}
C {devices/lab_pin.sym} -200 200 0 1 {name=l25 lab=vss}
T {25 x the diode: 0.9 mA, Vdsat 0.17 V (0.19 at ss)} 700 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 200 0 0 {name=M4 L=0.5 W=4 nf=2 mult=25 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 170 0 1 {name=l26 lab=sn}
C {devices/lab_pin.sym} 260 200 0 0 {name=l27 lab=ibias}
C {devices/lab_pin.sym} 300 230 0 1 {name=l28 lab=vss}
C {devices/lab_pin.sym} 300 200 0 1 {name=l29 lab=vss}
T {matched to M3} 700 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -220 420 0 0 {name=M5 L=0.5 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -200 390 0 1 {name=l30 lab=ibias}
C {devices/lab_pin.sym} -240 420 0 0 {name=l31 lab=ibias}
C {devices/lab_pin.sym} -200 450 0 1 {name=l32 lab=vss}
C {devices/lab_pin.sym} -200 420 0 1 {name=l33 lab=vss}
T {36 uA: 20 from ibias, 16 from R4} 700 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 280 420 0 0 {name=R4 W=0.69 L=115 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 390 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 280 450 0 0 {name=l35 lab=ibias}
C {devices/lab_pin.sym} 260 420 0 0 {name=l36 lab=vss}
T {60 k, 16 uA: out CM 1.1..1.4 V at ss and ff. A fixed 20 uA tail alone would give 1.05 V at ss and 1.45 V at ff.} 700 435 0 0 0.2 0.2 {}
