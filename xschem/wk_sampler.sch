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
T {strongarm and nand latch, untrimmed: q = 1 when inp > inn} -400 -1140 0 0 0.4 0.4 {}
T {ck high evaluates, ck low precharges} -400 -1090 0 0 0.3 0.3 {}
T {input CM 1.1..1.4 V, 625 MHz, 800 ps evaluation} -400 -1060 0 0 0.3 0.3 {}
T {bench/tb_sampler.sp: 10 mV resolves in 215 ps at tt (275 ss, 165 ff), input 12 fF, 139 uW} -400 -1030 0 0 0.3 0.3 {}
T {bench/sampler_offset.sp, 30 seeds at tt: offset mean -0.8 mV, sigma 5.2 mV} -400 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -700 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -730 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -420 -700 0 0 {name=l2 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} -380 -670 0 1 {name=l3 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} -380 -700 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {W=1: sb to vdd in 100 ps} -290 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -700 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -730 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 -700 0 0 {name=l6 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 920 -670 0 1 {name=l7 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 920 -700 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {matched to M7} 1010 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -500 0 0 {name=M5 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -530 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -420 -500 0 0 {name=l10 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} -380 -470 0 1 {name=l11 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} -380 -500 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {sigma(Vt) 12 mV x0.013 = 0.2 mV at the input} -290 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -500 0 0 {name=M6 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -530 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 -500 0 0 {name=l14 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 920 -470 0 1 {name=l15 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 920 -500 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {matched to M5} 1010 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -300 0 0 {name=M3 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -330 0 1 {name=l17 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} -420 -300 0 0 {name=l18 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} -380 -270 0 1 {name=l19 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} -380 -300 0 1 {name=l20 sig_type=std_logic lab=vss}
T {sigma(Vt) 6.9 mV x0.38 = 3.7 mV for the pair} -290 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -300 0 0 {name=M4 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l21 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l22 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l23 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l24 sig_type=std_logic lab=vss}
T {matched to M3} 1010 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -100 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -130 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -420 -100 0 0 {name=l26 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} -380 -70 0 1 {name=l27 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} -380 -100 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {clears xa each cycle} -290 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l30 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l31 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {matched to M9} 1010 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 100 0 0 {name=M1 L=0.3 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 70 0 1 {name=l33 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} -420 100 0 0 {name=l34 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -380 130 0 1 {name=l35 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -380 100 0 1 {name=l36 sig_type=std_logic lab=vss}
T {1.8 um2: 4.4 mV for the pair, input 15 fF budget} -290 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=M2 L=0.3 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 1 {name=l37 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 880 100 0 0 {name=l38 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 920 130 0 1 {name=l39 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 920 100 0 1 {name=l40 sig_type=std_logic lab=vss}
T {matched to M1} 1010 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 300 0 0 {name=M0 L=0.15 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 270 0 1 {name=l41 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 230 300 0 0 {name=l42 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 270 330 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 270 300 0 1 {name=l44 sig_type=std_logic lab=vss}
T {CM drop in 50 ps. W 5..7 at L 0.15 is avoided because that model bin fails at ff, -40 C.} 360 280 0 0 0.25 0.25 {}
T {output buffers} -400 420 0 0 0.3 0.3 {}
T {nand sr latch} -400 450 0 0 0.3 0.3 {}
T {M27, M28 pull q and qb straight from r and s, so q falls one gate after the strongarm} -400 1560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 520 0 0 {name=M11 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 490 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -420 520 0 0 {name=l46 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} -380 550 0 1 {name=l47 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} -380 520 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {sole load on sb (2.5 fF): no hysteresis} -290 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 620 0 0 {name=M12 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 590 0 1 {name=l49 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} -420 620 0 0 {name=l50 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} -380 650 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -380 620 0 1 {name=l52 sig_type=std_logic lab=vss}
T {trip 0.85 V, below the 1.0 V dip at 10 mV} -290 600 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 760 0 0 {name=M13 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 730 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -420 760 0 0 {name=l54 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} -380 790 0 1 {name=l55 sig_type=std_logic lab=sl}
C {devices/lab_pin.sym} -380 760 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {drives M15, M18} -290 740 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 860 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 830 0 1 {name=l57 sig_type=std_logic lab=sl}
C {devices/lab_pin.sym} -420 860 0 0 {name=l58 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} -380 890 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -380 860 0 1 {name=l60 sig_type=std_logic lab=vss}
T {trip near mid-rail} -290 840 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 1000 0 0 {name=M15 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 970 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -420 1000 0 0 {name=l62 sig_type=std_logic lab=sl}
C {devices/lab_pin.sym} -380 1030 0 1 {name=l63 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} -380 1000 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {sets q} -290 980 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 1100 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 1070 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -420 1100 0 0 {name=l66 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} -380 1130 0 1 {name=l67 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} -380 1100 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {weak so M27 wins} -290 1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 1240 0 0 {name=M17 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 1210 0 1 {name=l69 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} -420 1240 0 0 {name=l70 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} -380 1270 0 1 {name=l71 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} -380 1240 0 1 {name=l72 sig_type=std_logic lab=vss}
T {nand stack} -290 1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 1340 0 0 {name=M18 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 1310 0 1 {name=l73 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} -420 1340 0 0 {name=l74 sig_type=std_logic lab=sl}
C {devices/lab_pin.sym} -380 1370 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -380 1340 0 1 {name=l76 sig_type=std_logic lab=vss}
T {nand stack} -290 1320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 1480 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 1450 0 1 {name=l77 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} -420 1480 0 0 {name=l78 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} -380 1510 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -380 1480 0 1 {name=l80 sig_type=std_logic lab=vss}
T {q straight from r} -290 1460 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 520 0 0 {name=M19 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 490 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 520 0 0 {name=l82 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 920 550 0 1 {name=l83 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 920 520 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {matched to M11} 1010 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 620 0 0 {name=M20 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 590 0 1 {name=l85 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 880 620 0 0 {name=l86 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 920 650 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 620 0 1 {name=l88 sig_type=std_logic lab=vss}
T {matched to M12} 1010 600 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 760 0 0 {name=M21 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 730 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 760 0 0 {name=l90 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 920 790 0 1 {name=l91 sig_type=std_logic lab=rl}
C {devices/lab_pin.sym} 920 760 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {matched to M13} 1010 740 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 860 0 0 {name=M22 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 830 0 1 {name=l93 sig_type=std_logic lab=rl}
C {devices/lab_pin.sym} 880 860 0 0 {name=l94 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 920 890 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 860 0 1 {name=l96 sig_type=std_logic lab=vss}
T {matched to M14} 1010 840 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1000 0 0 {name=M23 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 970 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l98 sig_type=std_logic lab=rl}
C {devices/lab_pin.sym} 920 1030 0 1 {name=l99 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 920 1000 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {matched to M15} 1010 980 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1100 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1070 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 1100 0 0 {name=l102 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 920 1130 0 1 {name=l103 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 920 1100 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {matched to M16} 1010 1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1240 0 0 {name=M25 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1210 0 1 {name=l105 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 880 1240 0 0 {name=l106 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 920 1270 0 1 {name=l107 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 920 1240 0 1 {name=l108 sig_type=std_logic lab=vss}
T {matched to M17} 1010 1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1340 0 0 {name=M26 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1310 0 1 {name=l109 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 880 1340 0 0 {name=l110 sig_type=std_logic lab=rl}
C {devices/lab_pin.sym} 920 1370 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 1340 0 1 {name=l112 sig_type=std_logic lab=vss}
T {matched to M18} 1010 1320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1480 0 0 {name=M28 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1450 0 1 {name=l113 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 880 1480 0 0 {name=l114 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 920 1510 0 1 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 1480 0 1 {name=l116 sig_type=std_logic lab=vss}
T {matched to M27} 1010 1460 0 0 0.25 0.25 {}
