v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -900 0 0 {name=p1 lab=d0}
C {devices/ipin.sym} 110 -900 0 0 {name=p2 lab=e0}
C {devices/ipin.sym} 220 -900 0 0 {name=p3 lab=d1}
C {devices/ipin.sym} 330 -900 0 0 {name=p4 lab=e1}
C {devices/ipin.sym} 440 -900 0 0 {name=p5 lab=ck0}
C {devices/ipin.sym} 550 -900 0 0 {name=p6 lab=ck90}
C {devices/ipin.sym} 660 -900 0 0 {name=p7 lab=ck180}
C {devices/ipin.sym} 770 -900 0 0 {name=p8 lab=ck270}
C {devices/opin.sym} 880 -900 0 0 {name=p9 lab=ea}
C {devices/opin.sym} 990 -900 0 0 {name=p10 lab=la}
C {devices/opin.sym} 1100 -900 0 0 {name=p11 lab=eb}
C {devices/opin.sym} 1210 -900 0 0 {name=p12 lab=lb}
C {devices/opin.sym} 1320 -900 0 0 {name=p13 lab=rd[1:0]}
C {devices/opin.sym} 1430 -900 0 0 {name=p14 lab=re[1:0]}
C {devices/iopin.sym} 1540 -900 0 0 {name=p15 lab=vdd}
C {devices/iopin.sym} 1650 -900 0 0 {name=p16 lab=vss}
T {alexander phase detector and retimer} 0 -1100 0 0 0.35 0.35 {}
T {times at 625 MHz from the ck0 rise that samples D0(n): E0 at 0.4, D1 at 0.8, E1 at 1.2 ns} 0 -1060 0 0 0.35 0.35 {}
T {sampler q valid t+0.35 .. t+1.7 ns (ss), two cell inputs at most} 0 -1020 0 0 0.35 0.35 {}
T {quarter-clock latches} 40 -780 0 0 0.3 0.3 {}
T {each closes 0.5 ns before its input changes, 15 fF of gates and register} 40 -750 0 0 0.3 0.3 {}
C {xschem/wk_latch.sym} 200 -660 0 0 {name=XL0}
C {devices/lab_pin.sym} 200 -700 0 1 {name=l401 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 -620 0 1 {name=l402 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 110 -650 0 0 {name=l1 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 110 -670 0 0 {name=l2 sig_type=std_logic lab=ck90reg}
C {devices/lab_pin.sym} 290 -670 0 1 {name=l3 sig_type=std_logic lab=d0l}
T {ck90 register clock: D0 valid 0.65 .. 2.0 ns} 370 -680 0 0 0.2 0.2 {}
C {xschem/wk_latch.sym} 200 -550 0 0 {name=XL1}
C {devices/lab_pin.sym} 200 -590 0 1 {name=l403 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 -510 0 1 {name=l404 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 110 -540 0 0 {name=l4 sig_type=std_logic lab=e0}
C {devices/lab_pin.sym} 110 -560 0 0 {name=l5 sig_type=std_logic lab=ck180}
C {devices/lab_pin.sym} 290 -560 0 1 {name=l6 sig_type=std_logic lab=e0l}
T {ck180: E0 valid 1.05 .. 2.4 ns} 370 -570 0 0 0.2 0.2 {}
C {xschem/wk_latch.sym} 200 -440 0 0 {name=XL2}
C {devices/lab_pin.sym} 200 -480 0 1 {name=l405 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 -400 0 1 {name=l406 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 110 -430 0 0 {name=l7 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 110 -450 0 0 {name=l8 sig_type=std_logic lab=ck270}
C {devices/lab_pin.sym} 290 -450 0 1 {name=l9 sig_type=std_logic lab=d1l}
T {ck270: D1 valid 1.45 .. 2.8 ns} 370 -460 0 0 0.2 0.2 {}
C {xschem/wk_latch.sym} 200 -330 0 0 {name=XL3}
C {devices/lab_pin.sym} 200 -370 0 1 {name=l407 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 -290 0 1 {name=l408 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 110 -320 0 0 {name=l10 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 110 -340 0 0 {name=l11 sig_type=std_logic lab=ck0}
C {devices/lab_pin.sym} 290 -340 0 1 {name=l12 sig_type=std_logic lab=e1l}
T {ck0: E1 valid 1.85 .. 3.2 ns} 370 -350 0 0 0.2 0.2 {}
T {pair a on ck0 at 1.6 ns: 0.8 ns + clock buffer + tcq after D1 (budget 1.2 ns)} 40 -210 0 0 0.3 0.3 {}
T {critical path d1 -> xnor2 -> nor2: settled 0.32 ns before the register clock at ss (setup 80 ps), so d1 is not buffered} 40 -180 0 0 0.3 0.3 {}
C {sky130_stdcells/xnor2_1.sym} 300 -110 0 0 {name=XA1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 240 -130 0 0 {name=l13 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 240 -90 0 0 {name=l14 sig_type=std_logic lab=d0l}
C {devices/lab_pin.sym} 360 -110 0 1 {name=l15 sig_type=std_logic lab=tan}
T {tan = 0 on a transition} 390 -130 0 0 0.2 0.2 {}
C {sky130_stdcells/xor2_1.sym} 300 0 0 0 {name=XA2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 240 -20 0 0 {name=l16 sig_type=std_logic lab=d0l}
C {devices/lab_pin.sym} 240 20 0 0 {name=l17 sig_type=std_logic lab=e0l}
C {devices/lab_pin.sym} 360 0 0 1 {name=l18 sig_type=std_logic lab=xa}
C {sky130_stdcells/xnor2_1.sym} 300 110 0 0 {name=XA3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 240 90 0 0 {name=l19 sig_type=std_logic lab=d0l}
C {devices/lab_pin.sym} 240 130 0 0 {name=l20 sig_type=std_logic lab=e0l}
C {devices/lab_pin.sym} 360 110 0 1 {name=l21 sig_type=std_logic lab=xan}
T {xa settled by 1.3 ns at ss} 390 -20 0 0 0.2 0.2 {}
T {xor and xnor side by side} 390 90 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 800 -70 0 0 {name=XA4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 740 -90 0 0 {name=l22 sig_type=std_logic lab=tan}
C {devices/lab_pin.sym} 740 -50 0 0 {name=l23 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 860 -70 0 1 {name=l24 sig_type=std_logic lab=ead}
C {sky130_stdcells/nor2_1.sym} 800 70 0 0 {name=XA5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 740 50 0 0 {name=l25 sig_type=std_logic lab=tan}
C {devices/lab_pin.sym} 740 90 0 0 {name=l26 sig_type=std_logic lab=xan}
C {devices/lab_pin.sym} 860 70 0 1 {name=l27 sig_type=std_logic lab=lad}
T {ead: clock early} 860 -110 0 0 0.2 0.2 {}
T {lad: clock late} 860 30 0 0 0.2 0.2 {}
C {xschem/wk_dff_dynamic.sym} 1200 -70 0 0 {name=XA6}
C {devices/lab_pin.sym} 1200 -110 0 1 {name=l409 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l410 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1110 -80 0 0 {name=l28 sig_type=std_logic lab=ck0reg}
C {devices/lab_pin.sym} 1110 -60 0 0 {name=l29 sig_type=std_logic lab=ead}
C {devices/lab_pin.sym} 1290 -80 0 1 {name=l30 sig_type=std_logic lab=ea}
C {xschem/wk_dff_dynamic.sym} 1200 70 0 0 {name=XA7}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l411 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 110 0 1 {name=l412 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1110 60 0 0 {name=l31 sig_type=std_logic lab=ck0reg}
C {devices/lab_pin.sym} 1110 80 0 0 {name=l32 sig_type=std_logic lab=lad}
C {devices/lab_pin.sym} 1290 60 0 1 {name=l33 sig_type=std_logic lab=la}
T {ck0, held 1.6 .. 3.2 ns} 1300 -110 0 0 0.2 0.2 {}
T {90 % at 1.38 UI after the d1 edge at ss, -40 C (kit dfxtp_2: 1.51)} 1300 -90 0 0 0.2 0.2 {}
T {pair b on ck180 at 2.4 ns: 0.8 ns + clock buffer + tcq after D0(n+1)} 40 290 0 0 0.3 0.3 {}
T {critical path d0 -> xnor2 -> nor2, mirror of pair a} 40 320 0 0 0.3 0.3 {}
C {sky130_stdcells/xnor2_1.sym} 300 390 0 0 {name=XB1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 240 370 0 0 {name=l34 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 240 410 0 0 {name=l35 sig_type=std_logic lab=d1l}
C {devices/lab_pin.sym} 360 390 0 1 {name=l36 sig_type=std_logic lab=tbn}
T {tbn = 0 on a transition} 390 370 0 0 0.2 0.2 {}
C {sky130_stdcells/xor2_1.sym} 300 500 0 0 {name=XB2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 240 480 0 0 {name=l37 sig_type=std_logic lab=d1l}
C {devices/lab_pin.sym} 240 520 0 0 {name=l38 sig_type=std_logic lab=e1l}
C {devices/lab_pin.sym} 360 500 0 1 {name=l39 sig_type=std_logic lab=xb}
C {sky130_stdcells/xnor2_1.sym} 300 610 0 0 {name=XB3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 240 590 0 0 {name=l40 sig_type=std_logic lab=d1l}
C {devices/lab_pin.sym} 240 630 0 0 {name=l41 sig_type=std_logic lab=e1l}
C {devices/lab_pin.sym} 360 610 0 1 {name=l42 sig_type=std_logic lab=xbn}
T {xb settled by 2.0 ns at ss} 390 480 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 800 430 0 0 {name=XB4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 740 410 0 0 {name=l43 sig_type=std_logic lab=tbn}
C {devices/lab_pin.sym} 740 450 0 0 {name=l44 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 860 430 0 1 {name=l45 sig_type=std_logic lab=ebd}
C {sky130_stdcells/nor2_1.sym} 800 570 0 0 {name=XB5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 740 550 0 0 {name=l46 sig_type=std_logic lab=tbn}
C {devices/lab_pin.sym} 740 590 0 0 {name=l47 sig_type=std_logic lab=xbn}
C {devices/lab_pin.sym} 860 570 0 1 {name=l48 sig_type=std_logic lab=lbd}
T {ebd: clock early} 860 390 0 0 0.2 0.2 {}
T {lbd: clock late} 860 530 0 0 0.2 0.2 {}
C {xschem/wk_dff_dynamic.sym} 1200 430 0 0 {name=XB6}
C {devices/lab_pin.sym} 1200 390 0 1 {name=l413 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 470 0 1 {name=l414 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1110 420 0 0 {name=l49 sig_type=std_logic lab=ck180reg}
C {devices/lab_pin.sym} 1110 440 0 0 {name=l50 sig_type=std_logic lab=ebd}
C {devices/lab_pin.sym} 1290 420 0 1 {name=l51 sig_type=std_logic lab=eb}
C {xschem/wk_dff_dynamic.sym} 1200 570 0 0 {name=XB7}
C {devices/lab_pin.sym} 1200 530 0 1 {name=l415 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 610 0 1 {name=l416 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1110 560 0 0 {name=l52 sig_type=std_logic lab=ck180reg}
C {devices/lab_pin.sym} 1110 580 0 0 {name=l53 sig_type=std_logic lab=lbd}
C {devices/lab_pin.sym} 1290 560 0 1 {name=l54 sig_type=std_logic lab=lb}
T {ck180, held 2.4 .. 4.0 ns} 1300 390 0 0 0.2 0.2 {}
T {iprop slices switch half a period apart} 1300 410 0 0 0.2 0.2 {}
T {retime on ck90 at 2.0 ns plus 0.1 ns of clock buffer: 0.55 ns setup after E1 (ss)} 40 790 0 0 0.3 0.3 {}
T {d0l is race-free because XL0 takes the retime registers' clock, so it reopens on their edge, and its ck->q (66 ps at ff) exceeds their hold.} 40 820 0 0 0.3 0.3 {}
C {xschem/wk_dff_dynamic.sym} 1200 890 0 0 {name=XR0}
C {devices/lab_pin.sym} 1200 850 0 1 {name=l417 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 930 0 1 {name=l418 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1110 880 0 0 {name=l55 sig_type=std_logic lab=ck90reg}
C {devices/lab_pin.sym} 1110 900 0 0 {name=l56 sig_type=std_logic lab=d0l}
C {devices/lab_pin.sym} 1290 880 0 1 {name=l57 sig_type=std_logic lab=rd[0]}
T {rd[0], valid 2.0 .. 3.6 ns + tcq} 1300 860 0 0 0.2 0.2 {}
C {xschem/wk_dff_dynamic.sym} 1200 1000 0 0 {name=XR1}
C {devices/lab_pin.sym} 1200 960 0 1 {name=l419 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 1040 0 1 {name=l420 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1110 990 0 0 {name=l58 sig_type=std_logic lab=ck90reg}
C {devices/lab_pin.sym} 1110 1010 0 0 {name=l59 sig_type=std_logic lab=d1l}
C {devices/lab_pin.sym} 1290 990 0 1 {name=l60 sig_type=std_logic lab=rd[1]}
T {rd[1], valid 2.0 .. 3.6 ns + tcq} 1300 970 0 0 0.2 0.2 {}
C {xschem/wk_dff_dynamic.sym} 1200 1110 0 0 {name=XR2}
C {devices/lab_pin.sym} 1200 1070 0 1 {name=l421 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 1150 0 1 {name=l422 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1110 1100 0 0 {name=l61 sig_type=std_logic lab=ck90reg}
C {devices/lab_pin.sym} 1110 1120 0 0 {name=l62 sig_type=std_logic lab=e0l}
C {devices/lab_pin.sym} 1290 1100 0 1 {name=l63 sig_type=std_logic lab=re[0]}
T {re[0], valid 2.0 .. 3.6 ns + tcq} 1300 1080 0 0 0.2 0.2 {}
C {xschem/wk_dff_dynamic.sym} 1200 1220 0 0 {name=XR3}
C {devices/lab_pin.sym} 1200 1180 0 1 {name=l423 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 1260 0 1 {name=l424 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1110 1210 0 0 {name=l64 sig_type=std_logic lab=ck90reg}
C {devices/lab_pin.sym} 1110 1230 0 0 {name=l65 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 1290 1210 0 1 {name=l66 sig_type=std_logic lab=re[1]}
T {re[1], valid 2.0 .. 3.6 ns + tcq} 1300 1190 0 0 0.2 0.2 {}
T {local register clocks} -1400 -780 0 0 0.3 0.3 {}
T {The register clocks are buffered so that each clock pin stays below the kit cells' load; the ring bench's clock load follows these pins.} -1400 -750 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -1400 -650 0 0 {name=MB01 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1380 -680 0 1 {name=l501 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1420 -650 0 0 {name=l502 sig_type=std_logic lab=ck0}
C {devices/lab_pin.sym} -1380 -620 0 1 {name=l503 sig_type=std_logic lab=ck0b}
C {devices/lab_pin.sym} -1380 -650 0 1 {name=l504 sig_type=std_logic lab=vdd}
T {pin 3.5 fF with XL3, kit cells 4.1 (ss)} -1340 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1400 -530 0 0 {name=MB02 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1380 -560 0 1 {name=l505 sig_type=std_logic lab=ck0b}
C {devices/lab_pin.sym} -1420 -530 0 0 {name=l506 sig_type=std_logic lab=ck0}
C {devices/lab_pin.sym} -1380 -500 0 1 {name=l507 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1380 -530 0 1 {name=l508 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -650 0 0 {name=MB03 L=0.15 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -980 -680 0 1 {name=l509 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1020 -650 0 0 {name=l510 sig_type=std_logic lab=ck0b}
C {devices/lab_pin.sym} -980 -620 0 1 {name=l511 sig_type=std_logic lab=ck0reg}
C {devices/lab_pin.sym} -980 -650 0 1 {name=l512 sig_type=std_logic lab=vdd}
T {7 fF of register clocks: 86 ps at ss} -940 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 -530 0 0 {name=MB04 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -980 -560 0 1 {name=l513 sig_type=std_logic lab=ck0reg}
C {devices/lab_pin.sym} -1020 -530 0 0 {name=l514 sig_type=std_logic lab=ck0b}
C {devices/lab_pin.sym} -980 -500 0 1 {name=l515 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -980 -530 0 1 {name=l516 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1400 -350 0 0 {name=MB1801 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1380 -380 0 1 {name=l517 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1420 -350 0 0 {name=l518 sig_type=std_logic lab=ck180}
C {devices/lab_pin.sym} -1380 -320 0 1 {name=l519 sig_type=std_logic lab=ck180b}
C {devices/lab_pin.sym} -1380 -350 0 1 {name=l520 sig_type=std_logic lab=vdd}
T {pin 3.4 fF with XL1, kit cells 4.0 (ss)} -1340 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1400 -230 0 0 {name=MB1802 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1380 -260 0 1 {name=l521 sig_type=std_logic lab=ck180b}
C {devices/lab_pin.sym} -1420 -230 0 0 {name=l522 sig_type=std_logic lab=ck180}
C {devices/lab_pin.sym} -1380 -200 0 1 {name=l523 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1380 -230 0 1 {name=l524 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -350 0 0 {name=MB1803 L=0.15 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -980 -380 0 1 {name=l525 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1020 -350 0 0 {name=l526 sig_type=std_logic lab=ck180b}
C {devices/lab_pin.sym} -980 -320 0 1 {name=l527 sig_type=std_logic lab=ck180reg}
C {devices/lab_pin.sym} -980 -350 0 1 {name=l528 sig_type=std_logic lab=vdd}
T {7 fF of register clocks: 87 ps at ss} -940 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 -230 0 0 {name=MB1804 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -980 -260 0 1 {name=l529 sig_type=std_logic lab=ck180reg}
C {devices/lab_pin.sym} -1020 -230 0 0 {name=l530 sig_type=std_logic lab=ck180b}
C {devices/lab_pin.sym} -980 -200 0 1 {name=l531 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -980 -230 0 1 {name=l532 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1400 -50 0 0 {name=MB901 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1380 -80 0 1 {name=l533 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1420 -50 0 0 {name=l534 sig_type=std_logic lab=ck90}
C {devices/lab_pin.sym} -1380 -20 0 1 {name=l535 sig_type=std_logic lab=ck90b}
C {devices/lab_pin.sym} -1380 -50 0 1 {name=l536 sig_type=std_logic lab=vdd}
T {pin 2.2 fF, kit cells 6.9 (ss)} -1340 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1400 70 0 0 {name=MB902 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1380 40 0 1 {name=l537 sig_type=std_logic lab=ck90b}
C {devices/lab_pin.sym} -1420 70 0 0 {name=l538 sig_type=std_logic lab=ck90}
C {devices/lab_pin.sym} -1380 100 0 1 {name=l539 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1380 70 0 1 {name=l540 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -50 0 0 {name=MB903 L=0.15 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -980 -80 0 1 {name=l541 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1020 -50 0 0 {name=l542 sig_type=std_logic lab=ck90b}
C {devices/lab_pin.sym} -980 -20 0 1 {name=l543 sig_type=std_logic lab=ck90reg}
C {devices/lab_pin.sym} -980 -50 0 1 {name=l544 sig_type=std_logic lab=vdd}
T {16 fF: 105 ps at ss} -940 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 70 0 0 {name=MB904 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -980 40 0 1 {name=l545 sig_type=std_logic lab=ck90reg}
C {devices/lab_pin.sym} -1020 70 0 0 {name=l546 sig_type=std_logic lab=ck90b}
C {devices/lab_pin.sym} -980 100 0 1 {name=l547 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -980 70 0 1 {name=l548 sig_type=std_logic lab=vss}
