v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -900 0 0 {name=p1 lab=ck}
C {devices/ipin.sym} 120 -900 0 0 {name=p2 lab=d}
C {devices/opin.sym} 240 -900 0 0 {name=p3 lab=q}
C {devices/iopin.sym} 360 -900 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 480 -900 0 0 {name=p5 lab=vss}
T {single-phase register for free-running clocks, loads d on the ck rise} 0 -1140 0 0 0.35 0.35 {}
T {ck low: x follows d, y precharges, qb floats} 0 -1100 0 0 0.3 0.3 {}
T {ck high: y = d, qb = not d} 0 -1070 0 0 0.3 0.3 {}
T {wk_dff without its keeper, whose long gates put 5.5 fF on q. qb floats while ck is low, so the clock must not stop for long: over 40 ns low or high, qb moved 0.27 V at most and q 1.3 mV (ss, ff, ff at 1.71 V and 85 C).} 0 -1030 0 0 0.25 0.25 {}
T {20 fF, 60 ps clock edges: clk->Q 0.12 .. 0.19 ns and to 90 % 0.23 .. 0.33 ns (ff .. ss at -40 C), setup 80 ps at ss; dfxtp_2 0.17 .. 0.39, 0.30 .. 0.53 and 100 ps} 0 -1000 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -800 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -830 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l2 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 20 -770 0 1 {name=l3 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 20 -800 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {two in series: setup 80 ps at ss} 110 -820 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -650 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -680 0 1 {name=l5 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -20 -650 0 0 {name=l6 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 20 -620 0 1 {name=l7 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 20 -650 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {matched to M1} 110 -670 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -500 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l9 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l10 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l12 sig_type=std_logic lab=vss}
T {smallest: x falls after ck, hold 20 ps at ss} 110 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -800 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -830 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -800 0 0 {name=l14 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 620 -770 0 1 {name=l15 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 620 -800 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {precharge has half a period} 710 -820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -650 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -680 0 1 {name=l17 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 580 -650 0 0 {name=l18 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 620 -620 0 1 {name=l19 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 620 -650 0 1 {name=l20 sig_type=std_logic lab=vss}
T {y falls 30 ps after ck (tt)} 710 -670 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -500 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -530 0 1 {name=l21 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l22 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 620 -470 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -500 0 1 {name=l24 sig_type=std_logic lab=vss}
T {matched to M5} 710 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -800 0 0 {name=M7 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -830 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 -800 0 0 {name=l26 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1220 -770 0 1 {name=l27 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1220 -800 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {clk->Q fall 0.19 ns at ss (0.24 with the keeper)} 1310 -820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -650 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -680 0 1 {name=l29 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1180 -650 0 0 {name=l30 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1220 -620 0 1 {name=l31 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 1220 -650 0 1 {name=l32 sig_type=std_logic lab=vss}
T {two in series: clk->Q rise 0.17 ns at ss (0.25 with the keeper)} 1310 -670 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -500 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -530 0 1 {name=l33 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 1180 -500 0 0 {name=l34 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1220 -470 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 -500 0 1 {name=l36 sig_type=std_logic lab=vss}
T {matched to M8} 1310 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -800 0 0 {name=M10 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -830 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 -800 0 0 {name=l38 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1820 -770 0 1 {name=l39 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1820 -800 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {20 fF: to 90 % 0.31 ns at ss (0.42 with the keeper)} 1910 -820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -650 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -680 0 1 {name=l41 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1780 -650 0 0 {name=l42 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1820 -620 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 -650 0 1 {name=l44 sig_type=std_logic lab=vss}
T {matched to M10} 1910 -670 0 0 0.25 0.25 {}
