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
T {REFERENCE LINES} -200 -800 0 0 0.2 0.2 {}
T {The iref line stays biased while disabled, so every
line below starts from a settled reference at enable.} -200 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=M1 L=4 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 -370 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -400 0 0 {name=l3 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 -400 0 0 {name=l4 sig_type=std_logic lab=vss}
T {reference diode, 20 uA at 1 uA/um} 50 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M2 L=4 W=40 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l5 sig_type=std_logic lab=pref_switch}
C {lab_pin.sym} 20 -170 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -200 0 0 {name=l7 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 -200 0 0 {name=l8 sig_type=std_logic lab=vss}
T {40 uA into pref} 50 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l9 sig_type=std_logic lab=pref}
C {lab_pin.sym} 20 30 0 0 {name=l10 sig_type=std_logic lab=pref_switch}
C {lab_pin.sym} -20 0 0 0 {name=l11 sig_type=std_logic lab=enable}
C {lab_pin.sym} 20 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=M4 L=4 W=80 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -430 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -370 0 0 {name=l14 sig_type=std_logic lab=pref}
C {lab_pin.sym} 180 -400 0 0 {name=l15 sig_type=std_logic lab=pref}
C {lab_pin.sym} 220 -400 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {pref diode, 2 um/uA, 20 um fingers} 250 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -170 0 0 {name=l18 sig_type=std_logic lab=pref}
C {lab_pin.sym} 180 -200 0 0 {name=l19 sig_type=std_logic lab=enable}
C {lab_pin.sym} 220 -200 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=M6 L=4 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l21 sig_type=std_logic lab=pfast_switch}
C {lab_pin.sym} 420 -170 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 -200 0 0 {name=l23 sig_type=std_logic lab=iref}
C {lab_pin.sym} 420 -200 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l25 sig_type=std_logic lab=pfast}
C {lab_pin.sym} 420 30 0 0 {name=l26 sig_type=std_logic lab=pfast_switch}
C {lab_pin.sym} 380 0 0 0 {name=l27 sig_type=std_logic lab=enable}
C {lab_pin.sym} 420 0 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=M8 L=1 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -370 0 0 {name=l30 sig_type=std_logic lab=pfast}
C {lab_pin.sym} 580 -400 0 0 {name=l31 sig_type=std_logic lab=pfast}
C {lab_pin.sym} 620 -400 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {short L keeps the pfast line near 1 pF} 650 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -170 0 0 {name=l34 sig_type=std_logic lab=pfast}
C {lab_pin.sym} 580 -200 0 0 {name=l35 sig_type=std_logic lab=enable}
C {lab_pin.sym} 620 -200 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {VBN LINE} -200 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M10 L=1 W=50 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 430 0 0 {name=l38 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -20 400 0 0 {name=l39 sig_type=std_logic lab=pfast}
C {lab_pin.sym} 20 400 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {100 uA, charges 60 pF of tails in 0.4 us} 50 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M11 L=4 W=100 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l41 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 630 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l43 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 600 0 0 {name=l44 sig_type=std_logic lab=vss}
T {vbn diode, 1 uA/um, 10 um fingers like the tails} 50 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l45 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 220 630 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 600 0 0 {name=l47 sig_type=std_logic lab=enb}
C {lab_pin.sym} 220 600 0 0 {name=l48 sig_type=std_logic lab=vss}
C {capa.sym} 400 600 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 570 0 0 {name=l49 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 400 630 0 0 {name=l50 sig_type=std_logic lab=vss}
T {wire load estimate} 430 580 0 0 0.2 0.2 {}
T {VBP LINE} 800 -800 0 0 0.2 0.2 {}
T {The sink hangs on the iref line, so vbp starts to fall at the enable edge
instead of waiting for vbn. It draws a few uA more than the diode needs
and the replica below returns the difference.} 800 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=M13 L=4 W=120 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 0 {name=l51 sig_type=std_logic lab=vbp_sink}
C {lab_pin.sym} 1020 -170 0 0 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 -200 0 0 {name=l53 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1020 -200 0 0 {name=l54 sig_type=std_logic lab=vss}
T {vbp sink} 1050 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M14 L=0.15 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l55 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1020 30 0 0 {name=l56 sig_type=std_logic lab=vbp_sink}
C {lab_pin.sym} 980 0 0 0 {name=l57 sig_type=std_logic lab=enable}
C {lab_pin.sym} 1020 0 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -600 0 0 {name=M15 L=4 W=240 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -630 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -570 0 0 {name=l60 sig_type=std_logic lab=vbp_drain}
C {lab_pin.sym} 1180 -600 0 0 {name=l61 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1220 -600 0 0 {name=l62 sig_type=std_logic lab=vdd}
T {vbp diode, 120 uA, 2 um/uA, 20 um fingers} 1250 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -400 0 0 {name=M16 L=0.5 W=80 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=l63 sig_type=std_logic lab=vbp_drain}
C {lab_pin.sym} 1220 -370 0 0 {name=l64 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1180 -400 0 0 {name=l65 sig_type=std_logic lab=vbp_cascode}
C {lab_pin.sym} 1220 -400 0 0 {name=l66 sig_type=std_logic lab=vdd}
T {load cascode density, 1.5 uA/um} 1250 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -170 0 0 {name=l68 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1180 -200 0 0 {name=l69 sig_type=std_logic lab=enable}
C {lab_pin.sym} 1220 -200 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -600 0 0 {name=M18 L=2.6 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -630 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -570 0 0 {name=l72 sig_type=std_logic lab=vbp_cascode}
C {lab_pin.sym} 1380 -600 0 0 {name=l73 sig_type=std_logic lab=vbp_cascode}
C {lab_pin.sym} 1420 -600 0 0 {name=l74 sig_type=std_logic lab=vdd}
T {copy of the cell's cascode bias, 3 uA} 1450 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -400 0 0 {name=M19 L=4 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 0 {name=l75 sig_type=std_logic lab=vbp_cascode}
C {lab_pin.sym} 1420 -370 0 0 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 -400 0 0 {name=l77 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1420 -400 0 0 {name=l78 sig_type=std_logic lab=vss}
C {capa.sym} 1400 0 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 -30 0 0 {name=l79 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1400 30 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {wire load estimate} 1430 -20 0 0 0.2 0.2 {}
T {VBP TRIM} 1800 -800 0 0 0.2 0.2 {}
T {A copy of one side of a cell at balance sets vbp: its fixed load, cascode,
input device and tail, and its common-mode loads driven by a copy of the
CMFB with both sense pairs at vcm. Fixed and common-mode loads together then
carry the tail current when a cell sits at vcm, so no cell needs a CMFB
error to balance. Every copy has the drawn cell's finger widths, since the
models bin on them. A differential pair compares the copy's output with
vcm and returns the excess sink current into vbp through a PMOS mirror, so
the copy's output sits within about 50 mV of vcm and its cascode sees the
cells' own bias. The vbp diode keeps the line impedance, so the pair only
trims the last few percent.} 1800 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -600 0 0 {name=M20 L=4 W=84 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -630 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 -570 0 0 {name=l82 sig_type=std_logic lab=replica_drain}
C {lab_pin.sym} 1980 -600 0 0 {name=l83 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2020 -600 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {fixed load copy} 2050 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -400 0 0 {name=M21 L=0.5 W=40 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -430 0 0 {name=l85 sig_type=std_logic lab=replica_drain}
C {lab_pin.sym} 2020 -370 0 0 {name=l86 sig_type=std_logic lab=replica_out}
C {lab_pin.sym} 1980 -400 0 0 {name=l87 sig_type=std_logic lab=vbp_cascode}
C {lab_pin.sym} 2020 -400 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {cascode copy on vbp_cascode, itself a copy of the cells' cascode bias} 2050 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -200 0 0 {name=M22 L=0.5 W=30 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 0 {name=l89 sig_type=std_logic lab=replica_out}
C {lab_pin.sym} 2020 -170 0 0 {name=l90 sig_type=std_logic lab=replica_tail}
C {lab_pin.sym} 1980 -200 0 0 {name=l91 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2020 -200 0 0 {name=l92 sig_type=std_logic lab=vss}
T {input device copy} 2050 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M23 L=4 W=60 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l93 sig_type=std_logic lab=replica_tail}
C {lab_pin.sym} 2020 30 0 0 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 0 0 0 {name=l95 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2020 0 0 0 {name=l96 sig_type=std_logic lab=vss}
T {tail copy at the tails' own VDS, 60 uA} 2050 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -400 0 0 {name=M24 L=0.5 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 -430 0 0 {name=l97 sig_type=std_logic lab=trim_mirror}
C {lab_pin.sym} 2420 -370 0 0 {name=l98 sig_type=std_logic lab=trim_pair_tail}
C {lab_pin.sym} 2380 -400 0 0 {name=l99 sig_type=std_logic lab=replica_out}
C {lab_pin.sym} 2420 -400 0 0 {name=l100 sig_type=std_logic lab=vss}
T {trim pair, replica_out against vcm} 2450 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -200 0 0 {name=C10 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 -230 0 0 {name=l101 sig_type=std_logic lab=replica_zero}
C {lab_pin.sym} 2400 -170 0 0 {name=l102 sig_type=std_logic lab=vss}
T {trim loop compensation, 0.5 pF and a 75 kOhm zero} 2430 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M25 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l103 sig_type=std_logic lab=replica_out}
C {lab_pin.sym} 2420 30 0 0 {name=l104 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 0 0 0 {name=l105 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2420 0 0 0 {name=l106 sig_type=std_logic lab=vss}
T {Precharge. The replica's own excess current would take about 1 us to lift
replica_out, so 20 uA from pref carries it to about vcm - 0.4 V, where M27 cuts off.} 1800 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 400 0 0 {name=M26 L=4 W=40 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 430 0 0 {name=l108 sig_type=std_logic lab=replica_precharge}
C {lab_pin.sym} 1980 400 0 0 {name=l109 sig_type=std_logic lab=pref}
C {lab_pin.sym} 2020 400 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 600 0 0 {name=M27 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l111 sig_type=std_logic lab=replica_precharge}
C {lab_pin.sym} 2020 630 0 0 {name=l112 sig_type=std_logic lab=replica_out}
C {lab_pin.sym} 1980 600 0 0 {name=l113 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2020 600 0 0 {name=l114 sig_type=std_logic lab=vss}
T {COMMON-MODE REFERENCE, V1 AND V2} 2800 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -600 0 0 {name=M28 L=4 W=40 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -630 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 -570 0 0 {name=l116 sig_type=std_logic lab=v1}
C {lab_pin.sym} 2980 -600 0 0 {name=l117 sig_type=std_logic lab=pref}
C {lab_pin.sym} 3020 -600 0 0 {name=l118 sig_type=std_logic lab=vdd}
T {20 uA from pref, not from vbp, because the vbp trim needs vcm first} 3050 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3020 -400 0 0 {name=R1 W=1 L=7.6 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 3020 -430 0 0 {name=l119 sig_type=std_logic lab=v1}
C {lab_pin.sym} 3020 -370 0 0 {name=l120 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 3000 -400 0 0 {name=l121 sig_type=std_logic lab=vss}
T {60 mV at 20 uA, so that the chord error stays small} 3050 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3020 -200 0 0 {name=R2 W=1 L=7.6 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 3020 -230 0 0 {name=l122 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 3020 -170 0 0 {name=l123 sig_type=std_logic lab=v2}
C {lab_pin.sym} 3000 -200 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=M29 L=0.5 W=\{replica_w\} nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l125 sig_type=std_logic lab=v2}
C {lab_pin.sym} 3020 30 0 0 {name=l126 sig_type=std_logic lab=vcm_source}
C {lab_pin.sym} 2980 0 0 0 {name=l127 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 3020 0 0 0 {name=l128 sig_type=std_logic lab=vss}
T {input device replica at 0.5 uA/um, a quarter of the cells' density, which moves about 25 mV of headroom from the tails to the loads} 3050 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3020 200 0 0 {name=R3 W=1 L=45 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 3020 170 0 0 {name=l129 sig_type=std_logic lab=vcm_source}
C {lab_pin.sym} 3020 230 0 0 {name=l130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3000 200 0 0 {name=l131 sig_type=std_logic lab=vss}
T {tail headroom, 300 mV} 3050 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 -400 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 3300 -430 0 0 {name=l132 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 3300 -370 0 0 {name=l133 sig_type=std_logic lab=vss}
T {5.4 pF decoupling} 3330 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 -200 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 3300 -230 0 0 {name=l134 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 3300 -170 0 0 {name=l135 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 0 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 3300 -30 0 0 {name=l136 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 3300 30 0 0 {name=l137 sig_type=std_logic lab=vss}
C {code_shown.sym} 3000 400 0 0 {name=s1 only_toplevel=false value=".param replica_w=40"}
T {vcm replica width} 3000 350 0 0 0.2 0.2 {}
T {RETURN FOR THE SWITCHED-CAPACITOR RESISTORS} 3600 -800 0 0 0.2 0.2 {}
T {A unity-gain buffer copies vcm onto vcmr, so the switched resistors return into a stiff
node and vcm itself carries no current. A two-stage amplifier drives a flipped voltage
follower. The follower's local loop gives the low output impedance at high frequency,
and the outer loop removes its offset.} 3600 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3800 -600 0 0 {name=M41 L=4 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3820 -630 0 0 {name=l200 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3820 -570 0 0 {name=l201 sig_type=std_logic lab=buffer_mirror}
C {lab_pin.sym} 3780 -600 0 0 {name=l202 sig_type=std_logic lab=buffer_mirror}
C {lab_pin.sym} 3820 -600 0 0 {name=l203 sig_type=std_logic lab=vdd}
T {lvt loads. A regular pfet diode drops 1.3 V at ss_cold
and would put the input pair in triode.} 3600 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 -600 0 0 {name=M42 L=4 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4020 -630 0 0 {name=l204 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4020 -570 0 0 {name=l205 sig_type=std_logic lab=buffer_first}
C {lab_pin.sym} 3980 -600 0 0 {name=l206 sig_type=std_logic lab=buffer_mirror}
C {lab_pin.sym} 4020 -600 0 0 {name=l207 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -400 0 0 {name=M38 L=8 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 -430 0 0 {name=l208 sig_type=std_logic lab=buffer_mirror}
C {lab_pin.sym} 3780 -400 0 0 {name=l209 sig_type=std_logic lab=vcmr}
C {lab_pin.sym} 3820 -370 0 0 {name=l210 sig_type=std_logic lab=buffer_tail}
C {lab_pin.sym} 3820 -400 0 0 {name=l211 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -400 0 0 {name=M39 L=8 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 -430 0 0 {name=l212 sig_type=std_logic lab=buffer_first}
C {lab_pin.sym} 3980 -400 0 0 {name=l213 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 4020 -370 0 0 {name=l214 sig_type=std_logic lab=buffer_tail}
C {lab_pin.sym} 4020 -400 0 0 {name=l215 sig_type=std_logic lab=vss}
T {input pair, 40 um2 each for 1 mV sigma,
long L keeps gm low for a 4 MHz loop} 4050 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -200 0 0 {name=M40 L=4 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 -230 0 0 {name=l216 sig_type=std_logic lab=buffer_tail}
C {lab_pin.sym} 3780 -200 0 0 {name=l217 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 3820 -170 0 0 {name=l218 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3820 -200 0 0 {name=l219 sig_type=std_logic lab=vss}
T {tail, 6 uA} 3850 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -200 0 0 {name=M45 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 -230 0 0 {name=l220 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4020 -170 0 0 {name=l221 sig_type=std_logic lab=buffer_first}
C {lab_pin.sym} 3980 -200 0 0 {name=l222 sig_type=std_logic lab=enable}
C {lab_pin.sym} 4020 -200 0 0 {name=l223 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3800 200 0 0 {name=M43 L=4 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3820 170 0 0 {name=l224 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3820 230 0 0 {name=l225 sig_type=std_logic lab=buffer_gate}
C {lab_pin.sym} 3780 200 0 0 {name=l226 sig_type=std_logic lab=buffer_first}
C {lab_pin.sym} 3820 200 0 0 {name=l227 sig_type=std_logic lab=vdd}
T {second stage, 6 uA at twice the load
density, so the first stage balances} 3850 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 400 0 0 {name=M44 L=4 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 370 0 0 {name=l228 sig_type=std_logic lab=buffer_gate}
C {lab_pin.sym} 3780 400 0 0 {name=l229 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 3820 430 0 0 {name=l230 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3820 400 0 0 {name=l231 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3800 600 0 0 {name=M46 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 570 0 0 {name=l232 sig_type=std_logic lab=buffer_gate}
C {lab_pin.sym} 3780 600 0 0 {name=l233 sig_type=std_logic lab=enb}
C {lab_pin.sym} 3820 630 0 0 {name=l234 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3820 600 0 0 {name=l235 sig_type=std_logic lab=vss}
T {off state} 3850 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 200 0 0 {name=C11 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 4000 170 0 0 {name=l236 sig_type=std_logic lab=buffer_first}
C {lab_pin.sym} 4000 230 0 0 {name=l237 sig_type=std_logic lab=buffer_zero}
C {sky130_fd_pr/res_high_po.sym} 4000 400 0 0 {name=R10 W=0.35 L=10 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 4000 370 0 0 {name=l238 sig_type=std_logic lab=buffer_zero}
C {lab_pin.sym} 4000 430 0 0 {name=l239 sig_type=std_logic lab=buffer_gate}
C {lab_pin.sym} 3980 400 0 0 {name=l240 sig_type=std_logic lab=vss}
T {Miller compensation, 1.8 pF} 4030 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 200 0 0 {name=M49 L=4 W=130 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 170 0 0 {name=l241 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4220 230 0 0 {name=l242 sig_type=std_logic lab=vcmr}
C {lab_pin.sym} 4180 200 0 0 {name=l243 sig_type=std_logic lab=pref}
C {lab_pin.sym} 4220 200 0 0 {name=l244 sig_type=std_logic lab=vdd}
T {65 uA, leaves the shunt device
15 uA when vcmr sources 30 uA} 4250 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4200 400 0 0 {name=M47 L=0.5 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4220 370 0 0 {name=l245 sig_type=std_logic lab=vcmr}
C {lab_pin.sym} 4220 430 0 0 {name=l246 sig_type=std_logic lab=buffer_shunt}
C {lab_pin.sym} 4180 400 0 0 {name=l247 sig_type=std_logic lab=buffer_gate}
C {lab_pin.sym} 4220 400 0 0 {name=l248 sig_type=std_logic lab=vdd}
T {follower, wide for a low VSG so that
buffer_gate stays clear of vss at ss_cold} 4250 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4220 600 0 0 {name=R11 W=0.35 L=37 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 4220 570 0 0 {name=l249 sig_type=std_logic lab=buffer_shunt}
C {lab_pin.sym} 4220 630 0 0 {name=l250 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4200 600 0 0 {name=l251 sig_type=std_logic lab=vss}
T {Sets the follower current and damps the local loop. A current
source here leaves a high-Q peak near 50 MHz, at the clock.} 4250 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4400 800 0 0 {name=M48 L=0.5 W=20 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4420 770 0 0 {name=l252 sig_type=std_logic lab=vcmr}
C {lab_pin.sym} 4380 800 0 0 {name=l253 sig_type=std_logic lab=buffer_shunt}
C {lab_pin.sym} 4420 830 0 0 {name=l254 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4420 800 0 0 {name=l255 sig_type=std_logic lab=vss}
T {shunt device} 4450 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4300 -400 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 4300 -430 0 0 {name=l172 sig_type=std_logic lab=vcmr}
C {lab_pin.sym} 4300 -370 0 0 {name=l173 sig_type=std_logic lab=vss}
T {10.8 pF decoupling, takes the sampling charge} 4330 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4300 -200 0 0 {name=C5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 4300 -230 0 0 {name=l174 sig_type=std_logic lab=vcmr}
C {lab_pin.sym} 4300 -170 0 0 {name=l175 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4300 0 0 0 {name=C6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 4300 -30 0 0 {name=l176 sig_type=std_logic lab=vcmr}
C {lab_pin.sym} 4300 30 0 0 {name=l177 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4500 -400 0 0 {name=C7 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 4500 -430 0 0 {name=l178 sig_type=std_logic lab=vcmr}
C {lab_pin.sym} 4500 -370 0 0 {name=l179 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4500 -200 0 0 {name=C8 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 4500 -230 0 0 {name=l180 sig_type=std_logic lab=vcmr}
C {lab_pin.sym} 4500 -170 0 0 {name=l181 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4500 0 0 0 {name=C9 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 4500 -30 0 0 {name=l182 sig_type=std_logic lab=vcmr}
C {lab_pin.sym} 4500 30 0 0 {name=l183 sig_type=std_logic lab=vss}
T {LOGIC} 4900 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5100 -400 0 0 {name=M34 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120 -430 0 0 {name=l184 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5120 -370 0 0 {name=l185 sig_type=std_logic lab=enb}
C {lab_pin.sym} 5080 -400 0 0 {name=l186 sig_type=std_logic lab=enable}
C {lab_pin.sym} 5120 -400 0 0 {name=l187 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5100 -200 0 0 {name=M35 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120 -230 0 0 {name=l188 sig_type=std_logic lab=enb}
C {lab_pin.sym} 5120 -170 0 0 {name=l189 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5080 -200 0 0 {name=l190 sig_type=std_logic lab=enable}
C {lab_pin.sym} 5120 -200 0 0 {name=l191 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5500 -400 0 0 {name=M36 L=0.15 W=6 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5520 -430 0 0 {name=l192 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5520 -370 0 0 {name=l193 sig_type=std_logic lab=csw}
C {lab_pin.sym} 5480 -400 0 0 {name=l194 sig_type=std_logic lab=range}
C {lab_pin.sym} 5520 -400 0 0 {name=l195 sig_type=std_logic lab=vdd}
T {drives 0.5 pF of switch gates} 5550 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5500 -200 0 0 {name=M37 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5520 -230 0 0 {name=l196 sig_type=std_logic lab=csw}
C {lab_pin.sym} 5520 -170 0 0 {name=l197 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5480 -200 0 0 {name=l198 sig_type=std_logic lab=range}
C {lab_pin.sym} 5520 -200 0 0 {name=l199 sig_type=std_logic lab=vss}
T {VBP TRIM, COMMON-MODE COPY} 5000 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5000 -600 0 0 {name=M50 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5020 -630 0 0 {name=l300 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5020 -570 0 0 {name=l301 sig_type=std_logic lab=replica_drain}
C {lab_pin.sym} 4980 -600 0 0 {name=l302 sig_type=std_logic lab=trim_cmfb}
C {lab_pin.sym} 5020 -600 0 0 {name=l303 sig_type=std_logic lab=vdd}
T {fast common-mode load copy} 5050 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5400 -600 0 0 {name=M51 L=2 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5420 -630 0 0 {name=l304 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5420 -570 0 0 {name=l305 sig_type=std_logic lab=replica_drain}
C {lab_pin.sym} 5380 -600 0 0 {name=l306 sig_type=std_logic lab=trim_cmfb}
C {lab_pin.sym} 5420 -600 0 0 {name=l307 sig_type=std_logic lab=vdd}
T {slow common-mode load copy} 5450 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5800 -600 0 0 {name=M52 L=2 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5820 -630 0 0 {name=l308 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5820 -570 0 0 {name=l309 sig_type=std_logic lab=trim_cd}
C {lab_pin.sym} 5780 -600 0 0 {name=l310 sig_type=std_logic lab=trim_cmfb}
C {lab_pin.sym} 5820 -600 0 0 {name=l311 sig_type=std_logic lab=vdd}
T {CMFB mirror input copy} 5850 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6200 -600 0 0 {name=M53 L=0.5 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6220 -630 0 0 {name=l312 sig_type=std_logic lab=trim_cd}
C {lab_pin.sym} 6220 -570 0 0 {name=l313 sig_type=std_logic lab=trim_cmfb}
C {lab_pin.sym} 6180 -600 0 0 {name=l314 sig_type=std_logic lab=vbp_cascode}
C {lab_pin.sym} 6220 -600 0 0 {name=l315 sig_type=std_logic lab=vdd}
T {CMFB mirror cascode copy} 6250 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5000 -400 0 0 {name=M54 L=2 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5020 -430 0 0 {name=l316 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5020 -370 0 0 {name=l317 sig_type=std_logic lab=trim_dump}
C {lab_pin.sym} 4980 -400 0 0 {name=l318 sig_type=std_logic lab=trim_dump}
C {lab_pin.sym} 5020 -400 0 0 {name=l319 sig_type=std_logic lab=vdd}
T {dummy diode copy} 5050 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 -400 0 0 {name=M55 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 -430 0 0 {name=l320 sig_type=std_logic lab=trim_cmfb}
C {lab_pin.sym} 5420 -370 0 0 {name=l321 sig_type=std_logic lab=trim_ta}
C {lab_pin.sym} 5380 -400 0 0 {name=l322 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 5420 -400 0 0 {name=l323 sig_type=std_logic lab=vss}
T {sense copies, both gates of each pair on vcm} 5450 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5800 -400 0 0 {name=M56 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5820 -430 0 0 {name=l324 sig_type=std_logic lab=trim_dump}
C {lab_pin.sym} 5820 -370 0 0 {name=l325 sig_type=std_logic lab=trim_ta}
C {lab_pin.sym} 5780 -400 0 0 {name=l326 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 5820 -400 0 0 {name=l327 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 6200 -400 0 0 {name=M57 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6220 -430 0 0 {name=l328 sig_type=std_logic lab=trim_cmfb}
C {lab_pin.sym} 6220 -370 0 0 {name=l329 sig_type=std_logic lab=trim_tb}
C {lab_pin.sym} 6180 -400 0 0 {name=l330 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 6220 -400 0 0 {name=l331 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5000 -200 0 0 {name=M58 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 -230 0 0 {name=l332 sig_type=std_logic lab=trim_dump}
C {lab_pin.sym} 5020 -170 0 0 {name=l333 sig_type=std_logic lab=trim_tb}
C {lab_pin.sym} 4980 -200 0 0 {name=l334 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 5020 -200 0 0 {name=l335 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5400 -200 0 0 {name=M59 L=4 W=12 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 -230 0 0 {name=l336 sig_type=std_logic lab=trim_ta}
C {lab_pin.sym} 5420 -170 0 0 {name=l337 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5380 -200 0 0 {name=l338 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 5420 -200 0 0 {name=l339 sig_type=std_logic lab=vss}
T {sense tail copy, 12 uA} 5450 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5800 -200 0 0 {name=M60 L=4 W=12 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5820 -230 0 0 {name=l340 sig_type=std_logic lab=trim_tb}
C {lab_pin.sym} 5820 -170 0 0 {name=l341 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5780 -200 0 0 {name=l342 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 5820 -200 0 0 {name=l343 sig_type=std_logic lab=vss}
T {sense tail copy, 12 uA} 5850 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 -400 0 0 {name=M63 L=0.5 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 -430 0 0 {name=l400 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 -370 0 0 {name=l401 sig_type=std_logic lab=trim_pair_tail}
C {lab_pin.sym} 2780 -400 0 0 {name=l402 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2820 -400 0 0 {name=l403 sig_type=std_logic lab=vss}
T {trim pair, reference side} 2850 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -200 0 0 {name=M64 L=4 W=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -230 0 0 {name=l404 sig_type=std_logic lab=trim_pair_tail}
C {lab_pin.sym} 2820 -170 0 0 {name=l405 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2780 -200 0 0 {name=l406 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2820 -200 0 0 {name=l407 sig_type=std_logic lab=vss}
T {trim pair tail, 20 uA, covers the 5 to 11 uA that vbp needs} 2850 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 0 0 0 {name=M65 L=1 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l408 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 30 0 0 {name=l409 sig_type=std_logic lab=trim_mirror}
C {lab_pin.sym} 2780 0 0 0 {name=l410 sig_type=std_logic lab=trim_mirror}
C {lab_pin.sym} 2820 0 0 0 {name=l411 sig_type=std_logic lab=vdd}
T {trim mirror} 2850 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 200 0 0 {name=M66 L=1 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 170 0 0 {name=l412 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 230 0 0 {name=l413 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2780 200 0 0 {name=l414 sig_type=std_logic lab=trim_mirror}
C {lab_pin.sym} 2820 200 0 0 {name=l415 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 2400 200 0 0 {name=R12 W=0.35 L=80 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 2400 170 0 0 {name=l416 sig_type=std_logic lab=replica_zero}
C {lab_pin.sym} 2400 230 0 0 {name=l417 sig_type=std_logic lab=replica_out}
C {lab_pin.sym} 2380 200 0 0 {name=l418 sig_type=std_logic lab=vss}
T {trim loop zero; 70 degrees or more of trim-loop margin at every corner} 2430 180 0 0 0.2 0.2 {}
