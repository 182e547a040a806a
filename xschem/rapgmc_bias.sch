v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=iref}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=enable}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=range}
C {opin.sym} -400 -400 0 0 {name=p6 lab=vbn}
C {opin.sym} -400 -360 0 0 {name=p7 lab=vbp}
C {opin.sym} -400 -320 0 0 {name=p8 lab=vcm}
C {opin.sym} -400 -280 0 0 {name=p9 lab=vcmr}
C {opin.sym} -400 -240 0 0 {name=p10 lab=v1}
C {opin.sym} -400 -200 0 0 {name=p11 lab=v2}
C {opin.sym} -400 -160 0 0 {name=p12 lab=enb}
C {opin.sym} -400 -120 0 0 {name=p13 lab=csw}
T {REFERENCE AND MIRROR LINES} -200 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=M1 L=4 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 -370 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -400 0 0 {name=l3 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 -400 0 0 {name=l4 sig_type=std_logic lab=vss}
T {reference diode, 20 uA at 1 uA/um} 50 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l5 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 -170 0 0 {name=l6 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -20 -200 0 0 {name=l7 sig_type=std_logic lab=enable}
C {lab_pin.sym} 20 -200 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l9 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 30 0 0 {name=l10 sig_type=std_logic lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l11 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {vbn isolated from the diode while disabled} 50 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l13 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 230 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l15 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 200 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=M5 L=4 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l17 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 420 -170 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 -200 0 0 {name=l19 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 -200 0 0 {name=l20 sig_type=std_logic lab=vss}
T {20 uA into the vbp diode} 450 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=M6 L=4 W=40 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -370 0 0 {name=l22 sig_type=std_logic lab=vbp_drain}
C {lab_pin.sym} 380 -400 0 0 {name=l23 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 420 -400 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {vbp diode, 2 um/uA, 20 um fingers like the fixed loads} 450 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 230 0 0 {name=l26 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 380 200 0 0 {name=l27 sig_type=std_logic lab=enable}
C {lab_pin.sym} 420 200 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {capa.sym} 200 400 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 370 0 0 {name=l29 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 200 430 0 0 {name=l30 sig_type=std_logic lab=vss}
T {wire load estimate} 230 380 0 0 0.2 0.2 {}
T {COMMON-MODE REFERENCE, V1 AND V2} 600 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -600 0 0 {name=M8 L=4 W=40 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -630 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -570 0 0 {name=l32 sig_type=std_logic lab=v1}
C {lab_pin.sym} 780 -600 0 0 {name=l33 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 820 -600 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 820 -400 0 0 {name=R1 W=1 L=14.2 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 820 -430 0 0 {name=l35 sig_type=std_logic lab=v1}
C {lab_pin.sym} 820 -370 0 0 {name=l36 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 800 -400 0 0 {name=l37 sig_type=std_logic lab=vss}
T {100 mV at 20 uA} 850 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 820 -200 0 0 {name=R2 W=1 L=14.2 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l38 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 820 -170 0 0 {name=l39 sig_type=std_logic lab=v2}
C {lab_pin.sym} 800 -200 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M9 L=0.5 W=\{replica_w\} nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l41 sig_type=std_logic lab=v2}
C {lab_pin.sym} 820 30 0 0 {name=l42 sig_type=std_logic lab=vcm_source}
C {lab_pin.sym} 780 0 0 0 {name=l43 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 820 0 0 0 {name=l44 sig_type=std_logic lab=vss}
T {input device replica at 1 uA/um, gate at the string midpoint} 850 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 820 200 0 0 {name=R3 W=1 L=45 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l45 sig_type=std_logic lab=vcm_source}
C {lab_pin.sym} 820 230 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 200 0 0 {name=l47 sig_type=std_logic lab=vss}
T {tail headroom, 300 mV} 850 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -400 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 -430 0 0 {name=l48 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1100 -370 0 0 {name=l49 sig_type=std_logic lab=vss}
T {5.4 pF decoupling} 1130 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -200 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 -230 0 0 {name=l50 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1100 -170 0 0 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 0 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l52 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1100 30 0 0 {name=l53 sig_type=std_logic lab=vss}
C {code_shown.sym} 800 400 0 0 {name=s1 only_toplevel=false value=".param replica_w=20"}
T {W of the transconductor input device at 20 uA} 800 350 0 0 0.2 0.2 {}
T {RETURN FOR THE SWITCHED-CAPACITOR RESISTORS} 1400 -700 0 0 0.2 0.2 {}
T {Copy of the vcm branch with its own decoupling, to keep the sampling charge off vcm} 1400 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -600 0 0 {name=M10 L=4 W=40 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -630 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 -570 0 0 {name=l55 sig_type=std_logic lab=v1_copy}
C {lab_pin.sym} 1580 -600 0 0 {name=l56 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1620 -600 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1620 -400 0 0 {name=R4 W=1 L=14.2 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 1620 -430 0 0 {name=l58 sig_type=std_logic lab=v1_copy}
C {lab_pin.sym} 1620 -370 0 0 {name=l59 sig_type=std_logic lab=vcmr}
C {lab_pin.sym} 1600 -400 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1620 -200 0 0 {name=R5 W=1 L=14.2 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 0 {name=l61 sig_type=std_logic lab=vcmr}
C {lab_pin.sym} 1620 -170 0 0 {name=l62 sig_type=std_logic lab=v2_copy}
C {lab_pin.sym} 1600 -200 0 0 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M11 L=0.5 W=\{replica_w\} nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l64 sig_type=std_logic lab=v2_copy}
C {lab_pin.sym} 1620 30 0 0 {name=l65 sig_type=std_logic lab=vcmr_source}
C {lab_pin.sym} 1580 0 0 0 {name=l66 sig_type=std_logic lab=vcmr}
C {lab_pin.sym} 1620 0 0 0 {name=l67 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1620 200 0 0 {name=R6 W=1 L=45 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l68 sig_type=std_logic lab=vcmr_source}
C {lab_pin.sym} 1620 230 0 0 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 200 0 0 {name=l70 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -400 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 -430 0 0 {name=l71 sig_type=std_logic lab=vcmr}
C {lab_pin.sym} 1900 -370 0 0 {name=l72 sig_type=std_logic lab=vss}
T {10.8 pF, absorbs the sampling charge} 1930 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -200 0 0 {name=C5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 -230 0 0 {name=l73 sig_type=std_logic lab=vcmr}
C {lab_pin.sym} 1900 -170 0 0 {name=l74 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 0 0 0 {name=C6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 -30 0 0 {name=l75 sig_type=std_logic lab=vcmr}
C {lab_pin.sym} 1900 30 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -400 0 0 {name=C7 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 -430 0 0 {name=l77 sig_type=std_logic lab=vcmr}
C {lab_pin.sym} 2100 -370 0 0 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -200 0 0 {name=C8 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 -230 0 0 {name=l79 sig_type=std_logic lab=vcmr}
C {lab_pin.sym} 2100 -170 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=C9 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l81 sig_type=std_logic lab=vcmr}
C {lab_pin.sym} 2100 30 0 0 {name=l82 sig_type=std_logic lab=vss}
T {LOGIC} 2500 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -400 0 0 {name=M12 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -430 0 0 {name=l83 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2720 -370 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 -400 0 0 {name=l85 sig_type=std_logic lab=enable}
C {lab_pin.sym} 2720 -400 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -200 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -230 0 0 {name=l87 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2720 -170 0 0 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2680 -200 0 0 {name=l89 sig_type=std_logic lab=enable}
C {lab_pin.sym} 2720 -200 0 0 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -400 0 0 {name=M14 L=0.15 W=6 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 -430 0 0 {name=l91 sig_type=std_logic lab=csw}
C {lab_pin.sym} 3120 -370 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3080 -400 0 0 {name=l93 sig_type=std_logic lab=range}
C {lab_pin.sym} 3120 -400 0 0 {name=l94 sig_type=std_logic lab=vdd}
T {drives 0.5 pF of switch gates} 3150 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -200 0 0 {name=M15 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 -230 0 0 {name=l95 sig_type=std_logic lab=csw}
C {lab_pin.sym} 3120 -170 0 0 {name=l96 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3080 -200 0 0 {name=l97 sig_type=std_logic lab=range}
C {lab_pin.sym} 3120 -200 0 0 {name=l98 sig_type=std_logic lab=vss}
T {VBP DIODE CASCODE} 350 480 0 0 0.2 0.2 {}
T {The vbp diode sits under a cascode biased like the cell's load cascode, so that
it runs at the small source-drain voltage of the fixed loads.} 350 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 700 0 0 {name=M16 L=0.5 W=12 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 670 0 0 {name=l99 sig_type=std_logic lab=vbp_drain}
C {lab_pin.sym} 380 700 0 0 {name=l100 sig_type=std_logic lab=vbp_cascode}
C {lab_pin.sym} 420 730 0 0 {name=l101 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 420 700 0 0 {name=l102 sig_type=std_logic lab=vdd}
T {about the density of the load cascodes} 350 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 700 0 0 {name=M17 L=3 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 670 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 700 0 0 {name=l104 sig_type=std_logic lab=vbp_cascode}
C {lab_pin.sym} 620 730 0 0 {name=l105 sig_type=std_logic lab=vbp_cascode}
C {lab_pin.sym} 620 700 0 0 {name=l106 sig_type=std_logic lab=vdd}
T {copy of the cell's cascode bias, 3 uA} 560 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=M18 L=4 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l107 sig_type=std_logic lab=vbp_cascode}
C {lab_pin.sym} 580 900 0 0 {name=l108 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 620 930 0 0 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 900 0 0 {name=l110 sig_type=std_logic lab=vss}
