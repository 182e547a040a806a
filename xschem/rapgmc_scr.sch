v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1200 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1200 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -1200 -520 0 0 {name=p3 lab=phi1}
C {ipin.sym} -1200 -480 0 0 {name=p4 lab=phi2}
C {iopin.sym} -1200 -440 0 0 {name=p5 lab=vcmr}
C {iopin.sym} -1200 -400 0 0 {name=p6 lab=v0p}
C {iopin.sym} -1200 -360 0 0 {name=p7 lab=v0n}
C {ipin.sym} -1200 -320 0 0 {name=p8 lab=enb}
T {CLOCK BUFFERS} -1000 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 -500 0 0 {name=M1 L=0.15 W=20 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 -530 0 0 {name=l1 sig_type=std_logic lab=phi1_low}
C {lab_pin.sym} -780 -470 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -820 -500 0 0 {name=l3 sig_type=std_logic lab=phi1}
C {lab_pin.sym} -780 -500 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {drives the PMOS switch gates, 1.3 pF} -750 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 -300 0 0 {name=M2 L=0.15 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 -330 0 0 {name=l5 sig_type=std_logic lab=phi1_low}
C {lab_pin.sym} -780 -270 0 0 {name=l6 sig_type=std_logic lab=phi1_stack}
C {lab_pin.sym} -820 -300 0 0 {name=l7 sig_type=std_logic lab=phi1}
C {lab_pin.sym} -780 -300 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -400 -500 0 0 {name=M3 L=0.15 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -530 0 0 {name=l9 sig_type=std_logic lab=phi1_high}
C {lab_pin.sym} -380 -470 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -420 -500 0 0 {name=l11 sig_type=std_logic lab=phi1_low}
C {lab_pin.sym} -380 -500 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {drives the NMOS switch gates} -350 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -300 0 0 {name=M4 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -330 0 0 {name=l13 sig_type=std_logic lab=phi1_high}
C {lab_pin.sym} -380 -270 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} -420 -300 0 0 {name=l15 sig_type=std_logic lab=phi1_low}
C {lab_pin.sym} -380 -300 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -800 0 0 0 {name=M5 L=0.15 W=20 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 -30 0 0 {name=l17 sig_type=std_logic lab=phi2_low}
C {lab_pin.sym} -780 30 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -820 0 0 0 {name=l19 sig_type=std_logic lab=phi2}
C {lab_pin.sym} -780 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -800 200 0 0 {name=M6 L=0.15 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 170 0 0 {name=l21 sig_type=std_logic lab=phi2_low}
C {lab_pin.sym} -780 230 0 0 {name=l22 sig_type=std_logic lab=phi2_stack}
C {lab_pin.sym} -820 200 0 0 {name=l23 sig_type=std_logic lab=phi2}
C {lab_pin.sym} -780 200 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -400 0 0 0 {name=M7 L=0.15 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -30 0 0 {name=l25 sig_type=std_logic lab=phi2_high}
C {lab_pin.sym} -380 30 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -420 0 0 0 {name=l27 sig_type=std_logic lab=phi2_low}
C {lab_pin.sym} -380 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -400 200 0 0 {name=M8 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 170 0 0 {name=l29 sig_type=std_logic lab=phi2_high}
C {lab_pin.sym} -380 230 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} -420 200 0 0 {name=l31 sig_type=std_logic lab=phi2_low}
C {lab_pin.sym} -380 200 0 0 {name=l32 sig_type=std_logic lab=vss}
T {SWITCHED-CAPACITOR RESISTORS} -50 -900 0 0 0.2 0.2 {}
T {Low-threshold gates keep Ron under 120 ohm near vcm at ss_cold, where standard-threshold gates have a dead zone} -50 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -600 0 0 {name=M9 L=0.15 W=40 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=l33 sig_type=std_logic lab=v0p}
C {lab_pin.sym} 20 -570 0 0 {name=l34 sig_type=std_logic lab=sample_p}
C {lab_pin.sym} -20 -600 0 0 {name=l35 sig_type=std_logic lab=phi1_high}
C {lab_pin.sym} 20 -600 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -600 0 0 {name=M10 L=0.35 W=180 nf=36 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -630 0 0 {name=l37 sig_type=std_logic lab=sample_p}
C {lab_pin.sym} 320 -570 0 0 {name=l38 sig_type=std_logic lab=v0p}
C {lab_pin.sym} 280 -600 0 0 {name=l39 sig_type=std_logic lab=phi1_low}
C {lab_pin.sym} 320 -600 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {sampling gate} 350 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -300 0 0 {name=M11 L=0.15 W=40 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l41 sig_type=std_logic lab=sample_p}
C {lab_pin.sym} 20 -270 0 0 {name=l42 sig_type=std_logic lab=vcmr}
C {lab_pin.sym} -20 -300 0 0 {name=l43 sig_type=std_logic lab=phi2_high}
C {lab_pin.sym} 20 -300 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=M12 L=0.35 W=180 nf=36 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=l45 sig_type=std_logic lab=vcmr}
C {lab_pin.sym} 320 -270 0 0 {name=l46 sig_type=std_logic lab=sample_p}
C {lab_pin.sym} 280 -300 0 0 {name=l47 sig_type=std_logic lab=phi2_low}
C {lab_pin.sym} 320 -300 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {return gate} 350 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=32 L=30.95 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l49 sig_type=std_logic lab=sample_p}
C {lab_pin.sym} 0 30 0 0 {name=l50 sig_type=std_logic lab=vss}
T {Cs, trimmed for 2500 ohm at tt} 30 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C2 model=cap_mim_m3_1 W=32 L=30.95 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l51 sig_type=std_logic lab=sample_p}
C {lab_pin.sym} 200 30 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C3 model=cap_mim_m3_1 W=32 L=30.95 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l53 sig_type=std_logic lab=sample_p}
C {lab_pin.sym} 400 30 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C4 model=cap_mim_m3_1 W=32 L=30.95 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l55 sig_type=std_logic lab=sample_p}
C {lab_pin.sym} 600 30 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=C5 model=cap_mim_m3_1 W=49.66 L=49.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l57 sig_type=std_logic lab=v0p}
C {lab_pin.sym} 0 330 0 0 {name=l58 sig_type=std_logic lab=vss}
T {Cf, Cs/Cf = 0.4} 30 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 300 0 0 {name=C6 model=cap_mim_m3_1 W=49.66 L=49.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 270 0 0 {name=l59 sig_type=std_logic lab=v0p}
C {lab_pin.sym} 200 330 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 300 0 0 {name=C7 model=cap_mim_m3_1 W=49.66 L=49.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 270 0 0 {name=l61 sig_type=std_logic lab=v0p}
C {lab_pin.sym} 400 330 0 0 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 300 0 0 {name=C8 model=cap_mim_m3_1 W=49.66 L=49.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l63 sig_type=std_logic lab=v0p}
C {lab_pin.sym} 600 330 0 0 {name=l64 sig_type=std_logic lab=vss}
C {capa.sym} 900 0 0 0 {name=Cw1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 -30 0 0 {name=l65 sig_type=std_logic lab=v0p}
C {lab_pin.sym} 900 30 0 0 {name=l66 sig_type=std_logic lab=vss}
T {wire load estimate} 930 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -600 0 0 {name=M13 L=0.15 W=40 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -630 0 0 {name=l67 sig_type=std_logic lab=v0n}
C {lab_pin.sym} 1420 -570 0 0 {name=l68 sig_type=std_logic lab=sample_n}
C {lab_pin.sym} 1380 -600 0 0 {name=l69 sig_type=std_logic lab=phi1_high}
C {lab_pin.sym} 1420 -600 0 0 {name=l70 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -600 0 0 {name=M14 L=0.35 W=180 nf=36 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 -630 0 0 {name=l71 sig_type=std_logic lab=sample_n}
C {lab_pin.sym} 1720 -570 0 0 {name=l72 sig_type=std_logic lab=v0n}
C {lab_pin.sym} 1680 -600 0 0 {name=l73 sig_type=std_logic lab=phi1_low}
C {lab_pin.sym} 1720 -600 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -300 0 0 {name=M15 L=0.15 W=40 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 0 {name=l75 sig_type=std_logic lab=sample_n}
C {lab_pin.sym} 1420 -270 0 0 {name=l76 sig_type=std_logic lab=vcmr}
C {lab_pin.sym} 1380 -300 0 0 {name=l77 sig_type=std_logic lab=phi2_high}
C {lab_pin.sym} 1420 -300 0 0 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -300 0 0 {name=M16 L=0.35 W=180 nf=36 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 -330 0 0 {name=l79 sig_type=std_logic lab=vcmr}
C {lab_pin.sym} 1720 -270 0 0 {name=l80 sig_type=std_logic lab=sample_n}
C {lab_pin.sym} 1680 -300 0 0 {name=l81 sig_type=std_logic lab=phi2_low}
C {lab_pin.sym} 1720 -300 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=C9 model=cap_mim_m3_1 W=32 L=30.95 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l83 sig_type=std_logic lab=sample_n}
C {lab_pin.sym} 1400 30 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=C10 model=cap_mim_m3_1 W=32 L=30.95 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l85 sig_type=std_logic lab=sample_n}
C {lab_pin.sym} 1600 30 0 0 {name=l86 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=C11 model=cap_mim_m3_1 W=32 L=30.95 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l87 sig_type=std_logic lab=sample_n}
C {lab_pin.sym} 1800 30 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 0 0 0 {name=C12 model=cap_mim_m3_1 W=32 L=30.95 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l89 sig_type=std_logic lab=sample_n}
C {lab_pin.sym} 2000 30 0 0 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 300 0 0 {name=C13 model=cap_mim_m3_1 W=49.66 L=49.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 270 0 0 {name=l91 sig_type=std_logic lab=v0n}
C {lab_pin.sym} 1400 330 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 300 0 0 {name=C14 model=cap_mim_m3_1 W=49.66 L=49.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 270 0 0 {name=l93 sig_type=std_logic lab=v0n}
C {lab_pin.sym} 1600 330 0 0 {name=l94 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 300 0 0 {name=C15 model=cap_mim_m3_1 W=49.66 L=49.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 270 0 0 {name=l95 sig_type=std_logic lab=v0n}
C {lab_pin.sym} 1800 330 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 300 0 0 {name=C16 model=cap_mim_m3_1 W=49.66 L=49.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 270 0 0 {name=l97 sig_type=std_logic lab=v0n}
C {lab_pin.sym} 2000 330 0 0 {name=l98 sig_type=std_logic lab=vss}
C {capa.sym} 2300 0 0 0 {name=Cw2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2300 -30 0 0 {name=l99 sig_type=std_logic lab=v0n}
C {lab_pin.sym} 2300 30 0 0 {name=l100 sig_type=std_logic lab=vss}
T {wire load estimate} 2330 -20 0 0 0.2 0.2 {}
C {capa.sym} 1100 -300 0 0 {name=Cw3 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1100 -330 0 0 {name=l101 sig_type=std_logic lab=vcmr}
C {lab_pin.sym} 1100 -270 0 0 {name=l102 sig_type=std_logic lab=vss}
T {wire load estimate} 1130 -320 0 0 0.2 0.2 {}
T {CLOCK GATE} -1000 400 0 0 0.2 0.2 {}
T {The first stage of each phase is a NAND with enable, so that a running clock with enable low leaves every switch open and the buffers still} -1000 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 600 0 0 {name=M17 L=0.15 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 570 0 0 {name=l200 sig_type=std_logic lab=phi1_stack}
C {lab_pin.sym} -980 630 0 0 {name=l201 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1020 600 0 0 {name=l202 sig_type=std_logic lab=enable}
C {lab_pin.sym} -980 600 0 0 {name=l203 sig_type=std_logic lab=vss}
T {gate stack, twice M2's old width so that the pair pulls down as before} -950 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 600 0 0 {name=M18 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 570 0 0 {name=l204 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -580 630 0 0 {name=l205 sig_type=std_logic lab=phi1_low}
C {lab_pin.sym} -620 600 0 0 {name=l206 sig_type=std_logic lab=enable}
C {lab_pin.sym} -580 600 0 0 {name=l207 sig_type=std_logic lab=vdd}
T {holds phi1_low high while disabled} -550 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 800 0 0 {name=M19 L=0.15 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 770 0 0 {name=l208 sig_type=std_logic lab=phi2_stack}
C {lab_pin.sym} -980 830 0 0 {name=l209 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1020 800 0 0 {name=l210 sig_type=std_logic lab=enable}
C {lab_pin.sym} -980 800 0 0 {name=l211 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -600 800 0 0 {name=M20 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 770 0 0 {name=l212 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -580 830 0 0 {name=l213 sig_type=std_logic lab=phi2_low}
C {lab_pin.sym} -620 800 0 0 {name=l214 sig_type=std_logic lab=enable}
C {lab_pin.sym} -580 800 0 0 {name=l215 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -200 600 0 0 {name=M21 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 570 0 0 {name=l216 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 630 0 0 {name=l217 sig_type=std_logic lab=enable}
C {lab_pin.sym} -220 600 0 0 {name=l218 sig_type=std_logic lab=enb}
C {lab_pin.sym} -180 600 0 0 {name=l219 sig_type=std_logic lab=vdd}
T {enable from enb} -150 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 800 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 770 0 0 {name=l220 sig_type=std_logic lab=enable}
C {lab_pin.sym} -180 830 0 0 {name=l221 sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 800 0 0 {name=l222 sig_type=std_logic lab=enb}
C {lab_pin.sym} -180 800 0 0 {name=l223 sig_type=std_logic lab=vss}
