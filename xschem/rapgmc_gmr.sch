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
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1A L=0.5 W=60 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=sp}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {input pair, 1 uA/um like the vcm replica} -40 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2A L=0.5 W=60 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=outp}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=sn}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M3A L=4 W=60 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=sp}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {split tails, 60 uA, 240 um2 each} 360 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M4A L=4 W=60 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=sn}
C {lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 620 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=M5A L=2 W=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 sig_type=std_logic lab=sp}
C {lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 820 30 0 0 {name=l19 sig_type=std_logic lab=mid}
C {lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=mid}
T {triode degeneration, body on mid (isolated p-well)} 760 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=M6A L=2 W=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 sig_type=std_logic lab=sn}
C {lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 1020 30 0 0 {name=l23 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1020 0 0 0 {name=l24 sig_type=std_logic lab=mid}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M7A L=4 W=84 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l26 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1220 30 0 0 {name=l27 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1220 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {fixed load, 42 uA on vbp} 1160 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=M8A L=4 W=84 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 0 0 0 {name=l30 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1420 30 0 0 {name=l31 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1420 0 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=M9A L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l34 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 20 430 0 0 {name=l35 sig_type=std_logic lab=cn}
C {lab_pin.sym} 20 400 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {common-mode load, fast third of 18 uA} -40 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 400 0 0 {name=M10A L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 400 0 0 {name=l38 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 220 430 0 0 {name=l39 sig_type=std_logic lab=cp}
C {lab_pin.sym} 220 400 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 400 0 0 {name=M11A L=0.5 W=40 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l41 sig_type=std_logic lab=cn}
C {lab_pin.sym} 380 400 0 0 {name=l42 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 420 430 0 0 {name=l43 sig_type=std_logic lab=outn}
C {lab_pin.sym} 420 400 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {load cascode, same density as M14} 360 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 400 0 0 {name=M12A L=0.5 W=40 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l45 sig_type=std_logic lab=cp}
C {lab_pin.sym} 580 400 0 0 {name=l46 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 620 430 0 0 {name=l47 sig_type=std_logic lab=outp}
C {lab_pin.sym} 620 400 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 400 0 0 {name=M13A L=2 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 400 0 0 {name=l50 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 820 430 0 0 {name=l51 sig_type=std_logic lab=cd}
C {lab_pin.sym} 820 400 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {CMFB mirror input, 12 uA, 4 um fingers like the loads} 760 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 400 0 0 {name=M14A L=0.5 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l53 sig_type=std_logic lab=cd}
C {lab_pin.sym} 980 400 0 0 {name=l54 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1020 430 0 0 {name=l55 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1020 400 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 400 0 0 {name=M15A L=2 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 400 0 0 {name=l58 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1220 430 0 0 {name=l59 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1220 400 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {dummy diode, copy of M13 for sense drain balance} 1160 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=M16A L=2 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l61 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1380 400 0 0 {name=l62 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1420 430 0 0 {name=l63 sig_type=std_logic lab=ta}
C {lab_pin.sym} 1420 400 0 0 {name=l64 sig_type=std_logic lab=vss}
T {CMFB sense pairs, 16 um2, W/L=4 to stay linear over the output swing} 1360 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M17A L=2 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l65 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} -20 800 0 0 {name=l66 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 20 830 0 0 {name=l67 sig_type=std_logic lab=ta}
C {lab_pin.sym} 20 800 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=M18A L=2 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l69 sig_type=std_logic lab=dump}
C {lab_pin.sym} 180 800 0 0 {name=l70 sig_type=std_logic lab=outn}
C {lab_pin.sym} 220 830 0 0 {name=l71 sig_type=std_logic lab=tb}
C {lab_pin.sym} 220 800 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=M19A L=2 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l73 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 380 800 0 0 {name=l74 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 420 830 0 0 {name=l75 sig_type=std_logic lab=tb}
C {lab_pin.sym} 420 800 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=M20A L=4 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l77 sig_type=std_logic lab=ta}
C {lab_pin.sym} 580 800 0 0 {name=l78 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 620 830 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 800 0 0 {name=l80 sig_type=std_logic lab=vss}
T {sense tails, 12 uA each} 560 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=M21A L=4 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l81 sig_type=std_logic lab=tb}
C {lab_pin.sym} 780 800 0 0 {name=l82 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 830 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 800 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 800 0 0 {name=M22A L=3 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 800 0 0 {name=l86 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1020 830 0 0 {name=l87 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1020 800 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {cascode bias, 3 uA} 960 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=M23A L=4 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l89 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1180 800 0 0 {name=l90 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 830 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 800 0 0 {name=l92 sig_type=std_logic lab=vss}
C {capa.sym} 0 1200 0 0 {name=Cw1A m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1170 0 0 {name=l93 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 0 1230 0 0 {name=l94 sig_type=std_logic lab=vdd}
T {wire load estimate} -40 1260 0 0 0.2 0.2 {}
C {capa.sym} 200 1200 0 0 {name=Cw2A m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 1170 0 0 {name=l95 sig_type=std_logic lab=sp}
C {lab_pin.sym} 200 1230 0 0 {name=l96 sig_type=std_logic lab=sn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 800 0 0 {name=M24A L=2 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 770 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 800 0 0 {name=l98 sig_type=std_logic lab=cmfb_slow}
C {lab_pin.sym} 1420 830 0 0 {name=l99 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1420 800 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {common-mode load, slow two thirds} 1360 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 800 0 0 {name=M25A L=2 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 770 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 800 0 0 {name=l102 sig_type=std_logic lab=cmfb_slow}
C {lab_pin.sym} 1620 830 0 0 {name=l103 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1620 800 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1820 800 0 0 {name=R1A W=0.35 L=1500 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l105 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1820 830 0 0 {name=l106 sig_type=std_logic lab=cmfb_slow}
C {lab_pin.sym} 1800 800 0 0 {name=l107 sig_type=std_logic lab=vss}
T {About 1.4 MOhm. The slow loads carry two thirds of the CMFB current but their
gates lag behind R1, so the loop crosses over on the fast third alone and the
large L=2 gates stay out of its phase margin.} 1860 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=M1B L=0.5 W=60 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l108 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 1400 0 0 {name=l109 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 1430 0 0 {name=l110 sig_type=std_logic lab=sp_b}
C {lab_pin.sym} 20 1400 0 0 {name=l111 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1400 0 0 {name=M2B L=0.5 W=60 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1370 0 0 {name=l112 sig_type=std_logic lab=outp}
C {lab_pin.sym} 180 1400 0 0 {name=l113 sig_type=std_logic lab=inn}
C {lab_pin.sym} 220 1430 0 0 {name=l114 sig_type=std_logic lab=sn_b}
C {lab_pin.sym} 220 1400 0 0 {name=l115 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1400 0 0 {name=M3B L=4 W=60 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1370 0 0 {name=l116 sig_type=std_logic lab=sp_b}
C {lab_pin.sym} 380 1400 0 0 {name=l117 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 1430 0 0 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1400 0 0 {name=l119 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1400 0 0 {name=M4B L=4 W=60 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1370 0 0 {name=l120 sig_type=std_logic lab=sn_b}
C {lab_pin.sym} 580 1400 0 0 {name=l121 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 620 1430 0 0 {name=l122 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1400 0 0 {name=l123 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1400 0 0 {name=M5B L=2 W=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1370 0 0 {name=l124 sig_type=std_logic lab=sp_b}
C {lab_pin.sym} 780 1400 0 0 {name=l125 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 820 1430 0 0 {name=l126 sig_type=std_logic lab=mid_b}
C {lab_pin.sym} 820 1400 0 0 {name=l127 sig_type=std_logic lab=mid_b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1400 0 0 {name=M6B L=2 W=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 0 {name=l128 sig_type=std_logic lab=sn_b}
C {lab_pin.sym} 980 1400 0 0 {name=l129 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 1020 1430 0 0 {name=l130 sig_type=std_logic lab=mid_b}
C {lab_pin.sym} 1020 1400 0 0 {name=l131 sig_type=std_logic lab=mid_b}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1400 0 0 {name=M7B L=4 W=84 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 0 {name=l132 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 1400 0 0 {name=l133 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1220 1430 0 0 {name=l134 sig_type=std_logic lab=cn_b}
C {lab_pin.sym} 1220 1400 0 0 {name=l135 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1400 0 0 {name=M8B L=4 W=84 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1370 0 0 {name=l136 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 1400 0 0 {name=l137 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1420 1430 0 0 {name=l138 sig_type=std_logic lab=cp_b}
C {lab_pin.sym} 1420 1400 0 0 {name=l139 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1800 0 0 {name=M9B L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l140 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1800 0 0 {name=l141 sig_type=std_logic lab=cmfb_b}
C {lab_pin.sym} 20 1830 0 0 {name=l142 sig_type=std_logic lab=cn_b}
C {lab_pin.sym} 20 1800 0 0 {name=l143 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1800 0 0 {name=M10B L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1770 0 0 {name=l144 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 1800 0 0 {name=l145 sig_type=std_logic lab=cmfb_b}
C {lab_pin.sym} 220 1830 0 0 {name=l146 sig_type=std_logic lab=cp_b}
C {lab_pin.sym} 220 1800 0 0 {name=l147 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1800 0 0 {name=M11B L=0.5 W=40 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1770 0 0 {name=l148 sig_type=std_logic lab=cn_b}
C {lab_pin.sym} 380 1800 0 0 {name=l149 sig_type=std_logic lab=vcas_b}
C {lab_pin.sym} 420 1830 0 0 {name=l150 sig_type=std_logic lab=outn}
C {lab_pin.sym} 420 1800 0 0 {name=l151 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1800 0 0 {name=M12B L=0.5 W=40 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1770 0 0 {name=l152 sig_type=std_logic lab=cp_b}
C {lab_pin.sym} 580 1800 0 0 {name=l153 sig_type=std_logic lab=vcas_b}
C {lab_pin.sym} 620 1830 0 0 {name=l154 sig_type=std_logic lab=outp}
C {lab_pin.sym} 620 1800 0 0 {name=l155 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1800 0 0 {name=M13B L=2 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1770 0 0 {name=l156 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 1800 0 0 {name=l157 sig_type=std_logic lab=cmfb_b}
C {lab_pin.sym} 820 1830 0 0 {name=l158 sig_type=std_logic lab=cd_b}
C {lab_pin.sym} 820 1800 0 0 {name=l159 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1800 0 0 {name=M14B L=0.5 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1770 0 0 {name=l160 sig_type=std_logic lab=cd_b}
C {lab_pin.sym} 980 1800 0 0 {name=l161 sig_type=std_logic lab=vcas_b}
C {lab_pin.sym} 1020 1830 0 0 {name=l162 sig_type=std_logic lab=cmfb_b}
C {lab_pin.sym} 1020 1800 0 0 {name=l163 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1800 0 0 {name=M15B L=2 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 0 {name=l164 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 1800 0 0 {name=l165 sig_type=std_logic lab=dump_b}
C {lab_pin.sym} 1220 1830 0 0 {name=l166 sig_type=std_logic lab=dump_b}
C {lab_pin.sym} 1220 1800 0 0 {name=l167 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1800 0 0 {name=M16B L=2 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1770 0 0 {name=l168 sig_type=std_logic lab=dump_b}
C {lab_pin.sym} 1380 1800 0 0 {name=l169 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1420 1830 0 0 {name=l170 sig_type=std_logic lab=ta_b}
C {lab_pin.sym} 1420 1800 0 0 {name=l171 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=M17B L=2 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2170 0 0 {name=l172 sig_type=std_logic lab=cmfb_b}
C {lab_pin.sym} -20 2200 0 0 {name=l173 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 20 2230 0 0 {name=l174 sig_type=std_logic lab=ta_b}
C {lab_pin.sym} 20 2200 0 0 {name=l175 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 2200 0 0 {name=M18B L=2 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2170 0 0 {name=l176 sig_type=std_logic lab=dump_b}
C {lab_pin.sym} 180 2200 0 0 {name=l177 sig_type=std_logic lab=outn}
C {lab_pin.sym} 220 2230 0 0 {name=l178 sig_type=std_logic lab=tb_b}
C {lab_pin.sym} 220 2200 0 0 {name=l179 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 2200 0 0 {name=M19B L=2 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2170 0 0 {name=l180 sig_type=std_logic lab=cmfb_b}
C {lab_pin.sym} 380 2200 0 0 {name=l181 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 420 2230 0 0 {name=l182 sig_type=std_logic lab=tb_b}
C {lab_pin.sym} 420 2200 0 0 {name=l183 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 2200 0 0 {name=M20B L=4 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2170 0 0 {name=l184 sig_type=std_logic lab=ta_b}
C {lab_pin.sym} 580 2200 0 0 {name=l185 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 620 2230 0 0 {name=l186 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 2200 0 0 {name=l187 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 2200 0 0 {name=M21B L=4 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2170 0 0 {name=l188 sig_type=std_logic lab=tb_b}
C {lab_pin.sym} 780 2200 0 0 {name=l189 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 2230 0 0 {name=l190 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 2200 0 0 {name=l191 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 2200 0 0 {name=M22B L=3 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 2170 0 0 {name=l192 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 2200 0 0 {name=l193 sig_type=std_logic lab=vcas_b}
C {lab_pin.sym} 1020 2230 0 0 {name=l194 sig_type=std_logic lab=vcas_b}
C {lab_pin.sym} 1020 2200 0 0 {name=l195 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2200 0 0 {name=M23B L=4 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2170 0 0 {name=l196 sig_type=std_logic lab=vcas_b}
C {lab_pin.sym} 1180 2200 0 0 {name=l197 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 2230 0 0 {name=l198 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 2200 0 0 {name=l199 sig_type=std_logic lab=vss}
C {capa.sym} 0 2600 0 0 {name=Cw1B m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 2570 0 0 {name=l200 sig_type=std_logic lab=cmfb_b}
C {lab_pin.sym} 0 2630 0 0 {name=l201 sig_type=std_logic lab=vdd}
C {capa.sym} 200 2600 0 0 {name=Cw2B m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 2570 0 0 {name=l202 sig_type=std_logic lab=sp_b}
C {lab_pin.sym} 200 2630 0 0 {name=l203 sig_type=std_logic lab=sn_b}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 2200 0 0 {name=M24B L=2 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 2170 0 0 {name=l204 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 2200 0 0 {name=l205 sig_type=std_logic lab=cmfb_slow_b}
C {lab_pin.sym} 1420 2230 0 0 {name=l206 sig_type=std_logic lab=cn_b}
C {lab_pin.sym} 1420 2200 0 0 {name=l207 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 2200 0 0 {name=M25B L=2 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 2170 0 0 {name=l208 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 2200 0 0 {name=l209 sig_type=std_logic lab=cmfb_slow_b}
C {lab_pin.sym} 1620 2230 0 0 {name=l210 sig_type=std_logic lab=cp_b}
C {lab_pin.sym} 1620 2200 0 0 {name=l211 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1820 2200 0 0 {name=R1B W=0.35 L=1500 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 1820 2170 0 0 {name=l212 sig_type=std_logic lab=cmfb_b}
C {lab_pin.sym} 1820 2230 0 0 {name=l213 sig_type=std_logic lab=cmfb_slow_b}
C {lab_pin.sym} 1800 2200 0 0 {name=l214 sig_type=std_logic lab=vss}
