v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=vbn}
C {ipin.sym} -400 120 0 0 {name=p4 lab=enb}
C {ipin.sym} -400 160 0 0 {name=p5 lab=v0p}
C {ipin.sym} -400 200 0 0 {name=p6 lab=v0n}
C {ipin.sym} -400 240 0 0 {name=p7 lab=v1}
C {ipin.sym} -400 280 0 0 {name=p8 lab=v2}
C {opin.sym} -400 320 0 0 {name=p9 lab=vtune}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Menp W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=en}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {enable inverter} -60 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=Menn W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l5 sig_type=std_logic lab=en}
C {lab_pin.sym} 220 0 0 0 {name=l6 sig_type=std_logic lab=enb}
C {lab_pin.sym} 260 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=Mclr W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l9 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 460 0 0 0 {name=l10 sig_type=std_logic lab=enb}
C {lab_pin.sym} 500 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {hold clear, L=0.5 for low leakage} 420 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 0 0 0 {name=Moffp W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 30 0 0 {name=l13 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 700 0 0 0 {name=l14 sig_type=std_logic lab=en}
C {lab_pin.sym} 740 -30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {bias lines off when disabled} 660 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 0 0 0 {name=Moffpc W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 30 0 0 {name=l17 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 940 0 0 0 {name=l18 sig_type=std_logic lab=en}
C {lab_pin.sym} 980 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=Moffnc W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l21 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1180 0 0 0 {name=l22 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1220 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=Mofft W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l25 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1420 0 0 0 {name=l26 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1460 30 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 0 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=Mb1 W=8 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l29 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1660 0 0 0 {name=l30 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1700 30 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 0 0 0 {name=l32 sig_type=std_logic lab=vss}
T {8 uA, vbn standard} 1620 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 240 0 0 {name=Mb2 W=18.82 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l33 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -20 240 0 0 {name=l34 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 210 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 240 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {mirrors at fold source density} -60 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 240 0 0 {name=Mb3 W=18.82 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 270 0 0 {name=l37 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 220 240 0 0 {name=l38 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 260 210 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 240 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 480 240 0 0 {name=Mb4 W=20 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 210 0 0 {name=l41 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 460 240 0 0 {name=l42 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 500 270 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 240 0 0 {name=l44 sig_type=std_logic lab=vss}
T {tail diode at tail density} 420 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 240 0 0 {name=Mb5 W=9.41 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 270 0 0 {name=l45 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 700 240 0 0 {name=l46 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 740 210 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 240 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 960 240 0 0 {name=Mb6 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 210 0 0 {name=l49 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 940 240 0 0 {name=l50 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 980 270 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 240 0 0 {name=l52 sig_type=std_logic lab=vss}
T {weak diode, mirror VDS near 0.25 V} 900 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 240 0 0 {name=Mb7 W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 210 0 0 {name=l53 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1180 240 0 0 {name=l54 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 270 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 240 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 240 0 0 {name=Mb8 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 270 0 0 {name=l57 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1420 240 0 0 {name=l58 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1460 210 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 240 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {fold nodes 0.35 V below vdd} 1380 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 240 0 0 {name=M1 W=80 L=2 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 210 0 0 {name=l61 sig_type=std_logic lab=foldx}
C {lab_pin.sym} 1660 240 0 0 {name=l62 sig_type=std_logic lab=v1}
C {lab_pin.sym} 1700 270 0 0 {name=l63 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1700 240 0 0 {name=l64 sig_type=std_logic lab=vss}
T {lvt for low vcm, 160 um2 for offset} 1620 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 480 0 0 {name=M2 W=80 L=2 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l65 sig_type=std_logic lab=foldy}
C {lab_pin.sym} -20 480 0 0 {name=l66 sig_type=std_logic lab=v2}
C {lab_pin.sym} 20 510 0 0 {name=l67 sig_type=std_logic lab=s2}
C {lab_pin.sym} 20 480 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 480 0 0 {name=M3 W=80 L=2 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 450 0 0 {name=l69 sig_type=std_logic lab=foldx}
C {lab_pin.sym} 220 480 0 0 {name=l70 sig_type=std_logic lab=v0n}
C {lab_pin.sym} 260 510 0 0 {name=l71 sig_type=std_logic lab=s3}
C {lab_pin.sym} 260 480 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 480 0 0 {name=M4 W=80 L=2 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 450 0 0 {name=l73 sig_type=std_logic lab=foldy}
C {lab_pin.sym} 460 480 0 0 {name=l74 sig_type=std_logic lab=v0p}
C {lab_pin.sym} 500 510 0 0 {name=l75 sig_type=std_logic lab=s4}
C {lab_pin.sym} 500 480 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 480 0 0 {name=R1 W=2 L=90 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 720 450 0 0 {name=l77 sig_type=std_logic lab=s1}
C {lab_pin.sym} 720 510 0 0 {name=l78 sig_type=std_logic lab=s2}
C {lab_pin.sym} 700 480 0 0 {name=l79 sig_type=std_logic lab=vss}
T {15 kOhm, linear to 400 mV, 180 um2} 660 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 480 0 0 {name=R2 W=2 L=90 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 960 450 0 0 {name=l80 sig_type=std_logic lab=s3}
C {lab_pin.sym} 960 510 0 0 {name=l81 sig_type=std_logic lab=s4}
C {lab_pin.sym} 940 480 0 0 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 480 0 0 {name=Mt1 W=65 L=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 450 0 0 {name=l83 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1180 480 0 0 {name=l84 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1220 510 0 0 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 480 0 0 {name=l86 sig_type=std_logic lab=vss}
T {split tails 26 uA, 650 um2 each} 1140 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 480 0 0 {name=Mt2 W=65 L=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 450 0 0 {name=l87 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1420 480 0 0 {name=l88 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1460 510 0 0 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 480 0 0 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 480 0 0 {name=Mt3 W=65 L=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 450 0 0 {name=l91 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1660 480 0 0 {name=l92 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1700 510 0 0 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 480 0 0 {name=l94 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=Mt4 W=65 L=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l95 sig_type=std_logic lab=s4}
C {lab_pin.sym} -20 720 0 0 {name=l96 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 20 750 0 0 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 720 0 0 {name=l98 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 720 0 0 {name=M5 W=160 L=4 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 750 0 0 {name=l99 sig_type=std_logic lab=foldx}
C {lab_pin.sym} 220 720 0 0 {name=l100 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 260 690 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 720 0 0 {name=l102 sig_type=std_logic lab=vdd}
T {fold sources 68 uA, near weak inversion} 180 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 720 0 0 {name=M6 W=160 L=4 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 750 0 0 {name=l103 sig_type=std_logic lab=foldy}
C {lab_pin.sym} 460 720 0 0 {name=l104 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 500 690 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 720 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 720 0 0 {name=M7 W=40 L=1 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 750 0 0 {name=l107 sig_type=std_logic lab=mx}
C {lab_pin.sym} 700 720 0 0 {name=l108 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 740 690 0 0 {name=l109 sig_type=std_logic lab=foldx}
C {lab_pin.sym} 740 720 0 0 {name=l110 sig_type=std_logic lab=vdd}
T {cascodes} 660 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 720 0 0 {name=M8 W=40 L=1 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 750 0 0 {name=l111 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 940 720 0 0 {name=l112 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 980 690 0 0 {name=l113 sig_type=std_logic lab=foldy}
C {lab_pin.sym} 980 720 0 0 {name=l114 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 720 0 0 {name=M9 W=10 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 690 0 0 {name=l115 sig_type=std_logic lab=mx}
C {lab_pin.sym} 1180 720 0 0 {name=l116 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1220 750 0 0 {name=l117 sig_type=std_logic lab=cx}
C {lab_pin.sym} 1220 720 0 0 {name=l118 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 720 0 0 {name=M10 W=10 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 690 0 0 {name=l119 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 1420 720 0 0 {name=l120 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1460 750 0 0 {name=l121 sig_type=std_logic lab=cy}
C {lab_pin.sym} 1460 720 0 0 {name=l122 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 720 0 0 {name=M11 W=32 L=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 690 0 0 {name=l123 sig_type=std_logic lab=cx}
C {lab_pin.sym} 1660 720 0 0 {name=l124 sig_type=std_logic lab=mx}
C {lab_pin.sym} 1700 750 0 0 {name=l125 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 720 0 0 {name=l126 sig_type=std_logic lab=vss}
T {output mirror, 256 um2} 1620 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=M12 W=32 L=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l127 sig_type=std_logic lab=cy}
C {lab_pin.sym} -20 960 0 0 {name=l128 sig_type=std_logic lab=mx}
C {lab_pin.sym} 20 990 0 0 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 960 0 0 {name=l130 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 960 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=11 spiceprefix=X}
C {lab_pin.sym} 240 930 0 0 {name=l131 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 240 990 0 0 {name=l132 sig_type=std_logic lab=vss}
T {hold 20 pF, MF allowed since unmatched} 180 880 0 0 0.2 0.2 {}
C {capa.sym} 480 960 0 0 {name=Cw1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 480 930 0 0 {name=l133 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 480 990 0 0 {name=l134 sig_type=std_logic lab=vss}
T {wire load estimate} 420 880 0 0 0.2 0.2 {}
C {capa.sym} 720 960 0 0 {name=Cw2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 720 930 0 0 {name=l135 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 720 990 0 0 {name=l136 sig_type=std_logic lab=vss}
