v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -1300 0 0 {name=p1 lab=rd[1:0]}
C {devices/ipin.sym} 110 -1300 0 0 {name=p2 lab=re[1:0]}
C {devices/ipin.sym} 110 -1240 0 0 {name=p13 lab=rx[1:0]}
C {devices/ipin.sym} 220 -1300 0 0 {name=p3 lab=ck0}
C {devices/ipin.sym} 330 -1300 0 0 {name=p4 lab=ck90}
C {devices/ipin.sym} 440 -1300 0 0 {name=p5 lab=ck180}
C {devices/ipin.sym} 550 -1300 0 0 {name=p6 lab=ck270}
C {devices/ipin.sym} 660 -1300 0 0 {name=p7 lab=rstb}
C {devices/opin.sym} 770 -1300 0 0 {name=p8 lab=dout[7:0]}
C {devices/opin.sym} 880 -1300 0 0 {name=p9 lab=eout[7:0]}
C {devices/opin.sym} 880 -1240 0 0 {name=p14 lab=xout[7:0]}
C {devices/opin.sym} 990 -1300 0 0 {name=p10 lab=wclk}
C {devices/iopin.sym} 1100 -1300 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} 1210 -1300 0 0 {name=p12 lab=vss}
T {two 1:4 demuxes, 3 bits wide} 0 -1500 0 0 0.35 0.35 {}
T {rd/re valid 2.0 .. 3.6 ns + tcq (tcq 0.25..0.4 ns) from the ck0 rise of D0(n)} 0 -1460 0 0 0.35 0.35 {}
T {ck270 at 2.8 ns: 0.45 ns setup at ss, 0.9 ns hold} 0 -1420 0 0 0.35 0.35 {}
T {divider, async reset to state 0} 30 -1140 0 0 0.3 0.3 {}
T {Q moves 0.3..0.45 ns after ck270 rises, while the gate latches are shut.} 30 -1110 0 0 0.3 0.3 {}
C {sky130_stdcells/dfrbp_1.sym} 150 -1010 0 0 {name=XD0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 60 -1030 0 0 {name=l1 sig_type=std_logic lab=ck270}
C {devices/lab_pin.sym} 60 -1010 0 0 {name=l2 sig_type=std_logic lab=b0n}
C {devices/lab_pin.sym} 60 -990 0 0 {name=l3 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 240 -1030 0 1 {name=l4 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 240 -1010 0 1 {name=l5 sig_type=std_logic lab=b0n}
T {/2} 260 -1040 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrbp_1.sym} 150 -860 0 0 {name=XD1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 60 -880 0 0 {name=l6 sig_type=std_logic lab=ck270}
C {devices/lab_pin.sym} 60 -860 0 0 {name=l7 sig_type=std_logic lab=b1d}
C {devices/lab_pin.sym} 60 -840 0 0 {name=l8 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 240 -880 0 1 {name=l9 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 240 -860 0 1 {name=l10 sig_type=std_logic lab=b1n}
T {/4} 260 -890 0 0 0.2 0.2 {}
C {sky130_stdcells/xor2_1.sym} 650 -860 0 0 {name=XD2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 590 -880 0 0 {name=l11 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 590 -840 0 0 {name=l12 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 710 -860 0 1 {name=l13 sig_type=std_logic lab=b1d}
C {sky130_stdcells/clkbuf_4.sym} 650 -720 0 0 {name=XW VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 610 -720 0 0 {name=l14 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 690 -720 0 1 {name=l15 sig_type=std_logic lab=wclk}
T {wclk = ck270/4. It falls on the edge that loads dout, so its rise is 3.2 ns from both.} 450 -670 0 0 0.2 0.2 {}
T {wclk high in states 2, 3} 450 -650 0 0 0.2 0.2 {}
T {size 4: 50 fF, 0.1 ns edges} 450 -630 0 0 0.2 0.2 {}
T {slot clock gates} 1030 -1140 0 0 0.3 0.3 {}
T {en settles 1.1 ns before the rise} 1030 -1110 0 0 0.3 0.3 {}
C {sky130_stdcells/nor2_1.sym} 1150 -1010 0 0 {name=XE0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1090 -1030 0 0 {name=l16 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1090 -990 0 0 {name=l17 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 1210 -1010 0 1 {name=l18 sig_type=std_logic lab=en0}
C {sky130_stdcells/dlclkp_1.sym} 1500 -1010 0 0 {name=XG0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1410 -1020 0 0 {name=l19 sig_type=std_logic lab=ck270}
C {devices/lab_pin.sym} 1410 -1000 0 0 {name=l20 sig_type=std_logic lab=en0}
C {devices/lab_pin.sym} 1590 -1020 0 1 {name=l21 sig_type=std_logic lab=g0}
T {slot 0 (6 flops)} 1610 -1040 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 1150 -880 0 0 {name=XE1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1090 -900 0 0 {name=l22 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1090 -860 0 0 {name=l23 sig_type=std_logic lab=b0n}
C {devices/lab_pin.sym} 1210 -880 0 1 {name=l24 sig_type=std_logic lab=en1}
C {sky130_stdcells/dlclkp_1.sym} 1500 -880 0 0 {name=XG1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1410 -890 0 0 {name=l25 sig_type=std_logic lab=ck270}
C {devices/lab_pin.sym} 1410 -870 0 0 {name=l26 sig_type=std_logic lab=en1}
C {devices/lab_pin.sym} 1590 -890 0 1 {name=l27 sig_type=std_logic lab=g1}
T {slot 1 (6 flops)} 1610 -910 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 1150 -750 0 0 {name=XE2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1090 -770 0 0 {name=l28 sig_type=std_logic lab=b1n}
C {devices/lab_pin.sym} 1090 -730 0 0 {name=l29 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 1210 -750 0 1 {name=l30 sig_type=std_logic lab=en2}
C {sky130_stdcells/dlclkp_1.sym} 1500 -750 0 0 {name=XG2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1410 -760 0 0 {name=l31 sig_type=std_logic lab=ck270}
C {devices/lab_pin.sym} 1410 -740 0 0 {name=l32 sig_type=std_logic lab=en2}
C {devices/lab_pin.sym} 1590 -760 0 1 {name=l33 sig_type=std_logic lab=g2}
T {slot 2 (6 flops)} 1610 -780 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 1150 -620 0 0 {name=XE3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1090 -640 0 0 {name=l34 sig_type=std_logic lab=b1n}
C {devices/lab_pin.sym} 1090 -600 0 0 {name=l35 sig_type=std_logic lab=b0n}
C {devices/lab_pin.sym} 1210 -620 0 1 {name=l36 sig_type=std_logic lab=en3}
C {sky130_stdcells/dlclkp_4.sym} 1500 -620 0 0 {name=XG3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1410 -630 0 0 {name=l37 sig_type=std_logic lab=ck270}
C {devices/lab_pin.sym} 1410 -610 0 0 {name=l38 sig_type=std_logic lab=en3}
C {devices/lab_pin.sym} 1590 -630 0 1 {name=l39 sig_type=std_logic lab=g3}
T {size 4: 24 clock pins of 3.5 fF, sets the latency} 1610 -650 0 0 0.2 0.2 {}
T {slots} 30 -390 0 0 0.3 0.3 {}
T {last period goes straight to the output register} 30 -360 0 0 0.3 0.3 {}
C {xschem/wk_dff.sym} 250 -280 0 0 {name=XS00}
C {devices/lab_pin.sym} 250 -320 0 1 {name=l301 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 250 -240 0 1 {name=l302 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 160 -290 0 0 {name=l40 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 160 -270 0 0 {name=l41 sig_type=std_logic lab=rd[0]}
C {devices/lab_pin.sym} 340 -290 0 1 {name=l42 sig_type=std_logic lab=s0d0}
C {xschem/wk_dff.sym} 250 -190 0 0 {name=XS01}
C {devices/lab_pin.sym} 250 -230 0 1 {name=l303 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 250 -150 0 1 {name=l304 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 160 -200 0 0 {name=l43 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 160 -180 0 0 {name=l44 sig_type=std_logic lab=rd[1]}
C {devices/lab_pin.sym} 340 -200 0 1 {name=l45 sig_type=std_logic lab=s0d1}
C {xschem/wk_dff.sym} 250 -100 0 0 {name=XS02}
C {devices/lab_pin.sym} 250 -140 0 1 {name=l305 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 250 -60 0 1 {name=l306 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 160 -110 0 0 {name=l46 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 160 -90 0 0 {name=l47 sig_type=std_logic lab=re[0]}
C {devices/lab_pin.sym} 340 -110 0 1 {name=l48 sig_type=std_logic lab=s0e0}
C {xschem/wk_dff.sym} 250 -10 0 0 {name=XS03}
C {devices/lab_pin.sym} 250 -50 0 1 {name=l307 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 250 30 0 1 {name=l308 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 160 -20 0 0 {name=l49 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 160 0 0 0 {name=l50 sig_type=std_logic lab=re[1]}
C {devices/lab_pin.sym} 340 -20 0 1 {name=l51 sig_type=std_logic lab=s0e1}
T {slot 0} 150 80 0 0 0.2 0.2 {}
C {xschem/wk_dff.sym} 750 -280 0 0 {name=XS10}
C {devices/lab_pin.sym} 750 -320 0 1 {name=l309 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 750 -240 0 1 {name=l310 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 -290 0 0 {name=l52 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 660 -270 0 0 {name=l53 sig_type=std_logic lab=rd[0]}
C {devices/lab_pin.sym} 840 -290 0 1 {name=l54 sig_type=std_logic lab=s1d0}
C {xschem/wk_dff.sym} 750 -190 0 0 {name=XS11}
C {devices/lab_pin.sym} 750 -230 0 1 {name=l311 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 750 -150 0 1 {name=l312 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 -200 0 0 {name=l55 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 660 -180 0 0 {name=l56 sig_type=std_logic lab=rd[1]}
C {devices/lab_pin.sym} 840 -200 0 1 {name=l57 sig_type=std_logic lab=s1d1}
C {xschem/wk_dff.sym} 750 -100 0 0 {name=XS12}
C {devices/lab_pin.sym} 750 -140 0 1 {name=l313 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 750 -60 0 1 {name=l314 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 -110 0 0 {name=l58 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 660 -90 0 0 {name=l59 sig_type=std_logic lab=re[0]}
C {devices/lab_pin.sym} 840 -110 0 1 {name=l60 sig_type=std_logic lab=s1e0}
C {xschem/wk_dff.sym} 750 -10 0 0 {name=XS13}
C {devices/lab_pin.sym} 750 -50 0 1 {name=l315 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 750 30 0 1 {name=l316 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 -20 0 0 {name=l61 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 660 0 0 0 {name=l62 sig_type=std_logic lab=re[1]}
C {devices/lab_pin.sym} 840 -20 0 1 {name=l63 sig_type=std_logic lab=s1e1}
T {slot 1} 650 80 0 0 0.2 0.2 {}
C {xschem/wk_dff.sym} 1250 -280 0 0 {name=XS20}
C {devices/lab_pin.sym} 1250 -320 0 1 {name=l317 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1250 -240 0 1 {name=l318 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1160 -290 0 0 {name=l64 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 1160 -270 0 0 {name=l65 sig_type=std_logic lab=rd[0]}
C {devices/lab_pin.sym} 1340 -290 0 1 {name=l66 sig_type=std_logic lab=s2d0}
C {xschem/wk_dff.sym} 1250 -190 0 0 {name=XS21}
C {devices/lab_pin.sym} 1250 -230 0 1 {name=l319 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1250 -150 0 1 {name=l320 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1160 -200 0 0 {name=l67 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 1160 -180 0 0 {name=l68 sig_type=std_logic lab=rd[1]}
C {devices/lab_pin.sym} 1340 -200 0 1 {name=l69 sig_type=std_logic lab=s2d1}
C {xschem/wk_dff.sym} 1250 -100 0 0 {name=XS22}
C {devices/lab_pin.sym} 1250 -140 0 1 {name=l321 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1250 -60 0 1 {name=l322 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1160 -110 0 0 {name=l70 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 1160 -90 0 0 {name=l71 sig_type=std_logic lab=re[0]}
C {devices/lab_pin.sym} 1340 -110 0 1 {name=l72 sig_type=std_logic lab=s2e0}
C {xschem/wk_dff.sym} 1250 -10 0 0 {name=XS23}
C {devices/lab_pin.sym} 1250 -50 0 1 {name=l323 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1250 30 0 1 {name=l324 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1160 -20 0 0 {name=l73 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l74 sig_type=std_logic lab=re[1]}
C {devices/lab_pin.sym} 1340 -20 0 1 {name=l75 sig_type=std_logic lab=s2e1}
T {slot 2} 1150 80 0 0 0.2 0.2 {}
T {output register, state 3 at 7.6 ns} 30 160 0 0 0.3 0.3 {}
T {wk_dff: 20 fF, 0.13 .. 0.21 ns edges at tt} 30 190 0 0 0.3 0.3 {}
C {xschem/wk_dff.sym} 250 270 0 0 {name=XO0}
C {devices/lab_pin.sym} 250 230 0 1 {name=l325 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 250 310 0 1 {name=l326 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 160 260 0 0 {name=l76 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 160 280 0 0 {name=l77 sig_type=std_logic lab=s0d0}
C {devices/lab_pin.sym} 340 260 0 1 {name=l78 sig_type=std_logic lab=dout[0]}
C {xschem/wk_dff.sym} 250 380 0 0 {name=XP0}
C {devices/lab_pin.sym} 250 340 0 1 {name=l327 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 250 420 0 1 {name=l328 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 160 370 0 0 {name=l79 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 160 390 0 0 {name=l80 sig_type=std_logic lab=s0e0}
C {devices/lab_pin.sym} 340 370 0 1 {name=l81 sig_type=std_logic lab=eout[0]}
C {xschem/wk_dff.sym} 670 270 0 0 {name=XO1}
C {devices/lab_pin.sym} 670 230 0 1 {name=l329 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 670 310 0 1 {name=l330 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 260 0 0 {name=l82 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 580 280 0 0 {name=l83 sig_type=std_logic lab=s0d1}
C {devices/lab_pin.sym} 760 260 0 1 {name=l84 sig_type=std_logic lab=dout[1]}
C {xschem/wk_dff.sym} 670 380 0 0 {name=XP1}
C {devices/lab_pin.sym} 670 340 0 1 {name=l331 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 670 420 0 1 {name=l332 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 370 0 0 {name=l85 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 580 390 0 0 {name=l86 sig_type=std_logic lab=s0e1}
C {devices/lab_pin.sym} 760 370 0 1 {name=l87 sig_type=std_logic lab=eout[1]}
C {xschem/wk_dff.sym} 1090 270 0 0 {name=XO2}
C {devices/lab_pin.sym} 1090 230 0 1 {name=l333 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1090 310 0 1 {name=l334 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 260 0 0 {name=l88 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 1000 280 0 0 {name=l89 sig_type=std_logic lab=s1d0}
C {devices/lab_pin.sym} 1180 260 0 1 {name=l90 sig_type=std_logic lab=dout[2]}
C {xschem/wk_dff.sym} 1090 380 0 0 {name=XP2}
C {devices/lab_pin.sym} 1090 340 0 1 {name=l335 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1090 420 0 1 {name=l336 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 370 0 0 {name=l91 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 1000 390 0 0 {name=l92 sig_type=std_logic lab=s1e0}
C {devices/lab_pin.sym} 1180 370 0 1 {name=l93 sig_type=std_logic lab=eout[2]}
C {xschem/wk_dff.sym} 1510 270 0 0 {name=XO3}
C {devices/lab_pin.sym} 1510 230 0 1 {name=l337 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1510 310 0 1 {name=l338 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 260 0 0 {name=l94 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 1420 280 0 0 {name=l95 sig_type=std_logic lab=s1d1}
C {devices/lab_pin.sym} 1600 260 0 1 {name=l96 sig_type=std_logic lab=dout[3]}
C {xschem/wk_dff.sym} 1510 380 0 0 {name=XP3}
C {devices/lab_pin.sym} 1510 340 0 1 {name=l339 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1510 420 0 1 {name=l340 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 370 0 0 {name=l97 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 1420 390 0 0 {name=l98 sig_type=std_logic lab=s1e1}
C {devices/lab_pin.sym} 1600 370 0 1 {name=l99 sig_type=std_logic lab=eout[3]}
C {xschem/wk_dff.sym} 250 570 0 0 {name=XO4}
C {devices/lab_pin.sym} 250 530 0 1 {name=l341 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 250 610 0 1 {name=l342 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 160 560 0 0 {name=l100 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 160 580 0 0 {name=l101 sig_type=std_logic lab=s2d0}
C {devices/lab_pin.sym} 340 560 0 1 {name=l102 sig_type=std_logic lab=dout[4]}
C {xschem/wk_dff.sym} 250 680 0 0 {name=XP4}
C {devices/lab_pin.sym} 250 640 0 1 {name=l343 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 250 720 0 1 {name=l344 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 160 670 0 0 {name=l103 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 160 690 0 0 {name=l104 sig_type=std_logic lab=s2e0}
C {devices/lab_pin.sym} 340 670 0 1 {name=l105 sig_type=std_logic lab=eout[4]}
C {xschem/wk_dff.sym} 670 570 0 0 {name=XO5}
C {devices/lab_pin.sym} 670 530 0 1 {name=l345 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 670 610 0 1 {name=l346 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 560 0 0 {name=l106 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 580 580 0 0 {name=l107 sig_type=std_logic lab=s2d1}
C {devices/lab_pin.sym} 760 560 0 1 {name=l108 sig_type=std_logic lab=dout[5]}
C {xschem/wk_dff.sym} 670 680 0 0 {name=XP5}
C {devices/lab_pin.sym} 670 640 0 1 {name=l347 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 670 720 0 1 {name=l348 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 670 0 0 {name=l109 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 580 690 0 0 {name=l110 sig_type=std_logic lab=s2e1}
C {devices/lab_pin.sym} 760 670 0 1 {name=l111 sig_type=std_logic lab=eout[5]}
C {xschem/wk_dff.sym} 1090 570 0 0 {name=XO6}
C {devices/lab_pin.sym} 1090 530 0 1 {name=l349 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1090 610 0 1 {name=l350 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 560 0 0 {name=l112 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 1000 580 0 0 {name=l113 sig_type=std_logic lab=rd[0]}
C {devices/lab_pin.sym} 1180 560 0 1 {name=l114 sig_type=std_logic lab=dout[6]}
C {xschem/wk_dff.sym} 1090 680 0 0 {name=XP6}
C {devices/lab_pin.sym} 1090 640 0 1 {name=l351 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1090 720 0 1 {name=l352 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 670 0 0 {name=l115 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 1000 690 0 0 {name=l116 sig_type=std_logic lab=re[0]}
C {devices/lab_pin.sym} 1180 670 0 1 {name=l117 sig_type=std_logic lab=eout[6]}
C {xschem/wk_dff.sym} 1510 570 0 0 {name=XO7}
C {devices/lab_pin.sym} 1510 530 0 1 {name=l353 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1510 610 0 1 {name=l354 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 560 0 0 {name=l118 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 1420 580 0 0 {name=l119 sig_type=std_logic lab=rd[1]}
C {devices/lab_pin.sym} 1600 560 0 1 {name=l120 sig_type=std_logic lab=dout[7]}
C {xschem/wk_dff.sym} 1510 680 0 0 {name=XP7}
C {devices/lab_pin.sym} 1510 640 0 1 {name=l355 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1510 720 0 1 {name=l356 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 670 0 0 {name=l121 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 1420 690 0 0 {name=l122 sig_type=std_logic lab=re[1]}
C {devices/lab_pin.sym} 1600 670 0 1 {name=l123 sig_type=std_logic lab=eout[7]}
T {acquisition stream} 2000 -390 0 0 0.3 0.3 {}
T {X0 valid 0.4..2.0 ns, X1 1.2..2.8 ns at tt} 2000 -360 0 0 0.3 0.3 {}
C {xschem/wk_dff.sym} 2250 -280 0 0 {name=XR0}
C {devices/lab_pin.sym} 2250 -320 0 1 {name=l357 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2250 -240 0 1 {name=l358 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2160 -290 0 0 {name=l201 sig_type=std_logic lab=ck0}
C {devices/lab_pin.sym} 2160 -270 0 0 {name=l202 sig_type=std_logic lab=rx[0]}
C {devices/lab_pin.sym} 2340 -290 0 1 {name=l203 sig_type=std_logic lab=x0r}
C {xschem/wk_dff.sym} 2250 -190 0 0 {name=XR1}
C {devices/lab_pin.sym} 2250 -230 0 1 {name=l359 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2250 -150 0 1 {name=l360 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2160 -200 0 0 {name=l204 sig_type=std_logic lab=ck90}
C {devices/lab_pin.sym} 2160 -180 0 0 {name=l205 sig_type=std_logic lab=rx[1]}
C {devices/lab_pin.sym} 2340 -200 0 1 {name=l206 sig_type=std_logic lab=x1r}
T {XR0 setup 1.1 ns, hold 0.35 ns (ff), XR1 0.7 ns and 0.75 ns} 2150 -140 0 0 0.2 0.2 {}
C {xschem/wk_dff.sym} 2750 -280 0 0 {name=XS04}
C {devices/lab_pin.sym} 2750 -320 0 1 {name=l361 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2750 -240 0 1 {name=l362 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2660 -290 0 0 {name=l207 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 2660 -270 0 0 {name=l208 sig_type=std_logic lab=x0r}
C {devices/lab_pin.sym} 2840 -290 0 1 {name=l209 sig_type=std_logic lab=s0x0}
C {xschem/wk_dff.sym} 2750 -190 0 0 {name=XS05}
C {devices/lab_pin.sym} 2750 -230 0 1 {name=l363 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2750 -150 0 1 {name=l364 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2660 -200 0 0 {name=l210 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 2660 -180 0 0 {name=l211 sig_type=std_logic lab=x1r}
C {devices/lab_pin.sym} 2840 -200 0 1 {name=l212 sig_type=std_logic lab=s0x1}
C {xschem/wk_dff.sym} 3250 -280 0 0 {name=XS14}
C {devices/lab_pin.sym} 3250 -320 0 1 {name=l365 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3250 -240 0 1 {name=l366 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3160 -290 0 0 {name=l213 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 3160 -270 0 0 {name=l214 sig_type=std_logic lab=x0r}
C {devices/lab_pin.sym} 3340 -290 0 1 {name=l215 sig_type=std_logic lab=s1x0}
C {xschem/wk_dff.sym} 3250 -190 0 0 {name=XS15}
C {devices/lab_pin.sym} 3250 -230 0 1 {name=l367 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3250 -150 0 1 {name=l368 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3160 -200 0 0 {name=l216 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 3160 -180 0 0 {name=l217 sig_type=std_logic lab=x1r}
C {devices/lab_pin.sym} 3340 -200 0 1 {name=l218 sig_type=std_logic lab=s1x1}
C {xschem/wk_dff.sym} 3750 -280 0 0 {name=XS24}
C {devices/lab_pin.sym} 3750 -320 0 1 {name=l369 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3750 -240 0 1 {name=l370 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3660 -290 0 0 {name=l219 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 3660 -270 0 0 {name=l220 sig_type=std_logic lab=x0r}
C {devices/lab_pin.sym} 3840 -290 0 1 {name=l221 sig_type=std_logic lab=s2x0}
C {xschem/wk_dff.sym} 3750 -190 0 0 {name=XS25}
C {devices/lab_pin.sym} 3750 -230 0 1 {name=l371 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3750 -150 0 1 {name=l372 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3660 -200 0 0 {name=l222 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 3660 -180 0 0 {name=l223 sig_type=std_logic lab=x1r}
C {devices/lab_pin.sym} 3840 -200 0 1 {name=l224 sig_type=std_logic lab=s2x1}
C {xschem/wk_dff.sym} 2250 270 0 0 {name=XQ0}
C {devices/lab_pin.sym} 2250 230 0 1 {name=l373 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2250 310 0 1 {name=l374 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2160 260 0 0 {name=l225 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 2160 280 0 0 {name=l226 sig_type=std_logic lab=s0x0}
C {devices/lab_pin.sym} 2340 260 0 1 {name=l227 sig_type=std_logic lab=xout[0]}
C {xschem/wk_dff.sym} 2250 380 0 0 {name=XQ1}
C {devices/lab_pin.sym} 2250 340 0 1 {name=l375 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2250 420 0 1 {name=l376 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2160 370 0 0 {name=l228 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 2160 390 0 0 {name=l229 sig_type=std_logic lab=s0x1}
C {devices/lab_pin.sym} 2340 370 0 1 {name=l230 sig_type=std_logic lab=xout[1]}
C {xschem/wk_dff.sym} 2670 270 0 0 {name=XQ2}
C {devices/lab_pin.sym} 2670 230 0 1 {name=l377 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2670 310 0 1 {name=l378 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2580 260 0 0 {name=l231 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 2580 280 0 0 {name=l232 sig_type=std_logic lab=s1x0}
C {devices/lab_pin.sym} 2760 260 0 1 {name=l233 sig_type=std_logic lab=xout[2]}
C {xschem/wk_dff.sym} 2670 380 0 0 {name=XQ3}
C {devices/lab_pin.sym} 2670 340 0 1 {name=l379 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2670 420 0 1 {name=l380 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2580 370 0 0 {name=l234 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 2580 390 0 0 {name=l235 sig_type=std_logic lab=s1x1}
C {devices/lab_pin.sym} 2760 370 0 1 {name=l236 sig_type=std_logic lab=xout[3]}
C {xschem/wk_dff.sym} 3090 270 0 0 {name=XQ4}
C {devices/lab_pin.sym} 3090 230 0 1 {name=l381 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3090 310 0 1 {name=l382 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3000 260 0 0 {name=l237 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 3000 280 0 0 {name=l238 sig_type=std_logic lab=s2x0}
C {devices/lab_pin.sym} 3180 260 0 1 {name=l239 sig_type=std_logic lab=xout[4]}
C {xschem/wk_dff.sym} 3090 380 0 0 {name=XQ5}
C {devices/lab_pin.sym} 3090 340 0 1 {name=l383 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3090 420 0 1 {name=l384 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3000 370 0 0 {name=l240 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 3000 390 0 0 {name=l241 sig_type=std_logic lab=s2x1}
C {devices/lab_pin.sym} 3180 370 0 1 {name=l242 sig_type=std_logic lab=xout[5]}
C {xschem/wk_dff.sym} 3510 270 0 0 {name=XQ6}
C {devices/lab_pin.sym} 3510 230 0 1 {name=l385 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3510 310 0 1 {name=l386 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3420 260 0 0 {name=l243 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 3420 280 0 0 {name=l244 sig_type=std_logic lab=x0r}
C {devices/lab_pin.sym} 3600 260 0 1 {name=l245 sig_type=std_logic lab=xout[6]}
C {xschem/wk_dff.sym} 3510 380 0 0 {name=XQ7}
C {devices/lab_pin.sym} 3510 340 0 1 {name=l387 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3510 420 0 1 {name=l388 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3420 370 0 0 {name=l246 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 3420 390 0 0 {name=l247 sig_type=std_logic lab=x1r}
C {devices/lab_pin.sym} 3600 370 0 1 {name=l248 sig_type=std_logic lab=xout[7]}
T {xout[i] a quarter UI after dout[i]} 2150 460 0 0 0.2 0.2 {}
