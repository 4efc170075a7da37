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
T {single-phase latch, transparent while ck is high} 0 -1140 0 0 0.35 0.35 {}
T {ck low: s can only rise and q floats, so q holds} 0 -1100 0 0 0.3 0.3 {}
T {s and q float while ck is low, so the clock must not stop for long: over 40 ns low, q moved 57 mV at most (ss, ff, ff at 1.71 V and 85 C).} 0 -1060 0 0 0.25 0.25 {}
T {The clocked devices sit next to s and q, so a change of d or s while ck is low shares no charge with them.} 0 -1030 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -800 0 0 {name=M1 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -830 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l2 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 20 -770 0 1 {name=l3 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 20 -800 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {d->q fall 0.19 ns at ss} 110 -820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -650 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -680 0 1 {name=l5 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} -20 -650 0 0 {name=l6 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 20 -620 0 1 {name=l7 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 20 -650 0 1 {name=l8 sig_type=std_logic lab=vss}
T {clock pin 1.25 fF, kit latch 1.30 (ss)} 110 -670 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -500 0 0 {name=M3 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l9 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l10 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l12 sig_type=std_logic lab=vss}
T {ck->q rise 0.19 ns at ss, kit latch 0.41} 110 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -800 0 0 {name=M4 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -830 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -800 0 0 {name=l14 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 620 -770 0 1 {name=l15 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 620 -800 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {15 fF: d->q rise 0.20 ns at ss} 710 -820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -650 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -680 0 1 {name=l17 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 580 -650 0 0 {name=l18 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 620 -620 0 1 {name=l19 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 620 -650 0 1 {name=l20 sig_type=std_logic lab=vss}
T {ck->q fall 0.12 ns at ss, kit latch 0.30} 710 -670 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -500 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -530 0 1 {name=l21 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l22 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 620 -470 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -500 0 1 {name=l24 sig_type=std_logic lab=vss}
T {matched to M5} 710 -520 0 0 0.25 0.25 {}
