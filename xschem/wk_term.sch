v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {line termination} -400 -620 0 0 0.35 0.35 {}
T {figures from bench/tb_frontend.sp at tt} -400 -580 0 0 0.25 0.25 {}
C {devices/iopin.sym} -380 -520 0 0 {name=p1 lab=rxp}
C {devices/iopin.sym} -260 -520 0 0 {name=p2 lab=rxn}
C {devices/opin.sym} -140 -520 0 0 {name=p3 lab=vtt}
C {devices/iopin.sym} -20 -520 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 100 -520 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/res_generic_po.sym} -300 -300 0 0 {name=R1 W=4 L=4.2 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 -330 0 0 {name=l1 lab=rxp}
C {devices/lab_pin.sym} -300 -270 0 0 {name=l2 lab=vtt}
T {48.2 ohm/sq x 4.2/4.06 = 50 ohm, 4 um for 4 mA peak. The kit's res_generic_po has no head term, so DC reads 51.3 ohm.} 700 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} -300 -100 0 0 {name=R2 W=4 L=4.2 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 -130 0 0 {name=l3 lab=rxn}
C {devices/lab_pin.sym} -300 -70 0 0 {name=l4 lab=vtt}
T {matched to R1} 700 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 400 -380 0 0 {name=R3 W=1.41 L=8.1 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -410 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 400 -350 0 0 {name=l6 lab=vtt}
C {devices/lab_pin.sym} 380 -380 0 0 {name=l7 lab=vss}
T {12 k: 36 k divider, 50 uA, 90 uW} 700 -365 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 400 -200 0 0 {name=R4 W=1.41 L=8.1 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -230 0 0 {name=l8 lab=vtt}
C {devices/lab_pin.sym} 400 -170 0 0 {name=l9 lab=vmid}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l10 lab=vss}
T {VTT = 2/3 vdd by ratio} 700 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 400 -60 0 0 {name=R5 W=1.41 L=8.1 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -90 0 0 {name=l11 lab=vmid}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l12 lab=vss}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l13 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 140 0 0 {name=C1 W=30 L=30 MF=3 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} -300 110 0 0 {name=l14 lab=vtt}
C {devices/lab_pin.sym} -300 170 0 0 {name=l15 lab=vss}
T {5.4 pF: VTT pole 3.7 MHz} 700 130 0 0 0.2 0.2 {}
