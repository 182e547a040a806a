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
T {ENABLE} -60 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Menp W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {inverter} -60 -80 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=Moffn W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l13 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 700 0 0 0 {name=l14 sig_type=std_logic lab=enb}
C {lab_pin.sym} 740 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {bias lines off when disabled} 660 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=Moffp W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l17 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 940 0 0 0 {name=l18 sig_type=std_logic lab=enb}
C {lab_pin.sym} 980 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {The fold-source bias line rests at vss behind the header switch, so the
large fold source gates settle in well under a microsecond at enable.} 900 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=Moffpc W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l22 sig_type=std_logic lab=en}
C {lab_pin.sym} 1220 30 0 0 {name=l23 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1220 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {Cascode gates rest at vdd, not vss: with the hold plate and n1 pulled
high, on cascodes would pass 30 uA through the fold sources into mx.} 1140 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=Moffo W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 0 0 0 {name=l30 sig_type=std_logic lab=en}
C {lab_pin.sym} 1700 30 0 0 {name=l31 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1700 0 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {output stage off} 1620 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 0 0 0 {name=Mofff W=0.42 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 0 0 0 {name=l34 sig_type=std_logic lab=en}
C {lab_pin.sym} 1940 30 0 0 {name=l35 sig_type=std_logic lab=foldy}
C {lab_pin.sym} 1940 0 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {Holds the top plate of C1 high while disabled. The fold node then
only falls at enable, which pushes vtune down rather than up. It is weak
because the fold source passes its current back into vdds and the bias
diodes: W=1 L=0.5 drew 17 uA with enable low; this one holds the plate
near 1.33 V (tt), and the IP draws 2.3 uA.} 1860 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 0 0 0 {name=Mhdr W=20 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 -30 0 0 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2140 0 0 0 {name=l132 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2180 30 0 0 {name=l133 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 2180 0 0 0 {name=l134 sig_type=std_logic lab=vdd}
T {header for the vbp family, 5 mV drop} 2100 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=Moffm W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l135 sig_type=std_logic lab=mx}
C {lab_pin.sym} 2380 0 0 0 {name=l136 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2420 30 0 0 {name=l137 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 0 0 0 {name=l138 sig_type=std_logic lab=vss}
T {Mirror starts from off. A stale gate on mx would pull n1 down
before the cascodes bias up and kick vtune at enable.} 2340 -120 0 0 0.2 0.2 {}
T {BIAS} -60 160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 280 0 0 {name=Mb1 W=8 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 250 0 0 {name=l37 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -20 280 0 0 {name=l38 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 310 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 280 0 0 {name=l40 sig_type=std_logic lab=vss}
T {8 uA} -60 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 280 0 0 {name=Mb2 W=35 L=14 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 250 0 0 {name=l41 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 220 280 0 0 {name=l42 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 260 310 0 0 {name=l43 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 260 280 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {fold source density} 180 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 280 0 0 {name=Mb3 W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 250 0 0 {name=l45 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 460 280 0 0 {name=l46 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 500 310 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 280 0 0 {name=l48 sig_type=std_logic lab=vss}
T {4 uA} 420 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 280 0 0 {name=Mb4 W=2 L=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 250 0 0 {name=l49 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 700 280 0 0 {name=l50 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 740 310 0 0 {name=l51 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 740 280 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {weak diode, fold nodes near vdd - 0.45 V} 660 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 280 0 0 {name=Mb5 W=17.5 L=14 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 250 0 0 {name=l53 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 940 280 0 0 {name=l54 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 980 310 0 0 {name=l55 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 980 280 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {4 uA} 900 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 280 0 0 {name=Mb6 W=1 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 250 0 0 {name=l57 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1180 280 0 0 {name=l58 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1220 310 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 280 0 0 {name=l60 sig_type=std_logic lab=vss}
T {weak diode, mirror VDS near 0.35 V} 1140 200 0 0 0.2 0.2 {}
T {INPUT PAIRS} -60 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 560 0 0 {name=M1 W=48 L=12 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l61 sig_type=std_logic lab=foldy}
C {lab_pin.sym} -20 560 0 0 {name=l62 sig_type=std_logic lab=v1}
C {lab_pin.sym} 20 590 0 0 {name=l63 sig_type=std_logic lab=sa}
C {lab_pin.sym} 20 560 0 0 {name=l64 sig_type=std_logic lab=vss}
T {Pairs take v1 against v0p and v2 against v0n, so each sits at zero
input at lock. lvt for low vcm, 576 um2 each for offset} -60 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 560 0 0 {name=M2 W=48 L=12 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 530 0 0 {name=l65 sig_type=std_logic lab=foldx}
C {lab_pin.sym} 220 560 0 0 {name=l66 sig_type=std_logic lab=v0p}
C {lab_pin.sym} 260 590 0 0 {name=l67 sig_type=std_logic lab=sa}
C {lab_pin.sym} 260 560 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 560 0 0 {name=M3 W=48 L=12 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 530 0 0 {name=l69 sig_type=std_logic lab=foldy}
C {lab_pin.sym} 460 560 0 0 {name=l70 sig_type=std_logic lab=v0n}
C {lab_pin.sym} 500 590 0 0 {name=l71 sig_type=std_logic lab=sb}
C {lab_pin.sym} 500 560 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 560 0 0 {name=M4 W=48 L=12 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 530 0 0 {name=l73 sig_type=std_logic lab=foldx}
C {lab_pin.sym} 700 560 0 0 {name=l74 sig_type=std_logic lab=v2}
C {lab_pin.sym} 740 590 0 0 {name=l75 sig_type=std_logic lab=sb}
C {lab_pin.sym} 740 560 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 560 0 0 {name=Mta W=8 L=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 530 0 0 {name=l77 sig_type=std_logic lab=sa}
C {lab_pin.sym} 940 560 0 0 {name=l78 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 980 590 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 560 0 0 {name=l80 sig_type=std_logic lab=vss}
T {tails 8 uA, ratio error only scales Gm} 900 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 560 0 0 {name=Mtb W=8 L=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 530 0 0 {name=l81 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1180 560 0 0 {name=l82 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 590 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 560 0 0 {name=l84 sig_type=std_logic lab=vss}
T {FOLDED CASCODE} -60 720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 840 0 0 {name=M5 W=70 L=14 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l85 sig_type=std_logic lab=vdds}
C {lab_pin.sym} -20 840 0 0 {name=l86 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 870 0 0 {name=l87 sig_type=std_logic lab=foldx}
C {lab_pin.sym} 20 840 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {fold sources 16 uA, 0.25 V overdrive and 980 um2 for offset} -60 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 840 0 0 {name=M6 W=70 L=14 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 810 0 0 {name=l89 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 220 840 0 0 {name=l90 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 260 870 0 0 {name=l91 sig_type=std_logic lab=foldy}
C {lab_pin.sym} 260 840 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 840 0 0 {name=M7 W=20 L=1 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 810 0 0 {name=l93 sig_type=std_logic lab=foldx}
C {lab_pin.sym} 460 840 0 0 {name=l94 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 500 870 0 0 {name=l95 sig_type=std_logic lab=mx}
C {lab_pin.sym} 500 840 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {cascodes} 420 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 840 0 0 {name=M8 W=20 L=1 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 810 0 0 {name=l97 sig_type=std_logic lab=foldy}
C {lab_pin.sym} 700 840 0 0 {name=l98 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 740 870 0 0 {name=l99 sig_type=std_logic lab=n1}
C {lab_pin.sym} 740 840 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 960 840 0 0 {name=M9 W=10 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 810 0 0 {name=l101 sig_type=std_logic lab=mx}
C {lab_pin.sym} 940 840 0 0 {name=l102 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 980 870 0 0 {name=l103 sig_type=std_logic lab=cx}
C {lab_pin.sym} 980 840 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 840 0 0 {name=M10 W=10 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 810 0 0 {name=l105 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1180 840 0 0 {name=l106 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1220 870 0 0 {name=l107 sig_type=std_logic lab=cy}
C {lab_pin.sym} 1220 840 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 840 0 0 {name=M11 W=20 L=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 810 0 0 {name=l109 sig_type=std_logic lab=cx}
C {lab_pin.sym} 1420 840 0 0 {name=l110 sig_type=std_logic lab=mx}
C {lab_pin.sym} 1460 870 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 840 0 0 {name=l112 sig_type=std_logic lab=vss}
T {mirror 400 um2 for offset} 1380 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 840 0 0 {name=M12 W=20 L=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 810 0 0 {name=l113 sig_type=std_logic lab=cy}
C {lab_pin.sym} 1660 840 0 0 {name=l114 sig_type=std_logic lab=mx}
C {lab_pin.sym} 1700 870 0 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 840 0 0 {name=l116 sig_type=std_logic lab=vss}
T {OUTPUT STAGE AND HOLD CAPACITOR} -60 1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1120 0 0 {name=M13 W=9 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1090 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1120 0 0 {name=l118 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 1150 0 0 {name=l119 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 20 1120 0 0 {name=l120 sig_type=std_logic lab=vdd}
T {0.3 V overdrive keeps n1 low enough for the cascodes} -60 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 1120 0 0 {name=M14 W=24 L=4 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 1090 0 0 {name=l121 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 220 1120 0 0 {name=l122 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 260 1150 0 0 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 1120 0 0 {name=l124 sig_type=std_logic lab=vss}
T {24 uA} 180 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 1120 0 0 {name=C1 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 1090 0 0 {name=l125 sig_type=std_logic lab=foldy}
C {lab_pin.sym} 480 1150 0 0 {name=l126 sig_type=std_logic lab=cz}
T {Hold capacitor 5 pF, which sets the loop bandwidth at v1 - v2 = 120 mV, returned to the fold node rather than n1
to avoid the right-half-plane zero of plain Miller feedback.} 420 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 480 1300 0 0 {name=R1 W=0.35 L=4.7 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 480 1270 0 0 {name=l140 sig_type=std_logic lab=cz}
C {lab_pin.sym} 480 1330 0 0 {name=l141 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 460 1300 0 0 {name=l142 sig_type=std_logic lab=vss}
T {Zero resistor, about 5 kOhm: with the fold node's 1/gm it puts the zero of the hold capacitor near 3 MHz,
which lifts the margin at ff_cold (UGF 1.31 MHz, Rs 2.80 kOhm) from 54 to 64 degrees; 12 kOhm gave a slow tail at ss_hot} 520 1280 0 0 0.2 0.2 {}
C {capa.sym} 720 1120 0 0 {name=Cw1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 720 1090 0 0 {name=l127 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 720 1150 0 0 {name=l128 sig_type=std_logic lab=vss}
T {wire load estimate} 660 1040 0 0 0.2 0.2 {}
C {capa.sym} 960 1120 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 960 1090 0 0 {name=l129 sig_type=std_logic lab=foldy}
C {lab_pin.sym} 960 1150 0 0 {name=l130 sig_type=std_logic lab=vss}
