v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -500 0 0 {name=p1 lab=iref}
C {devices/opin.sym} 100 -500 0 0 {name=p2 lab=ibctle}
C {devices/opin.sym} 200 -500 0 0 {name=p3 lab=ibdac}
C {devices/opin.sym} 300 -500 0 0 {name=p4 lab=ibcfd}
C {devices/iopin.sym} 400 -500 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 500 -500 0 0 {name=p6 lab=vss}
T {bias: 85 uA, 0.15 mW at 1.8 V (budget 0.2 mW)
L=2 keeps the copies within 1 % over 0.5..0.9 V} 0 -420 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN0 L=2 W=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=iref}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=iref}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {4 fingers: 20 uA, Vgs 0.65 V} 60 -20 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MN1 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 0 {name=l5 lab=pb}
C {devices/lab_pin.sym} 20 280 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} -20 250 0 0 {name=l7 lab=iref}
C {devices/lab_pin.sym} 20 250 0 0 {name=l8 lab=vss}
T {1 finger: 5 uA} 60 230 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP0 L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 620 30 0 0 {name=l10 lab=pb}
C {devices/lab_pin.sym} 580 0 0 0 {name=l11 lab=pb}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
T {pmos diode, 1 finger} 660 -20 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 250 0 0 {name=MP1 L=2 W=2 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 220 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 620 280 0 0 {name=l14 lab=ibctle}
C {devices/lab_pin.sym} 580 250 0 0 {name=l15 lab=pb}
C {devices/lab_pin.sym} 620 250 0 0 {name=l16 lab=vdd}
T {4 fingers: 20 uA, Vsd >= 0.8 V} 660 230 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 500 0 0 {name=MP2 L=2 W=2 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 620 530 0 0 {name=l18 lab=ibdac}
C {devices/lab_pin.sym} 580 500 0 0 {name=l19 lab=pb}
C {devices/lab_pin.sym} 620 500 0 0 {name=l20 lab=vdd}
T {4 fingers: 20 uA, Vsd >= 0.8 V} 660 480 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 750 0 0 {name=MP3 L=2 W=2 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 720 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 620 780 0 0 {name=l22 lab=ibcfd}
C {devices/lab_pin.sym} 580 750 0 0 {name=l23 lab=pb}
C {devices/lab_pin.sym} 620 750 0 0 {name=l24 lab=vdd}
T {4 fingers: 20 uA, Vsd >= 0.8 V} 660 730 0 0 0.18 0.18 {}
