v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -900 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -280 -900 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -160 -900 0 0 {name=p3 lab=ck}
C {devices/opin.sym} -40 -900 0 0 {name=p4 lab=q}
C {devices/opin.sym} 80 -900 0 0 {name=p5 lab=qb}
C {devices/iopin.sym} 200 -900 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 320 -900 0 0 {name=p7 lab=vss}
T {wk_sampler: StrongARM comparator + NAND SR latch, untrimmed. q = 1 when inp > inn.} -400 -1140 0 0 0.4 0.4 {}
T {ck high: evaluate (NMOS tail on). ck low: precharge sb, rb, xa, xb to vdd; the latch holds q, qb.} -400 -1090 0 0 0.3 0.3 {}
T {Input CM 1.1..1.4 V, eye 100..250 mVppd, 625 MHz clock, 800 ps evaluation; four instances on the CTLE.} -400 -1060 0 0 0.3 0.3 {}
T {bench/tb_sampler.sp: 10 mV resolves (ck rise to q 50 %) in 215 ps at tt, 275 ps at ss, 165 ps at ff; input 12 fF (mean of 16 on, 9 in precharge); 139 uW at tt.} -400 -1030 0 0 0.3 0.3 {}
T {bench/sampler_offset.sp, 30 mismatch seeds at tt: offset mean -0.8 mV, sigma 5.2 mV (mean +- 3 sigma within -16.5..+14.8 mV).} -400 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -700 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -730 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -420 -700 0 0 {name=l2 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} -380 -670 0 1 {name=l3 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} -380 -700 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {M7: W=1: restores sb to vdd within ~100 ps of ck low; small, its drain loads sb} -290 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -700 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -730 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 -700 0 0 {name=l6 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 920 -670 0 1 {name=l7 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 920 -700 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {M8: twin of M7} 1010 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -500 0 0 {name=M5 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -530 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -420 -500 0 0 {name=l10 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} -380 -470 0 1 {name=l11 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} -380 -500 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {M5: W=1.5 L=0.15: pulls the losing side back to vdd; sigma(Vt) 12 mV reaches the input x0.013 (0.2 mV)} -290 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -500 0 0 {name=M6 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -530 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 -500 0 0 {name=l14 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 920 -470 0 1 {name=l15 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 920 -500 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {M6: twin of M5} 1010 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -300 0 0 {name=M3 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -330 0 1 {name=l17 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} -420 -300 0 0 {name=l18 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} -380 -270 0 1 {name=l19 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} -380 -300 0 1 {name=l20 sig_type=std_logic lab=vss}
T {M3: W=4 L=0.15: regeneration gm; sigma(Vt) 6.9 mV reaches the input x0.38, 3.7 mV for the pair (second after M1, M2); L 0.15 keeps tau short} -290 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -300 0 0 {name=M4 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l21 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l22 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l23 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l24 sig_type=std_logic lab=vss}
T {M4: twin of M3} 1010 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -100 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -130 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -420 -100 0 0 {name=l26 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} -380 -70 0 1 {name=l27 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} -380 -100 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {M9: W=0.42: precharges xa, so no charge of the last decision is left} -290 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l30 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l31 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {M10: twin of M9} 1010 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 100 0 0 {name=M1 L=0.3 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 70 0 1 {name=l33 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} -420 100 0 0 {name=l34 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -380 130 0 1 {name=l35 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -380 100 0 1 {name=l36 sig_type=std_logic lab=vss}
T {M1: W=6 L=0.3 nf=2, 1.8 um2 (Pelgrom): sigma(Vt) 3.1 mV a device, 4.4 mV for the pair; more area would break the 15 fF input budget (16 fF on, 9 fF in precharge)} -290 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=M2 L=0.3 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 1 {name=l37 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 880 100 0 0 {name=l38 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 920 130 0 1 {name=l39 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 920 100 0 1 {name=l40 sig_type=std_logic lab=vss}
T {M2: twin of M1} 1010 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 300 0 0 {name=M0 L=0.15 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 270 0 1 {name=l41 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 230 300 0 0 {name=l42 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 270 330 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 270 300 0 1 {name=l44 sig_type=std_logic lab=vss}
T {M0: W=8 nf=4 L=0.15: drops the common mode in ~50 ps so regeneration starts early; W 5..7 at L 0.15 avoided (that kit model bin fails at ff, -40 C)} 360 280 0 0 0.25 0.25 {}
T {Buffers: sb -> s -> sl, rb -> r -> rl. Each first inverter starts every evaluation from the same state (sb, rb precharged high), so the latch state never loads sb, rb.} -400 420 0 0 0.3 0.3 {}
T {NAND SR latch in own transistors: q = nand(sl, qb), qb = nand(rl, q); sl low sets q, rl low resets, both high (precharge) holds.} -400 450 0 0 0.3 0.3 {}
T {M27, M28 assist the NAND latch: r pulls q down and s pulls qb down directly, so q falls one gate after the StrongARM; q changes once an evaluation.} -400 1560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 520 0 0 {name=M11 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 490 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -420 520 0 0 {name=l46 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} -380 550 0 1 {name=l47 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} -380 520 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {M11: W=1.26: inverter sb -> s, the only load on sb (~2.5 fF); it starts every evaluation at s = 0, so q never loads sb (no hysteresis)} -290 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 620 0 0 {name=M12 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 590 0 1 {name=l49 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} -420 620 0 0 {name=l50 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} -380 650 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -380 620 0 1 {name=l52 sig_type=std_logic lab=vss}
T {M12: W=0.64: with M11, trip point ~0.85 V, below the losing side's dip (~1.0 V with 10 mV)} -290 600 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 760 0 0 {name=M13 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 730 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -420 760 0 0 {name=l54 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} -380 790 0 1 {name=l55 sig_type=std_logic lab=sl}
C {devices/lab_pin.sym} -380 760 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {M13: W=1.68: s -> sl, drives M15 and M18} -290 740 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 860 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 830 0 1 {name=l57 sig_type=std_logic lab=sl}
C {devices/lab_pin.sym} -420 860 0 0 {name=l58 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} -380 890 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -380 860 0 1 {name=l60 sig_type=std_logic lab=vss}
T {M14: W=0.84: with M13, trip point near mid-rail} -290 840 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 1000 0 0 {name=M15 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 970 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -420 1000 0 0 {name=l62 sig_type=std_logic lab=sl}
C {devices/lab_pin.sym} -380 1030 0 1 {name=l63 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} -380 1000 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {M15: W=2: sets q one gate after sl falls} -290 980 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 1100 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 1070 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -420 1100 0 0 {name=l66 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} -380 1130 0 1 {name=l67 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} -380 1100 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {M16: W=0.42: holds q = 1 through precharge; weak so M27 wins at once} -290 1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 1240 0 0 {name=M17 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 1210 0 1 {name=l69 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} -420 1240 0 0 {name=l70 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} -380 1270 0 1 {name=l71 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} -380 1240 0 1 {name=l72 sig_type=std_logic lab=vss}
T {M17: W=0.64: NAND stack, holds q = 0 through precharge} -290 1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 1340 0 0 {name=M18 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 1310 0 1 {name=l73 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} -420 1340 0 0 {name=l74 sig_type=std_logic lab=sl}
C {devices/lab_pin.sym} -380 1370 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -380 1340 0 1 {name=l76 sig_type=std_logic lab=vss}
T {M18: W=0.64: NAND stack, bottom device on sl} -290 1320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 1480 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 1450 0 1 {name=l77 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} -420 1480 0 0 {name=l78 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} -380 1510 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -380 1480 0 1 {name=l80 sig_type=std_logic lab=vss}
T {M27: W=1: pulls q down straight from r, so q falls one gate after the StrongARM, not after qb} -290 1460 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 520 0 0 {name=M19 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 490 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 520 0 0 {name=l82 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 920 550 0 1 {name=l83 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 920 520 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {M19: twin of M11} 1010 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 620 0 0 {name=M20 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 590 0 1 {name=l85 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 880 620 0 0 {name=l86 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 920 650 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 620 0 1 {name=l88 sig_type=std_logic lab=vss}
T {M20: twin of M12} 1010 600 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 760 0 0 {name=M21 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 730 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 760 0 0 {name=l90 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 920 790 0 1 {name=l91 sig_type=std_logic lab=rl}
C {devices/lab_pin.sym} 920 760 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {M21: twin of M13} 1010 740 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 860 0 0 {name=M22 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 830 0 1 {name=l93 sig_type=std_logic lab=rl}
C {devices/lab_pin.sym} 880 860 0 0 {name=l94 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 920 890 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 860 0 1 {name=l96 sig_type=std_logic lab=vss}
T {M22: twin of M14} 1010 840 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1000 0 0 {name=M23 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 970 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l98 sig_type=std_logic lab=rl}
C {devices/lab_pin.sym} 920 1030 0 1 {name=l99 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 920 1000 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {M23: twin of M15} 1010 980 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1100 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1070 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 1100 0 0 {name=l102 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 920 1130 0 1 {name=l103 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 920 1100 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {M24: twin of M16} 1010 1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1240 0 0 {name=M25 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1210 0 1 {name=l105 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 880 1240 0 0 {name=l106 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 920 1270 0 1 {name=l107 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 920 1240 0 1 {name=l108 sig_type=std_logic lab=vss}
T {M25: twin of M17} 1010 1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1340 0 0 {name=M26 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1310 0 1 {name=l109 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 880 1340 0 0 {name=l110 sig_type=std_logic lab=rl}
C {devices/lab_pin.sym} 920 1370 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 1340 0 1 {name=l112 sig_type=std_logic lab=vss}
T {M26: twin of M18} 1010 1320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1480 0 0 {name=M28 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1450 0 1 {name=l113 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 880 1480 0 0 {name=l114 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 920 1510 0 1 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 1480 0 1 {name=l116 sig_type=std_logic lab=vss}
T {M28: twin of M27} 1010 1460 0 0 0.25 0.25 {}
