v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -1500 0 0 {name=p1 lab=ck0}
C {devices/ipin.sym} 120 -1500 0 0 {name=p2 lab=ck90}
C {devices/ipin.sym} 240 -1500 0 0 {name=p3 lab=ck180}
C {devices/ipin.sym} 360 -1500 0 0 {name=p4 lab=ck270}
C {devices/ipin.sym} 480 -1500 0 0 {name=p5 lab=acq_en}
C {devices/opin.sym} 600 -1500 0 0 {name=p6 lab=ck45}
C {devices/opin.sym} 720 -1500 0 0 {name=p7 lab=ck225}
C {devices/iopin.sym} 840 -1500 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} 960 -1500 0 0 {name=p9 lab=vss}
T {acquisition clocks} 0 -1700 0 0 0.35 0.35 {}
T {ck0 rise delayed until the ck45 rise sits midway between ck0 and ck90} 0 -1660 0 0 0.25 0.25 {}
T {matched gates: buffer delays cancel} 0 -1630 0 0 0.25 0.25 {}
T {acq_en = 0 presets vc to vdd, so a restart locks from the early side.} 0 -1600 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1350 0 0 {name=MPE L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -1320 0 1 {name=l1 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -20 -1350 0 0 {name=l2 sig_type=std_logic lab=acq_en}
C {devices/lab_pin.sym} 20 -1380 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -1350 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1220 0 0 {name=MNE L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -1250 0 1 {name=l5 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -20 -1220 0 0 {name=l6 sig_type=std_logic lab=acq_en}
C {devices/lab_pin.sym} 20 -1190 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -1220 0 1 {name=l8 sig_type=std_logic lab=vss}
T {shared enable} 70 -1240 0 0 0.16 0.16 {}
T {ck45: edge ck0, locked between ck0 and ck90} 0 -1080 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -870 0 0 {name=MPA_45 L=0.15 W=3.36 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -840 0 1 {name=l13 sig_type=std_logic lab=n145}
C {devices/lab_pin.sym} -20 -870 0 0 {name=l14 sig_type=std_logic lab=ck0}
C {devices/lab_pin.sym} 20 -900 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -870 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -740 0 0 {name=MNA_45 L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -770 0 1 {name=l17 sig_type=std_logic lab=na45}
C {devices/lab_pin.sym} -20 -740 0 0 {name=l18 sig_type=std_logic lab=ck0}
C {devices/lab_pin.sym} 20 -710 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -740 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -610 0 0 {name=MNS_45 L=0.15 W=3.36 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -640 0 1 {name=l21 sig_type=std_logic lab=n145}
C {devices/lab_pin.sym} -20 -610 0 0 {name=l22 sig_type=std_logic lab=vg45}
C {devices/lab_pin.sym} 20 -580 0 1 {name=l23 sig_type=std_logic lab=na45}
C {devices/lab_pin.sym} 20 -610 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -1000 0 0 {name=MPO_45 L=0.15 W=3.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -970 0 1 {name=l45 sig_type=std_logic lab=ck45}
C {devices/lab_pin.sym} 580 -1000 0 0 {name=l46 sig_type=std_logic lab=n145}
C {devices/lab_pin.sym} 620 -1030 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -1000 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {80 / 45 ps edges into 35 fF} 670 -1020 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -870 0 0 {name=MNO_45 L=0.15 W=1.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -900 0 1 {name=l49 sig_type=std_logic lab=ck45}
C {devices/lab_pin.sym} 580 -870 0 0 {name=l50 sig_type=std_logic lab=n145}
C {devices/lab_pin.sym} 620 -840 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -870 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MPR_45 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l53 sig_type=std_logic lab=vc45}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l54 sig_type=std_logic lab=acq_en}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {vc preset} 70 -420 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -270 0 0 {name=MNT_45 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l57 sig_type=std_logic lab=vg45}
C {devices/lab_pin.sym} -20 -270 0 0 {name=l58 sig_type=std_logic lab=acq_en}
C {devices/lab_pin.sym} 20 -240 0 1 {name=l59 sig_type=std_logic lab=vc45}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -140 0 0 {name=MPT_45 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l61 sig_type=std_logic lab=vg45}
C {devices/lab_pin.sym} -20 -140 0 0 {name=l62 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l63 sig_type=std_logic lab=vc45}
C {devices/lab_pin.sym} 20 -140 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -10 0 0 {name=MNG_45 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -40 0 1 {name=l65 sig_type=std_logic lab=vg45}
C {devices/lab_pin.sym} -20 -10 0 0 {name=l66 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 20 20 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l68 sig_type=std_logic lab=vss}
T {starve off} 70 -30 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPGaa_45 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l89 sig_type=std_logic lab=ha45}
C {devices/lab_pin.sym} -20 200 0 0 {name=l90 sig_type=std_logic lab=ck0}
C {devices/lab_pin.sym} 20 170 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 200 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 150 200 0 0 {name=MPGab_45 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 230 0 1 {name=l93 sig_type=std_logic lab=ha45}
C {devices/lab_pin.sym} 130 200 0 0 {name=l94 sig_type=std_logic lab=acq_en}
C {devices/lab_pin.sym} 170 170 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 170 200 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 330 0 0 {name=MNGaa_45 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 300 0 1 {name=l97 sig_type=std_logic lab=ha45}
C {devices/lab_pin.sym} -20 330 0 0 {name=l98 sig_type=std_logic lab=ck0}
C {devices/lab_pin.sym} 20 360 0 1 {name=l99 sig_type=std_logic lab=gam45}
C {devices/lab_pin.sym} 20 330 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 150 330 0 0 {name=MNGab_45 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 300 0 1 {name=l101 sig_type=std_logic lab=gam45}
C {devices/lab_pin.sym} 130 330 0 0 {name=l102 sig_type=std_logic lab=acq_en}
C {devices/lab_pin.sym} 170 360 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 170 330 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 350 200 0 0 {name=MPIa_45 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 370 230 0 1 {name=l105 sig_type=std_logic lab=sa45}
C {devices/lab_pin.sym} 330 200 0 0 {name=l106 sig_type=std_logic lab=ha45}
C {devices/lab_pin.sym} 370 170 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 370 200 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 350 330 0 0 {name=MNIa_45 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 370 300 0 1 {name=l109 sig_type=std_logic lab=sa45}
C {devices/lab_pin.sym} 330 330 0 0 {name=l110 sig_type=std_logic lab=ha45}
C {devices/lab_pin.sym} 370 360 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 370 330 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MPGba_45 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 1 {name=l113 sig_type=std_logic lab=ob45}
C {devices/lab_pin.sym} 580 200 0 0 {name=l114 sig_type=std_logic lab=ck45}
C {devices/lab_pin.sym} 620 170 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 200 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 750 200 0 0 {name=MPGbb_45 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 230 0 1 {name=l117 sig_type=std_logic lab=ob45}
C {devices/lab_pin.sym} 730 200 0 0 {name=l118 sig_type=std_logic lab=acq_en}
C {devices/lab_pin.sym} 770 170 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 770 200 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 330 0 0 {name=MNGba_45 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 300 0 1 {name=l121 sig_type=std_logic lab=ob45}
C {devices/lab_pin.sym} 580 330 0 0 {name=l122 sig_type=std_logic lab=ck45}
C {devices/lab_pin.sym} 620 360 0 1 {name=l123 sig_type=std_logic lab=gbm45}
C {devices/lab_pin.sym} 620 330 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 750 330 0 0 {name=MNGbb_45 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 300 0 1 {name=l125 sig_type=std_logic lab=gbm45}
C {devices/lab_pin.sym} 730 330 0 0 {name=l126 sig_type=std_logic lab=acq_en}
C {devices/lab_pin.sym} 770 360 0 1 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 770 330 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MPGca_45 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 530 0 1 {name=l129 sig_type=std_logic lab=hq45}
C {devices/lab_pin.sym} -20 500 0 0 {name=l130 sig_type=std_logic lab=ck45}
C {devices/lab_pin.sym} 20 470 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 500 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 150 500 0 0 {name=MPGcb_45 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 530 0 1 {name=l133 sig_type=std_logic lab=hq45}
C {devices/lab_pin.sym} 130 500 0 0 {name=l134 sig_type=std_logic lab=acq_en}
C {devices/lab_pin.sym} 170 470 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 170 500 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 630 0 0 {name=MNGca_45 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 600 0 1 {name=l137 sig_type=std_logic lab=hq45}
C {devices/lab_pin.sym} -20 630 0 0 {name=l138 sig_type=std_logic lab=ck45}
C {devices/lab_pin.sym} 20 660 0 1 {name=l139 sig_type=std_logic lab=gcm45}
C {devices/lab_pin.sym} 20 630 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 150 630 0 0 {name=MNGcb_45 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 600 0 1 {name=l141 sig_type=std_logic lab=gcm45}
C {devices/lab_pin.sym} 130 630 0 0 {name=l142 sig_type=std_logic lab=acq_en}
C {devices/lab_pin.sym} 170 660 0 1 {name=l143 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 170 630 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 350 500 0 0 {name=MPIc_45 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 370 530 0 1 {name=l145 sig_type=std_logic lab=sq45}
C {devices/lab_pin.sym} 330 500 0 0 {name=l146 sig_type=std_logic lab=hq45}
C {devices/lab_pin.sym} 370 470 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 370 500 0 1 {name=l148 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 350 630 0 0 {name=MNIc_45 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 370 600 0 1 {name=l149 sig_type=std_logic lab=sq45}
C {devices/lab_pin.sym} 330 630 0 0 {name=l150 sig_type=std_logic lab=hq45}
C {devices/lab_pin.sym} 370 660 0 1 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 370 630 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 500 0 0 {name=MPGda_45 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 530 0 1 {name=l153 sig_type=std_logic lab=rb45}
C {devices/lab_pin.sym} 580 500 0 0 {name=l154 sig_type=std_logic lab=ck90}
C {devices/lab_pin.sym} 620 470 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 500 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 750 500 0 0 {name=MPGdb_45 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 530 0 1 {name=l157 sig_type=std_logic lab=rb45}
C {devices/lab_pin.sym} 730 500 0 0 {name=l158 sig_type=std_logic lab=acq_en}
C {devices/lab_pin.sym} 770 470 0 1 {name=l159 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 770 500 0 1 {name=l160 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 630 0 0 {name=MNGda_45 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 600 0 1 {name=l161 sig_type=std_logic lab=rb45}
C {devices/lab_pin.sym} 580 630 0 0 {name=l162 sig_type=std_logic lab=ck90}
C {devices/lab_pin.sym} 620 660 0 1 {name=l163 sig_type=std_logic lab=gdm45}
C {devices/lab_pin.sym} 620 630 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 750 630 0 0 {name=MNGdb_45 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 600 0 1 {name=l165 sig_type=std_logic lab=gdm45}
C {devices/lab_pin.sym} 730 630 0 0 {name=l166 sig_type=std_logic lab=acq_en}
C {devices/lab_pin.sym} 770 660 0 1 {name=l167 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 770 630 0 1 {name=l168 sig_type=std_logic lab=vss}
T {matched input gates} 0 140 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MPDua_45 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 1 {name=l169 sig_type=std_logic lab=u045}
C {devices/lab_pin.sym} -20 800 0 0 {name=l170 sig_type=std_logic lab=sa45}
C {devices/lab_pin.sym} 20 770 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 800 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 150 800 0 0 {name=MPDub_45 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 830 0 1 {name=l173 sig_type=std_logic lab=u045}
C {devices/lab_pin.sym} 130 800 0 0 {name=l174 sig_type=std_logic lab=ob45}
C {devices/lab_pin.sym} 170 770 0 1 {name=l175 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 170 800 0 1 {name=l176 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 930 0 0 {name=MNDua_45 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 900 0 1 {name=l177 sig_type=std_logic lab=u045}
C {devices/lab_pin.sym} -20 930 0 0 {name=l178 sig_type=std_logic lab=sa45}
C {devices/lab_pin.sym} 20 960 0 1 {name=l179 sig_type=std_logic lab=dum45}
C {devices/lab_pin.sym} 20 930 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 150 930 0 0 {name=MNDub_45 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 900 0 1 {name=l181 sig_type=std_logic lab=dum45}
C {devices/lab_pin.sym} 130 930 0 0 {name=l182 sig_type=std_logic lab=ob45}
C {devices/lab_pin.sym} 170 960 0 1 {name=l183 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 170 930 0 1 {name=l184 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=MPDda_45 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 830 0 1 {name=l185 sig_type=std_logic lab=u945}
C {devices/lab_pin.sym} 580 800 0 0 {name=l186 sig_type=std_logic lab=sq45}
C {devices/lab_pin.sym} 620 770 0 1 {name=l187 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 800 0 1 {name=l188 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 750 800 0 0 {name=MPDdb_45 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 830 0 1 {name=l189 sig_type=std_logic lab=u945}
C {devices/lab_pin.sym} 730 800 0 0 {name=l190 sig_type=std_logic lab=rb45}
C {devices/lab_pin.sym} 770 770 0 1 {name=l191 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 770 800 0 1 {name=l192 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 930 0 0 {name=MNDda_45 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 900 0 1 {name=l193 sig_type=std_logic lab=u945}
C {devices/lab_pin.sym} 580 930 0 0 {name=l194 sig_type=std_logic lab=sq45}
C {devices/lab_pin.sym} 620 960 0 1 {name=l195 sig_type=std_logic lab=ddm45}
C {devices/lab_pin.sym} 620 930 0 1 {name=l196 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 750 930 0 0 {name=MNDdb_45 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 900 0 1 {name=l197 sig_type=std_logic lab=ddm45}
C {devices/lab_pin.sym} 730 930 0 0 {name=l198 sig_type=std_logic lab=rb45}
C {devices/lab_pin.sym} 770 960 0 1 {name=l199 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 770 930 0 1 {name=l200 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=RV0_45 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l201 sig_type=std_logic lab=u045}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l202 sig_type=std_logic lab=v045}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l203 sig_type=std_logic lab=vss}
T {200 k each: 0.8 V at the OTA, 3.4 ns} 70 1180 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 0 1330 0 0 {name=RG0_45 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1300 0 0 {name=l204 sig_type=std_logic lab=v045}
C {devices/lab_pin.sym} 0 1360 0 0 {name=l205 sig_type=std_logic lab=g045}
C {devices/lab_pin.sym} -20 1330 0 0 {name=l206 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 1200 0 0 {name=CV0_45 W=4 L=4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 150 1170 0 0 {name=l207 sig_type=std_logic lab=v045}
C {devices/lab_pin.sym} 150 1230 0 0 {name=l208 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 150 1330 0 0 {name=MNG0_45 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 1300 0 1 {name=l209 sig_type=std_logic lab=g045}
C {devices/lab_pin.sym} 130 1330 0 0 {name=l210 sig_type=std_logic lab=acq_en}
C {devices/lab_pin.sym} 170 1360 0 1 {name=l211 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 170 1330 0 1 {name=l212 sig_type=std_logic lab=vss}
T {divider off} 220 1310 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 600 1200 0 0 {name=RV9_45 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1170 0 0 {name=l213 sig_type=std_logic lab=u945}
C {devices/lab_pin.sym} 600 1230 0 0 {name=l214 sig_type=std_logic lab=v945}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l215 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 1330 0 0 {name=RG9_45 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1300 0 0 {name=l216 sig_type=std_logic lab=v945}
C {devices/lab_pin.sym} 600 1360 0 0 {name=l217 sig_type=std_logic lab=g945}
C {devices/lab_pin.sym} 580 1330 0 0 {name=l218 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 1200 0 0 {name=CV9_45 W=4 L=4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 750 1170 0 0 {name=l219 sig_type=std_logic lab=v945}
C {devices/lab_pin.sym} 750 1230 0 0 {name=l220 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 750 1330 0 0 {name=MNG9_45 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 1300 0 1 {name=l221 sig_type=std_logic lab=g945}
C {devices/lab_pin.sym} 730 1330 0 0 {name=l222 sig_type=std_logic lab=acq_en}
C {devices/lab_pin.sym} 770 1360 0 1 {name=l223 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 770 1330 0 1 {name=l224 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MOT1_45 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l225 sig_type=std_logic lab=o145}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l226 sig_type=std_logic lab=v945}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l227 sig_type=std_logic lab=ot45}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l228 sig_type=std_logic lab=vss}
T {W 2 L 2: small offset} 70 1580 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1600 0 0 {name=MOT2_45 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1570 0 1 {name=l229 sig_type=std_logic lab=vc45}
C {devices/lab_pin.sym} 280 1600 0 0 {name=l230 sig_type=std_logic lab=v045}
C {devices/lab_pin.sym} 320 1630 0 1 {name=l231 sig_type=std_logic lab=ot45}
C {devices/lab_pin.sym} 320 1600 0 1 {name=l232 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MOT3_45 L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l233 sig_type=std_logic lab=o145}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l234 sig_type=std_logic lab=o145}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l235 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l236 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 1400 0 0 {name=MOT4_45 L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1430 0 1 {name=l237 sig_type=std_logic lab=vc45}
C {devices/lab_pin.sym} 280 1400 0 0 {name=l238 sig_type=std_logic lab=o145}
C {devices/lab_pin.sym} 320 1370 0 1 {name=l239 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 1400 0 1 {name=l240 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 150 1750 0 0 {name=MOT5_45 L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 1720 0 1 {name=l241 sig_type=std_logic lab=ot45}
C {devices/lab_pin.sym} 130 1750 0 0 {name=l242 sig_type=std_logic lab=acq_en}
C {devices/lab_pin.sym} 170 1780 0 1 {name=l243 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 170 1750 0 1 {name=l244 sig_type=std_logic lab=vss}
T {tail 8 uA} 220 1730 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1600 0 0 {name=CI_45 W=12 L=12 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1570 0 0 {name=l245 sig_type=std_logic lab=vc45}
C {devices/lab_pin.sym} 600 1630 0 0 {name=l246 sig_type=std_logic lab=vss}
T {0.3 pF: lock in 100 to 270 ns} 670 1580 0 0 0.16 0.16 {}
T {ck225: edge ck180, locked between ck180 and ck270} 2600 -1080 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -870 0 0 {name=MPA_225 L=0.15 W=3.36 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -840 0 1 {name=l251 sig_type=std_logic lab=n1225}
C {devices/lab_pin.sym} 2580 -870 0 0 {name=l252 sig_type=std_logic lab=ck180}
C {devices/lab_pin.sym} 2620 -900 0 1 {name=l253 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2620 -870 0 1 {name=l254 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -740 0 0 {name=MNA_225 L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -770 0 1 {name=l255 sig_type=std_logic lab=na225}
C {devices/lab_pin.sym} 2580 -740 0 0 {name=l256 sig_type=std_logic lab=ck180}
C {devices/lab_pin.sym} 2620 -710 0 1 {name=l257 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2620 -740 0 1 {name=l258 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -610 0 0 {name=MNS_225 L=0.15 W=3.36 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -640 0 1 {name=l259 sig_type=std_logic lab=n1225}
C {devices/lab_pin.sym} 2580 -610 0 0 {name=l260 sig_type=std_logic lab=vg225}
C {devices/lab_pin.sym} 2620 -580 0 1 {name=l261 sig_type=std_logic lab=na225}
C {devices/lab_pin.sym} 2620 -610 0 1 {name=l262 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -1000 0 0 {name=MPO_225 L=0.15 W=3.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -970 0 1 {name=l283 sig_type=std_logic lab=ck225}
C {devices/lab_pin.sym} 3180 -1000 0 0 {name=l284 sig_type=std_logic lab=n1225}
C {devices/lab_pin.sym} 3220 -1030 0 1 {name=l285 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3220 -1000 0 1 {name=l286 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -870 0 0 {name=MNO_225 L=0.15 W=1.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -900 0 1 {name=l287 sig_type=std_logic lab=ck225}
C {devices/lab_pin.sym} 3180 -870 0 0 {name=l288 sig_type=std_logic lab=n1225}
C {devices/lab_pin.sym} 3220 -840 0 1 {name=l289 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3220 -870 0 1 {name=l290 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -400 0 0 {name=MPR_225 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -370 0 1 {name=l291 sig_type=std_logic lab=vc225}
C {devices/lab_pin.sym} 2580 -400 0 0 {name=l292 sig_type=std_logic lab=acq_en}
C {devices/lab_pin.sym} 2620 -430 0 1 {name=l293 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2620 -400 0 1 {name=l294 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -270 0 0 {name=MNT_225 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -300 0 1 {name=l295 sig_type=std_logic lab=vg225}
C {devices/lab_pin.sym} 2580 -270 0 0 {name=l296 sig_type=std_logic lab=acq_en}
C {devices/lab_pin.sym} 2620 -240 0 1 {name=l297 sig_type=std_logic lab=vc225}
C {devices/lab_pin.sym} 2620 -270 0 1 {name=l298 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -140 0 0 {name=MPT_225 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -110 0 1 {name=l299 sig_type=std_logic lab=vg225}
C {devices/lab_pin.sym} 2580 -140 0 0 {name=l300 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 2620 -170 0 1 {name=l301 sig_type=std_logic lab=vc225}
C {devices/lab_pin.sym} 2620 -140 0 1 {name=l302 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -10 0 0 {name=MNG_225 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -40 0 1 {name=l303 sig_type=std_logic lab=vg225}
C {devices/lab_pin.sym} 2580 -10 0 0 {name=l304 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 2620 20 0 1 {name=l305 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2620 -10 0 1 {name=l306 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 200 0 0 {name=MPGaa_225 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 230 0 1 {name=l327 sig_type=std_logic lab=ha225}
C {devices/lab_pin.sym} 2580 200 0 0 {name=l328 sig_type=std_logic lab=ck180}
C {devices/lab_pin.sym} 2620 170 0 1 {name=l329 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2620 200 0 1 {name=l330 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2750 200 0 0 {name=MPGab_225 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2770 230 0 1 {name=l331 sig_type=std_logic lab=ha225}
C {devices/lab_pin.sym} 2730 200 0 0 {name=l332 sig_type=std_logic lab=acq_en}
C {devices/lab_pin.sym} 2770 170 0 1 {name=l333 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2770 200 0 1 {name=l334 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 330 0 0 {name=MNGaa_225 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 300 0 1 {name=l335 sig_type=std_logic lab=ha225}
C {devices/lab_pin.sym} 2580 330 0 0 {name=l336 sig_type=std_logic lab=ck180}
C {devices/lab_pin.sym} 2620 360 0 1 {name=l337 sig_type=std_logic lab=gam225}
C {devices/lab_pin.sym} 2620 330 0 1 {name=l338 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2750 330 0 0 {name=MNGab_225 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2770 300 0 1 {name=l339 sig_type=std_logic lab=gam225}
C {devices/lab_pin.sym} 2730 330 0 0 {name=l340 sig_type=std_logic lab=acq_en}
C {devices/lab_pin.sym} 2770 360 0 1 {name=l341 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2770 330 0 1 {name=l342 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2950 200 0 0 {name=MPIa_225 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2970 230 0 1 {name=l343 sig_type=std_logic lab=sa225}
C {devices/lab_pin.sym} 2930 200 0 0 {name=l344 sig_type=std_logic lab=ha225}
C {devices/lab_pin.sym} 2970 170 0 1 {name=l345 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2970 200 0 1 {name=l346 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2950 330 0 0 {name=MNIa_225 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2970 300 0 1 {name=l347 sig_type=std_logic lab=sa225}
C {devices/lab_pin.sym} 2930 330 0 0 {name=l348 sig_type=std_logic lab=ha225}
C {devices/lab_pin.sym} 2970 360 0 1 {name=l349 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2970 330 0 1 {name=l350 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3200 200 0 0 {name=MPGba_225 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 230 0 1 {name=l351 sig_type=std_logic lab=ob225}
C {devices/lab_pin.sym} 3180 200 0 0 {name=l352 sig_type=std_logic lab=ck225}
C {devices/lab_pin.sym} 3220 170 0 1 {name=l353 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3220 200 0 1 {name=l354 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3350 200 0 0 {name=MPGbb_225 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3370 230 0 1 {name=l355 sig_type=std_logic lab=ob225}
C {devices/lab_pin.sym} 3330 200 0 0 {name=l356 sig_type=std_logic lab=acq_en}
C {devices/lab_pin.sym} 3370 170 0 1 {name=l357 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3370 200 0 1 {name=l358 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3200 330 0 0 {name=MNGba_225 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 300 0 1 {name=l359 sig_type=std_logic lab=ob225}
C {devices/lab_pin.sym} 3180 330 0 0 {name=l360 sig_type=std_logic lab=ck225}
C {devices/lab_pin.sym} 3220 360 0 1 {name=l361 sig_type=std_logic lab=gbm225}
C {devices/lab_pin.sym} 3220 330 0 1 {name=l362 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3350 330 0 0 {name=MNGbb_225 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3370 300 0 1 {name=l363 sig_type=std_logic lab=gbm225}
C {devices/lab_pin.sym} 3330 330 0 0 {name=l364 sig_type=std_logic lab=acq_en}
C {devices/lab_pin.sym} 3370 360 0 1 {name=l365 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3370 330 0 1 {name=l366 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 500 0 0 {name=MPGca_225 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 530 0 1 {name=l367 sig_type=std_logic lab=hq225}
C {devices/lab_pin.sym} 2580 500 0 0 {name=l368 sig_type=std_logic lab=ck225}
C {devices/lab_pin.sym} 2620 470 0 1 {name=l369 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2620 500 0 1 {name=l370 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2750 500 0 0 {name=MPGcb_225 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2770 530 0 1 {name=l371 sig_type=std_logic lab=hq225}
C {devices/lab_pin.sym} 2730 500 0 0 {name=l372 sig_type=std_logic lab=acq_en}
C {devices/lab_pin.sym} 2770 470 0 1 {name=l373 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2770 500 0 1 {name=l374 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 630 0 0 {name=MNGca_225 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 600 0 1 {name=l375 sig_type=std_logic lab=hq225}
C {devices/lab_pin.sym} 2580 630 0 0 {name=l376 sig_type=std_logic lab=ck225}
C {devices/lab_pin.sym} 2620 660 0 1 {name=l377 sig_type=std_logic lab=gcm225}
C {devices/lab_pin.sym} 2620 630 0 1 {name=l378 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2750 630 0 0 {name=MNGcb_225 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2770 600 0 1 {name=l379 sig_type=std_logic lab=gcm225}
C {devices/lab_pin.sym} 2730 630 0 0 {name=l380 sig_type=std_logic lab=acq_en}
C {devices/lab_pin.sym} 2770 660 0 1 {name=l381 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2770 630 0 1 {name=l382 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2950 500 0 0 {name=MPIc_225 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2970 530 0 1 {name=l383 sig_type=std_logic lab=sq225}
C {devices/lab_pin.sym} 2930 500 0 0 {name=l384 sig_type=std_logic lab=hq225}
C {devices/lab_pin.sym} 2970 470 0 1 {name=l385 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2970 500 0 1 {name=l386 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2950 630 0 0 {name=MNIc_225 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2970 600 0 1 {name=l387 sig_type=std_logic lab=sq225}
C {devices/lab_pin.sym} 2930 630 0 0 {name=l388 sig_type=std_logic lab=hq225}
C {devices/lab_pin.sym} 2970 660 0 1 {name=l389 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2970 630 0 1 {name=l390 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3200 500 0 0 {name=MPGda_225 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 530 0 1 {name=l391 sig_type=std_logic lab=rb225}
C {devices/lab_pin.sym} 3180 500 0 0 {name=l392 sig_type=std_logic lab=ck270}
C {devices/lab_pin.sym} 3220 470 0 1 {name=l393 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3220 500 0 1 {name=l394 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3350 500 0 0 {name=MPGdb_225 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3370 530 0 1 {name=l395 sig_type=std_logic lab=rb225}
C {devices/lab_pin.sym} 3330 500 0 0 {name=l396 sig_type=std_logic lab=acq_en}
C {devices/lab_pin.sym} 3370 470 0 1 {name=l397 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3370 500 0 1 {name=l398 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3200 630 0 0 {name=MNGda_225 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 600 0 1 {name=l399 sig_type=std_logic lab=rb225}
C {devices/lab_pin.sym} 3180 630 0 0 {name=l400 sig_type=std_logic lab=ck270}
C {devices/lab_pin.sym} 3220 660 0 1 {name=l401 sig_type=std_logic lab=gdm225}
C {devices/lab_pin.sym} 3220 630 0 1 {name=l402 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3350 630 0 0 {name=MNGdb_225 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3370 600 0 1 {name=l403 sig_type=std_logic lab=gdm225}
C {devices/lab_pin.sym} 3330 630 0 0 {name=l404 sig_type=std_logic lab=acq_en}
C {devices/lab_pin.sym} 3370 660 0 1 {name=l405 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3370 630 0 1 {name=l406 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 800 0 0 {name=MPDua_225 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 830 0 1 {name=l407 sig_type=std_logic lab=u0225}
C {devices/lab_pin.sym} 2580 800 0 0 {name=l408 sig_type=std_logic lab=sa225}
C {devices/lab_pin.sym} 2620 770 0 1 {name=l409 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2620 800 0 1 {name=l410 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2750 800 0 0 {name=MPDub_225 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2770 830 0 1 {name=l411 sig_type=std_logic lab=u0225}
C {devices/lab_pin.sym} 2730 800 0 0 {name=l412 sig_type=std_logic lab=ob225}
C {devices/lab_pin.sym} 2770 770 0 1 {name=l413 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2770 800 0 1 {name=l414 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 930 0 0 {name=MNDua_225 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 900 0 1 {name=l415 sig_type=std_logic lab=u0225}
C {devices/lab_pin.sym} 2580 930 0 0 {name=l416 sig_type=std_logic lab=sa225}
C {devices/lab_pin.sym} 2620 960 0 1 {name=l417 sig_type=std_logic lab=dum225}
C {devices/lab_pin.sym} 2620 930 0 1 {name=l418 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2750 930 0 0 {name=MNDub_225 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2770 900 0 1 {name=l419 sig_type=std_logic lab=dum225}
C {devices/lab_pin.sym} 2730 930 0 0 {name=l420 sig_type=std_logic lab=ob225}
C {devices/lab_pin.sym} 2770 960 0 1 {name=l421 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2770 930 0 1 {name=l422 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3200 800 0 0 {name=MPDda_225 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 830 0 1 {name=l423 sig_type=std_logic lab=u9225}
C {devices/lab_pin.sym} 3180 800 0 0 {name=l424 sig_type=std_logic lab=sq225}
C {devices/lab_pin.sym} 3220 770 0 1 {name=l425 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3220 800 0 1 {name=l426 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3350 800 0 0 {name=MPDdb_225 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3370 830 0 1 {name=l427 sig_type=std_logic lab=u9225}
C {devices/lab_pin.sym} 3330 800 0 0 {name=l428 sig_type=std_logic lab=rb225}
C {devices/lab_pin.sym} 3370 770 0 1 {name=l429 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3370 800 0 1 {name=l430 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3200 930 0 0 {name=MNDda_225 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 900 0 1 {name=l431 sig_type=std_logic lab=u9225}
C {devices/lab_pin.sym} 3180 930 0 0 {name=l432 sig_type=std_logic lab=sq225}
C {devices/lab_pin.sym} 3220 960 0 1 {name=l433 sig_type=std_logic lab=ddm225}
C {devices/lab_pin.sym} 3220 930 0 1 {name=l434 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3350 930 0 0 {name=MNDdb_225 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3370 900 0 1 {name=l435 sig_type=std_logic lab=ddm225}
C {devices/lab_pin.sym} 3330 930 0 0 {name=l436 sig_type=std_logic lab=rb225}
C {devices/lab_pin.sym} 3370 960 0 1 {name=l437 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3370 930 0 1 {name=l438 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2600 1200 0 0 {name=RV0_225 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2600 1170 0 0 {name=l439 sig_type=std_logic lab=u0225}
C {devices/lab_pin.sym} 2600 1230 0 0 {name=l440 sig_type=std_logic lab=v0225}
C {devices/lab_pin.sym} 2580 1200 0 0 {name=l441 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2600 1330 0 0 {name=RG0_225 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2600 1300 0 0 {name=l442 sig_type=std_logic lab=v0225}
C {devices/lab_pin.sym} 2600 1360 0 0 {name=l443 sig_type=std_logic lab=g0225}
C {devices/lab_pin.sym} 2580 1330 0 0 {name=l444 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2750 1200 0 0 {name=CV0_225 W=4 L=4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2750 1170 0 0 {name=l445 sig_type=std_logic lab=v0225}
C {devices/lab_pin.sym} 2750 1230 0 0 {name=l446 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2750 1330 0 0 {name=MNG0_225 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2770 1300 0 1 {name=l447 sig_type=std_logic lab=g0225}
C {devices/lab_pin.sym} 2730 1330 0 0 {name=l448 sig_type=std_logic lab=acq_en}
C {devices/lab_pin.sym} 2770 1360 0 1 {name=l449 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2770 1330 0 1 {name=l450 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3200 1200 0 0 {name=RV9_225 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 1170 0 0 {name=l451 sig_type=std_logic lab=u9225}
C {devices/lab_pin.sym} 3200 1230 0 0 {name=l452 sig_type=std_logic lab=v9225}
C {devices/lab_pin.sym} 3180 1200 0 0 {name=l453 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3200 1330 0 0 {name=RG9_225 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 1300 0 0 {name=l454 sig_type=std_logic lab=v9225}
C {devices/lab_pin.sym} 3200 1360 0 0 {name=l455 sig_type=std_logic lab=g9225}
C {devices/lab_pin.sym} 3180 1330 0 0 {name=l456 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3350 1200 0 0 {name=CV9_225 W=4 L=4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3350 1170 0 0 {name=l457 sig_type=std_logic lab=v9225}
C {devices/lab_pin.sym} 3350 1230 0 0 {name=l458 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3350 1330 0 0 {name=MNG9_225 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3370 1300 0 1 {name=l459 sig_type=std_logic lab=g9225}
C {devices/lab_pin.sym} 3330 1330 0 0 {name=l460 sig_type=std_logic lab=acq_en}
C {devices/lab_pin.sym} 3370 1360 0 1 {name=l461 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3370 1330 0 1 {name=l462 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1600 0 0 {name=MOT1_225 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 1570 0 1 {name=l463 sig_type=std_logic lab=o1225}
C {devices/lab_pin.sym} 2580 1600 0 0 {name=l464 sig_type=std_logic lab=v9225}
C {devices/lab_pin.sym} 2620 1630 0 1 {name=l465 sig_type=std_logic lab=ot225}
C {devices/lab_pin.sym} 2620 1600 0 1 {name=l466 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2900 1600 0 0 {name=MOT2_225 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 1570 0 1 {name=l467 sig_type=std_logic lab=vc225}
C {devices/lab_pin.sym} 2880 1600 0 0 {name=l468 sig_type=std_logic lab=v0225}
C {devices/lab_pin.sym} 2920 1630 0 1 {name=l469 sig_type=std_logic lab=ot225}
C {devices/lab_pin.sym} 2920 1600 0 1 {name=l470 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1400 0 0 {name=MOT3_225 L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 1430 0 1 {name=l471 sig_type=std_logic lab=o1225}
C {devices/lab_pin.sym} 2580 1400 0 0 {name=l472 sig_type=std_logic lab=o1225}
C {devices/lab_pin.sym} 2620 1370 0 1 {name=l473 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2620 1400 0 1 {name=l474 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2900 1400 0 0 {name=MOT4_225 L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 1430 0 1 {name=l475 sig_type=std_logic lab=vc225}
C {devices/lab_pin.sym} 2880 1400 0 0 {name=l476 sig_type=std_logic lab=o1225}
C {devices/lab_pin.sym} 2920 1370 0 1 {name=l477 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2920 1400 0 1 {name=l478 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2750 1750 0 0 {name=MOT5_225 L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2770 1720 0 1 {name=l479 sig_type=std_logic lab=ot225}
C {devices/lab_pin.sym} 2730 1750 0 0 {name=l480 sig_type=std_logic lab=acq_en}
C {devices/lab_pin.sym} 2770 1780 0 1 {name=l481 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2770 1750 0 1 {name=l482 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 1600 0 0 {name=CI_225 W=12 L=12 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3200 1570 0 0 {name=l483 sig_type=std_logic lab=vc225}
C {devices/lab_pin.sym} 3200 1630 0 0 {name=l484 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -740 0 0 {name=MPK_45 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -710 0 1 {name=l485 sig_type=std_logic lab=n145}
C {devices/lab_pin.sym} 280 -740 0 0 {name=l486 sig_type=std_logic lab=acq_en}
C {devices/lab_pin.sym} 320 -770 0 1 {name=l487 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -740 0 1 {name=l488 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -740 0 0 {name=MPK_225 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 -710 0 1 {name=l489 sig_type=std_logic lab=n1225}
C {devices/lab_pin.sym} 2880 -740 0 0 {name=l490 sig_type=std_logic lab=acq_en}
C {devices/lab_pin.sym} 2920 -770 0 1 {name=l491 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2920 -740 0 1 {name=l492 sig_type=std_logic lab=vdd}
T {unstarved pull-up, ck0 load as before} 70 -890 0 0 0.16 0.16 {}
T {starve at the output: no charge sharing} 70 -630 0 0 0.16 0.16 {}
T {top speed 0.16 UI at tt, 0.20 UI at ss (625 MHz)} 70 -600 0 0 0.16 0.16 {}
T {Only the fall of n1 is starved. A lost edge leaves ck45 low, which reads as late and raises vc, so the line cannot stall.} -300 -540 0 0 0.16 0.16 {}
T {n1 high while off} 370 -760 0 0 0.16 0.16 {}
