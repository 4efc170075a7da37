v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {two-stage starved ring, tails I/32} 0 -520 0 0 0.40 0.40 {}
C {devices/ipin.sym} 0 -440 0 0 {name=p1 lab=vring}
C {devices/opin.sym} 120 -440 0 0 {name=p2 lab=ph0}
C {devices/opin.sym} 240 -440 0 0 {name=p3 lab=ph90}
C {devices/opin.sym} 360 -440 0 0 {name=p4 lab=ph180}
C {devices/opin.sym} 480 -440 0 0 {name=p5 lab=ph270}
C {devices/iopin.sym} 600 -440 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 720 -440 0 0 {name=p7 lab=vss}
T {rising node charged by the top tail: f ~ I} -1100 -650 0 0 0.20 0.20 {}
T {alpha 0.97..1.04, swing 0..1.2 V} -1100 -620 0 0 0.20 0.20 {}
T {Tails are shared so that no latched or common-mode state has a static path and the ring starts from any state.} -1100 -590 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_generic_po.sym} -1300 -140 0 0 {name=RD W=6.6 L=1.65 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1300 -170 0 0 {name=l1 sig_type=std_logic lab=vsd}
C {devices/lab_pin.sym} -1300 -110 0 0 {name=l2 sig_type=std_logic lab=vss}
T {12 ohm, 0.25 squares at the least drawn length: alpha 0.90 -> 1} -1520 -80 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} -1100 -200 0 0 {name=MD L=0.5 W=4 nf=1 mult=64 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1080 -230 0 1 {name=l3 sig_type=std_logic lab=vring}
C {devices/lab_pin.sym} -1120 -200 0 0 {name=l4 sig_type=std_logic lab=vring}
C {devices/lab_pin.sym} -1080 -170 0 1 {name=l5 sig_type=std_logic lab=vsd}
C {devices/lab_pin.sym} -1080 -200 0 1 {name=l6 sig_type=std_logic lab=vss}
T {64 units: vring 0.6..0.9 V, inside the DAC compliance} -1030 -220 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} -1100 -40 0 0 {name=MNB L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1080 -70 0 1 {name=l7 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -1120 -40 0 0 {name=l8 sig_type=std_logic lab=vring}
C {devices/lab_pin.sym} -1080 -10 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1080 -40 0 1 {name=l10 sig_type=std_logic lab=vss}
T {1/64 of MD} -1030 -60 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} -1100 120 0 0 {name=MPD L=0.5 W=4 nf=1 mult=3 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1080 150 0 1 {name=l11 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -1120 120 0 0 {name=l12 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -1080 90 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1080 120 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {3 units for mobility, 6 in the tails} -1030 100 0 0 0.16 0.16 {}
T {stage 1, 2x the first sizing: the drawn ring adds 10 fF of wire a node} 0 -460 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -360 0 0 {name=MPT1 L=0.5 W=4 nf=1 mult=6 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l15 sig_type=std_logic lab=vp1}
C {devices/lab_pin.sym} -20 -360 0 0 {name=l16 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 -390 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -360 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {I/32: L=0.5 for output resistance} 70 -380 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MNT1 L=0.5 W=5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l19 sig_type=std_logic lab=vn1}
C {devices/lab_pin.sym} -20 320 0 0 {name=l20 sig_type=std_logic lab=vring}
C {devices/lab_pin.sym} 20 350 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 320 0 1 {name=l22 sig_type=std_logic lab=vss}
T {2 x 5 um: 1.25x the top tail pins the CM. Equal tails let it drift for 400 ns.} 70 300 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=MP1a L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l23 sig_type=std_logic lab=ph0}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l24 sig_type=std_logic lab=ph90}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l25 sig_type=std_logic lab=vp1}
C {devices/lab_pin.sym} 20 -160 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {weak inversion at 50 uA} 70 -180 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MN1a L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 90 0 1 {name=l27 sig_type=std_logic lab=ph0}
C {devices/lab_pin.sym} -20 120 0 0 {name=l28 sig_type=std_logic lab=ph90}
C {devices/lab_pin.sym} 20 150 0 1 {name=l29 sig_type=std_logic lab=vn1}
C {devices/lab_pin.sym} 20 120 0 1 {name=l30 sig_type=std_logic lab=vss}
T {bottom steer} 70 100 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -160 0 0 {name=MP1b L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -130 0 1 {name=l31 sig_type=std_logic lab=ph180}
C {devices/lab_pin.sym} 540 -160 0 0 {name=l32 sig_type=std_logic lab=ph270}
C {devices/lab_pin.sym} 580 -190 0 1 {name=l33 sig_type=std_logic lab=vp1}
C {devices/lab_pin.sym} 580 -160 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {weak inversion at 50 uA} 630 -180 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 120 0 0 {name=MN1b L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 90 0 1 {name=l35 sig_type=std_logic lab=ph180}
C {devices/lab_pin.sym} 540 120 0 0 {name=l36 sig_type=std_logic lab=ph270}
C {devices/lab_pin.sym} 580 150 0 1 {name=l37 sig_type=std_logic lab=vn1}
C {devices/lab_pin.sym} 580 120 0 1 {name=l38 sig_type=std_logic lab=vss}
T {bottom steer} 630 100 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -160 0 0 {name=MP1c L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 -130 0 1 {name=l39 sig_type=std_logic lab=ph0}
C {devices/lab_pin.sym} 1100 -160 0 0 {name=l40 sig_type=std_logic lab=ph180}
C {devices/lab_pin.sym} 1140 -190 0 1 {name=l41 sig_type=std_logic lab=vp1}
C {devices/lab_pin.sym} 1140 -160 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {half of main: no latch-up at ss} 1190 -180 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 120 0 0 {name=MN1c L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 90 0 1 {name=l43 sig_type=std_logic lab=ph0}
C {devices/lab_pin.sym} 1100 120 0 0 {name=l44 sig_type=std_logic lab=ph180}
C {devices/lab_pin.sym} 1140 150 0 1 {name=l45 sig_type=std_logic lab=vn1}
C {devices/lab_pin.sym} 1140 120 0 1 {name=l46 sig_type=std_logic lab=vss}
T {half of main} 1190 100 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -160 0 0 {name=MP1d L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -130 0 1 {name=l47 sig_type=std_logic lab=ph180}
C {devices/lab_pin.sym} 1660 -160 0 0 {name=l48 sig_type=std_logic lab=ph0}
C {devices/lab_pin.sym} 1700 -190 0 1 {name=l49 sig_type=std_logic lab=vp1}
C {devices/lab_pin.sym} 1700 -160 0 1 {name=l50 sig_type=std_logic lab=vdd}
T {half of main: no latch-up at ss} 1750 -180 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 120 0 0 {name=MN1d L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 90 0 1 {name=l51 sig_type=std_logic lab=ph180}
C {devices/lab_pin.sym} 1660 120 0 0 {name=l52 sig_type=std_logic lab=ph0}
C {devices/lab_pin.sym} 1700 150 0 1 {name=l53 sig_type=std_logic lab=vn1}
C {devices/lab_pin.sym} 1700 120 0 1 {name=l54 sig_type=std_logic lab=vss}
T {half of main} 1750 100 0 0 0.16 0.16 {}
T {stage 2} 2300 -460 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -360 0 0 {name=MPT2 L=0.5 W=4 nf=1 mult=6 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -330 0 1 {name=l55 sig_type=std_logic lab=vp2}
C {devices/lab_pin.sym} 2280 -360 0 0 {name=l56 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2320 -390 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2320 -360 0 1 {name=l58 sig_type=std_logic lab=vdd}
T {I/32: L=0.5 for output resistance} 2370 -380 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 320 0 0 {name=MNT2 L=0.5 W=5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 290 0 1 {name=l59 sig_type=std_logic lab=vn2}
C {devices/lab_pin.sym} 2280 320 0 0 {name=l60 sig_type=std_logic lab=vring}
C {devices/lab_pin.sym} 2320 350 0 1 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 320 0 1 {name=l62 sig_type=std_logic lab=vss}
T {2 x 5 um: 1.25x the top tail pins the CM} 2370 300 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -160 0 0 {name=MP2a L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -130 0 1 {name=l63 sig_type=std_logic lab=ph270}
C {devices/lab_pin.sym} 2280 -160 0 0 {name=l64 sig_type=std_logic lab=ph0}
C {devices/lab_pin.sym} 2320 -190 0 1 {name=l65 sig_type=std_logic lab=vp2}
C {devices/lab_pin.sym} 2320 -160 0 1 {name=l66 sig_type=std_logic lab=vdd}
T {weak inversion at 50 uA} 2370 -180 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 120 0 0 {name=MN2a L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 90 0 1 {name=l67 sig_type=std_logic lab=ph270}
C {devices/lab_pin.sym} 2280 120 0 0 {name=l68 sig_type=std_logic lab=ph0}
C {devices/lab_pin.sym} 2320 150 0 1 {name=l69 sig_type=std_logic lab=vn2}
C {devices/lab_pin.sym} 2320 120 0 1 {name=l70 sig_type=std_logic lab=vss}
T {bottom steer} 2370 100 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 2860 -160 0 0 {name=MP2b L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2880 -130 0 1 {name=l71 sig_type=std_logic lab=ph90}
C {devices/lab_pin.sym} 2840 -160 0 0 {name=l72 sig_type=std_logic lab=ph180}
C {devices/lab_pin.sym} 2880 -190 0 1 {name=l73 sig_type=std_logic lab=vp2}
C {devices/lab_pin.sym} 2880 -160 0 1 {name=l74 sig_type=std_logic lab=vdd}
T {weak inversion at 50 uA} 2930 -180 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2860 120 0 0 {name=MN2b L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2880 90 0 1 {name=l75 sig_type=std_logic lab=ph90}
C {devices/lab_pin.sym} 2840 120 0 0 {name=l76 sig_type=std_logic lab=ph180}
C {devices/lab_pin.sym} 2880 150 0 1 {name=l77 sig_type=std_logic lab=vn2}
C {devices/lab_pin.sym} 2880 120 0 1 {name=l78 sig_type=std_logic lab=vss}
T {bottom steer} 2930 100 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 3420 -160 0 0 {name=MP2c L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3440 -130 0 1 {name=l79 sig_type=std_logic lab=ph270}
C {devices/lab_pin.sym} 3400 -160 0 0 {name=l80 sig_type=std_logic lab=ph90}
C {devices/lab_pin.sym} 3440 -190 0 1 {name=l81 sig_type=std_logic lab=vp2}
C {devices/lab_pin.sym} 3440 -160 0 1 {name=l82 sig_type=std_logic lab=vdd}
T {half of main: no latch-up at ss} 3490 -180 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 3420 120 0 0 {name=MN2c L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3440 90 0 1 {name=l83 sig_type=std_logic lab=ph270}
C {devices/lab_pin.sym} 3400 120 0 0 {name=l84 sig_type=std_logic lab=ph90}
C {devices/lab_pin.sym} 3440 150 0 1 {name=l85 sig_type=std_logic lab=vn2}
C {devices/lab_pin.sym} 3440 120 0 1 {name=l86 sig_type=std_logic lab=vss}
T {half of main} 3490 100 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 3980 -160 0 0 {name=MP2d L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4000 -130 0 1 {name=l87 sig_type=std_logic lab=ph90}
C {devices/lab_pin.sym} 3960 -160 0 0 {name=l88 sig_type=std_logic lab=ph270}
C {devices/lab_pin.sym} 4000 -190 0 1 {name=l89 sig_type=std_logic lab=vp2}
C {devices/lab_pin.sym} 4000 -160 0 1 {name=l90 sig_type=std_logic lab=vdd}
T {half of main: no latch-up at ss} 4050 -180 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 3980 120 0 0 {name=MN2d L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4000 90 0 1 {name=l91 sig_type=std_logic lab=ph90}
C {devices/lab_pin.sym} 3960 120 0 0 {name=l92 sig_type=std_logic lab=ph270}
C {devices/lab_pin.sym} 4000 150 0 1 {name=l93 sig_type=std_logic lab=vn2}
C {devices/lab_pin.sym} 4000 120 0 1 {name=l94 sig_type=std_logic lab=vss}
T {half of main} 4050 100 0 0 0.16 0.16 {}
