v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=vbn}
C {ipin.sym} -400 120 0 0 {name=p4 lab=vbp}
C {ipin.sym} -400 160 0 0 {name=p5 lab=vcm}
C {ipin.sym} -400 200 0 0 {name=p6 lab=vtune}
C {ipin.sym} -400 240 0 0 {name=p7 lab=inp}
C {ipin.sym} -400 280 0 0 {name=p8 lab=inn}
C {opin.sym} -400 320 0 0 {name=p9 lab=outp}
C {opin.sym} -400 360 0 0 {name=p10 lab=outn}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.5 W=30 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=gp}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=sp}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {input pair, 15 um2: its 40 fF input and 48 fF output sit on the smallest node; four fingers of 7.5 um as drawn, since the models bin on finger width} -40 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2 L=0.5 W=30 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=outp}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=gn}
C {lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=sn}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M3 L=4 W=60 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=sp}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {split tails, 60 uA, 240 um2 each, four fingers of 15 um as drawn} 360 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M4 L=4 W=60 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=sn}
C {lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 620 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=M5 L=2 W=7 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 sig_type=std_logic lab=sp}
C {lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 820 30 0 0 {name=l19 sig_type=std_logic lab=mid}
C {lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=mid}
T {triode degeneration, body on mid (isolated p-well); W=7 reaches 1.15 times the target at ss_hot} 760 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=M6 L=2 W=7 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 sig_type=std_logic lab=sn}
C {lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 1020 30 0 0 {name=l23 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1020 0 0 0 {name=l24 sig_type=std_logic lab=mid}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M7 L=4 W=84 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l26 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1220 30 0 0 {name=l27 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1220 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {fixed load, 42 uA on vbp} 1160 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=M8 L=4 W=84 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 0 0 0 {name=l30 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1420 30 0 0 {name=l31 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1420 0 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=M9 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l34 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 20 430 0 0 {name=l35 sig_type=std_logic lab=cn}
C {lab_pin.sym} 20 400 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {common-mode load, fast third of 18 uA} -40 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 400 0 0 {name=M10 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 400 0 0 {name=l38 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 220 430 0 0 {name=l39 sig_type=std_logic lab=cp}
C {lab_pin.sym} 220 400 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 400 0 0 {name=M11 L=0.5 W=40 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l41 sig_type=std_logic lab=cn}
C {lab_pin.sym} 380 400 0 0 {name=l42 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 420 430 0 0 {name=l43 sig_type=std_logic lab=outn}
C {lab_pin.sym} 420 400 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {load cascode, same density as M14, five fingers of 8 um as drawn} 360 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 400 0 0 {name=M12 L=0.5 W=40 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l45 sig_type=std_logic lab=cp}
C {lab_pin.sym} 580 400 0 0 {name=l46 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 620 430 0 0 {name=l47 sig_type=std_logic lab=outp}
C {lab_pin.sym} 620 400 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 400 0 0 {name=M13 L=2 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 400 0 0 {name=l50 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 820 430 0 0 {name=l51 sig_type=std_logic lab=cd}
C {lab_pin.sym} 820 400 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {CMFB mirror input, 12 uA, 4 um fingers like the loads} 760 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 400 0 0 {name=M14 L=0.5 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l53 sig_type=std_logic lab=cd}
C {lab_pin.sym} 980 400 0 0 {name=l54 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1020 430 0 0 {name=l55 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1020 400 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 400 0 0 {name=M15 L=2 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 400 0 0 {name=l58 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1220 430 0 0 {name=l59 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1220 400 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {dummy diode, copy of M13 for sense drain balance} 1160 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=M16 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l61 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1380 400 0 0 {name=l62 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1420 430 0 0 {name=l63 sig_type=std_logic lab=ta}
C {lab_pin.sym} 1420 400 0 0 {name=l64 sig_type=std_logic lab=vss}
T {CMFB sense pairs, W/L=4 to stay linear over the output swing, 4 um2 to keep the output light} 1360 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M17 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l65 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} -20 800 0 0 {name=l66 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 20 830 0 0 {name=l67 sig_type=std_logic lab=ta}
C {lab_pin.sym} 20 800 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=M18 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l69 sig_type=std_logic lab=dump}
C {lab_pin.sym} 180 800 0 0 {name=l70 sig_type=std_logic lab=outn}
C {lab_pin.sym} 220 830 0 0 {name=l71 sig_type=std_logic lab=tb}
C {lab_pin.sym} 220 800 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=M19 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l73 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 380 800 0 0 {name=l74 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 420 830 0 0 {name=l75 sig_type=std_logic lab=tb}
C {lab_pin.sym} 420 800 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=M20 L=4 W=12 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l77 sig_type=std_logic lab=ta}
C {lab_pin.sym} 580 800 0 0 {name=l78 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 620 830 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 800 0 0 {name=l80 sig_type=std_logic lab=vss}
T {sense tails, 12 uA each, two fingers of 6 um as drawn} 560 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=M21 L=4 W=12 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l81 sig_type=std_logic lab=tb}
C {lab_pin.sym} 780 800 0 0 {name=l82 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 830 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 800 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 800 0 0 {name=M22 L=2.6 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 800 0 0 {name=l86 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1020 830 0 0 {name=l87 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1020 800 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {cascode bias, 3 uA, L set for the best Gm rout at full swing at ss_hot and ss_cold} 960 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=M23 L=4 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l89 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1180 800 0 0 {name=l90 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 830 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 800 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 800 0 0 {name=M24 L=2 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 770 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 800 0 0 {name=l98 sig_type=std_logic lab=cmfb_slow}
C {lab_pin.sym} 1420 830 0 0 {name=l99 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1420 800 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {common-mode load, slow two thirds} 1360 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 800 0 0 {name=M25 L=2 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 770 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 800 0 0 {name=l102 sig_type=std_logic lab=cmfb_slow}
C {lab_pin.sym} 1620 830 0 0 {name=l103 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1620 800 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1820 800 0 0 {name=R1 W=0.35 L=1500 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l105 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1820 830 0 0 {name=l106 sig_type=std_logic lab=cmfb_slow}
C {lab_pin.sym} 1800 800 0 0 {name=l107 sig_type=std_logic lab=vss}
T {About 1.4 MOhm. The slow loads carry two thirds of the CMFB current but their
gates lag behind R1, so the loop crosses over on the fast third alone and the
large L=2 gates stay out of its phase margin.} 1860 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1200 0 0 {name=R2 W=0.35 L=5 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 400 1170 0 0 {name=l108 sig_type=std_logic lab=inp}
C {lab_pin.sym} 400 1230 0 0 {name=l109 sig_type=std_logic lab=gp}
C {lab_pin.sym} 380 1200 0 0 {name=l110 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 1200 0 0 {name=R3 W=0.35 L=5 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 600 1170 0 0 {name=l111 sig_type=std_logic lab=inn}
C {lab_pin.sym} 600 1230 0 0 {name=l112 sig_type=std_logic lab=gn}
C {lab_pin.sym} 580 1200 0 0 {name=l113 sig_type=std_logic lab=vss}
T {Gate resistors, about 5.5 kOhm. The channel of the triode devices and the tails load the
sources, which gives Gm a lead of 2.5 degrees at 20 MHz and the biquads too little Q and delay;
the gate resistor and the input capacitance put a pole on that zero.} 360 1260 0 0 0.2 0.2 {}
