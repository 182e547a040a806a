* rapgmc_bq2 second biquad (f0 17.55 MHz, Q 0.916 in the 10 MHz range)

.subckt rapgmc_bq2 vdd vss vbn vbp vcm csw vtunec inp inn outp outn

* INTEGRATORS
xgm5 vdd vss vbn vbp vcm vtunec inp inn n3p n3n rapgmc_gm
xgm6 vdd vss vbn vbp vcm vtunec outn outp n3p n3n rapgmc_gm
xgm7 vdd vss vbn vbp vcm vtunec n3p n3n outp outn rapgmc_gm
xgm8 vdd vss vbn vbp vcm vtunec outn outp outp outn rapgmc_gm

* C3 BANK, 13 + 17 UNITS OF 56.3 FF A SIDE
xc3fp1 n3p vss sky130_fd_pr__cap_mim_m3_1 W=5.16 L=5.16
xc3fp2 n3p vss sky130_fd_pr__cap_mim_m3_1 W=5.16 L=5.16
xc3fp3 n3p vss sky130_fd_pr__cap_mim_m3_1 W=5.16 L=5.16
xc3fp4 n3p vss sky130_fd_pr__cap_mim_m3_1 W=5.16 L=5.16
xc3fp5 n3p vss sky130_fd_pr__cap_mim_m3_1 W=5.16 L=5.16
xc3fp6 n3p vss sky130_fd_pr__cap_mim_m3_1 W=5.16 L=5.16
xc3fp7 n3p vss sky130_fd_pr__cap_mim_m3_1 W=5.16 L=5.16
xc3fp8 n3p vss sky130_fd_pr__cap_mim_m3_1 W=5.16 L=5.16
xc3fp9 n3p vss sky130_fd_pr__cap_mim_m3_1 W=5.16 L=5.16
xc3fp10 n3p vss sky130_fd_pr__cap_mim_m3_1 W=5.16 L=5.16
xc3fp11 n3p vss sky130_fd_pr__cap_mim_m3_1 W=5.16 L=5.16
xc3fp12 n3p vss sky130_fd_pr__cap_mim_m3_1 W=5.16 L=5.16
xc3fp13 n3p vss sky130_fd_pr__cap_mim_m3_1 W=5.16 L=5.16
xc3fn1 n3n vss sky130_fd_pr__cap_mim_m3_1 W=5.16 L=5.16
xc3fn2 n3n vss sky130_fd_pr__cap_mim_m3_1 W=5.16 L=5.16
xc3fn3 n3n vss sky130_fd_pr__cap_mim_m3_1 W=5.16 L=5.16
xc3fn4 n3n vss sky130_fd_pr__cap_mim_m3_1 W=5.16 L=5.16
xc3fn5 n3n vss sky130_fd_pr__cap_mim_m3_1 W=5.16 L=5.16
xc3fn6 n3n vss sky130_fd_pr__cap_mim_m3_1 W=5.16 L=5.16
xc3fn7 n3n vss sky130_fd_pr__cap_mim_m3_1 W=5.16 L=5.16
xc3fn8 n3n vss sky130_fd_pr__cap_mim_m3_1 W=5.16 L=5.16
xc3fn9 n3n vss sky130_fd_pr__cap_mim_m3_1 W=5.16 L=5.16
xc3fn10 n3n vss sky130_fd_pr__cap_mim_m3_1 W=5.16 L=5.16
xc3fn11 n3n vss sky130_fd_pr__cap_mim_m3_1 W=5.16 L=5.16
xc3fn12 n3n vss sky130_fd_pr__cap_mim_m3_1 W=5.16 L=5.16
xc3fn13 n3n vss sky130_fd_pr__cap_mim_m3_1 W=5.16 L=5.16
xc3sp1 n3p b3p sky130_fd_pr__cap_mim_m3_1 W=5.16 L=5.16
xc3sp2 n3p b3p sky130_fd_pr__cap_mim_m3_1 W=5.16 L=5.16
xc3sp3 n3p b3p sky130_fd_pr__cap_mim_m3_1 W=5.16 L=5.16
xc3sp4 n3p b3p sky130_fd_pr__cap_mim_m3_1 W=5.16 L=5.16
xc3sp5 n3p b3p sky130_fd_pr__cap_mim_m3_1 W=5.16 L=5.16
xc3sp6 n3p b3p sky130_fd_pr__cap_mim_m3_1 W=5.16 L=5.16
xc3sp7 n3p b3p sky130_fd_pr__cap_mim_m3_1 W=5.16 L=5.16
xc3sp8 n3p b3p sky130_fd_pr__cap_mim_m3_1 W=5.16 L=5.16
xc3sp9 n3p b3p sky130_fd_pr__cap_mim_m3_1 W=5.16 L=5.16
xc3sp10 n3p b3p sky130_fd_pr__cap_mim_m3_1 W=5.16 L=5.16
xc3sp11 n3p b3p sky130_fd_pr__cap_mim_m3_1 W=5.16 L=5.16
xc3sp12 n3p b3p sky130_fd_pr__cap_mim_m3_1 W=5.16 L=5.16
xc3sp13 n3p b3p sky130_fd_pr__cap_mim_m3_1 W=5.16 L=5.16
xc3sp14 n3p b3p sky130_fd_pr__cap_mim_m3_1 W=5.16 L=5.16
xc3sp15 n3p b3p sky130_fd_pr__cap_mim_m3_1 W=5.16 L=5.16
xc3sp16 n3p b3p sky130_fd_pr__cap_mim_m3_1 W=5.16 L=5.16
xc3sp17 n3p b3p sky130_fd_pr__cap_mim_m3_1 W=5.16 L=5.16
xc3sn1 n3n b3n sky130_fd_pr__cap_mim_m3_1 W=5.16 L=5.16
xc3sn2 n3n b3n sky130_fd_pr__cap_mim_m3_1 W=5.16 L=5.16
xc3sn3 n3n b3n sky130_fd_pr__cap_mim_m3_1 W=5.16 L=5.16
xc3sn4 n3n b3n sky130_fd_pr__cap_mim_m3_1 W=5.16 L=5.16
xc3sn5 n3n b3n sky130_fd_pr__cap_mim_m3_1 W=5.16 L=5.16
xc3sn6 n3n b3n sky130_fd_pr__cap_mim_m3_1 W=5.16 L=5.16
xc3sn7 n3n b3n sky130_fd_pr__cap_mim_m3_1 W=5.16 L=5.16
xc3sn8 n3n b3n sky130_fd_pr__cap_mim_m3_1 W=5.16 L=5.16
xc3sn9 n3n b3n sky130_fd_pr__cap_mim_m3_1 W=5.16 L=5.16
xc3sn10 n3n b3n sky130_fd_pr__cap_mim_m3_1 W=5.16 L=5.16
xc3sn11 n3n b3n sky130_fd_pr__cap_mim_m3_1 W=5.16 L=5.16
xc3sn12 n3n b3n sky130_fd_pr__cap_mim_m3_1 W=5.16 L=5.16
xc3sn13 n3n b3n sky130_fd_pr__cap_mim_m3_1 W=5.16 L=5.16
xc3sn14 n3n b3n sky130_fd_pr__cap_mim_m3_1 W=5.16 L=5.16
xc3sn15 n3n b3n sky130_fd_pr__cap_mim_m3_1 W=5.16 L=5.16
xc3sn16 n3n b3n sky130_fd_pr__cap_mim_m3_1 W=5.16 L=5.16
xc3sn17 n3n b3n sky130_fd_pr__cap_mim_m3_1 W=5.16 L=5.16
xs3p b3p csw vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=11 nf=2 ad=1.595 as=3.19 pd=11.58 ps=23.16 nrd=0.026 nrs=0.026
xs3n b3n csw vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=11 nf=2 ad=1.595 as=3.19 pd=11.58 ps=23.16 nrd=0.026 nrs=0.026
cw3p n3p vss 20f
cw3n n3n vss 20f

* C4 BANK, 11 + 14 UNITS OF 60.5 FF A SIDE
xc4fp1 outp vss sky130_fd_pr__cap_mim_m3_1 W=5.35 L=5.35
xc4fp2 outp vss sky130_fd_pr__cap_mim_m3_1 W=5.35 L=5.35
xc4fp3 outp vss sky130_fd_pr__cap_mim_m3_1 W=5.35 L=5.35
xc4fp4 outp vss sky130_fd_pr__cap_mim_m3_1 W=5.35 L=5.35
xc4fp5 outp vss sky130_fd_pr__cap_mim_m3_1 W=5.35 L=5.35
xc4fp6 outp vss sky130_fd_pr__cap_mim_m3_1 W=5.35 L=5.35
xc4fp7 outp vss sky130_fd_pr__cap_mim_m3_1 W=5.35 L=5.35
xc4fp8 outp vss sky130_fd_pr__cap_mim_m3_1 W=5.35 L=5.35
xc4fp9 outp vss sky130_fd_pr__cap_mim_m3_1 W=5.35 L=5.35
xc4fp10 outp vss sky130_fd_pr__cap_mim_m3_1 W=5.35 L=5.35
xc4fp11 outp vss sky130_fd_pr__cap_mim_m3_1 W=5.35 L=5.35
xc4fn1 outn vss sky130_fd_pr__cap_mim_m3_1 W=5.35 L=5.35
xc4fn2 outn vss sky130_fd_pr__cap_mim_m3_1 W=5.35 L=5.35
xc4fn3 outn vss sky130_fd_pr__cap_mim_m3_1 W=5.35 L=5.35
xc4fn4 outn vss sky130_fd_pr__cap_mim_m3_1 W=5.35 L=5.35
xc4fn5 outn vss sky130_fd_pr__cap_mim_m3_1 W=5.35 L=5.35
xc4fn6 outn vss sky130_fd_pr__cap_mim_m3_1 W=5.35 L=5.35
xc4fn7 outn vss sky130_fd_pr__cap_mim_m3_1 W=5.35 L=5.35
xc4fn8 outn vss sky130_fd_pr__cap_mim_m3_1 W=5.35 L=5.35
xc4fn9 outn vss sky130_fd_pr__cap_mim_m3_1 W=5.35 L=5.35
xc4fn10 outn vss sky130_fd_pr__cap_mim_m3_1 W=5.35 L=5.35
xc4fn11 outn vss sky130_fd_pr__cap_mim_m3_1 W=5.35 L=5.35
xc4sp1 outp b4p sky130_fd_pr__cap_mim_m3_1 W=5.35 L=5.35
xc4sp2 outp b4p sky130_fd_pr__cap_mim_m3_1 W=5.35 L=5.35
xc4sp3 outp b4p sky130_fd_pr__cap_mim_m3_1 W=5.35 L=5.35
xc4sp4 outp b4p sky130_fd_pr__cap_mim_m3_1 W=5.35 L=5.35
xc4sp5 outp b4p sky130_fd_pr__cap_mim_m3_1 W=5.35 L=5.35
xc4sp6 outp b4p sky130_fd_pr__cap_mim_m3_1 W=5.35 L=5.35
xc4sp7 outp b4p sky130_fd_pr__cap_mim_m3_1 W=5.35 L=5.35
xc4sp8 outp b4p sky130_fd_pr__cap_mim_m3_1 W=5.35 L=5.35
xc4sp9 outp b4p sky130_fd_pr__cap_mim_m3_1 W=5.35 L=5.35
xc4sp10 outp b4p sky130_fd_pr__cap_mim_m3_1 W=5.35 L=5.35
xc4sp11 outp b4p sky130_fd_pr__cap_mim_m3_1 W=5.35 L=5.35
xc4sp12 outp b4p sky130_fd_pr__cap_mim_m3_1 W=5.35 L=5.35
xc4sp13 outp b4p sky130_fd_pr__cap_mim_m3_1 W=5.35 L=5.35
xc4sp14 outp b4p sky130_fd_pr__cap_mim_m3_1 W=5.35 L=5.35
xc4sn1 outn b4n sky130_fd_pr__cap_mim_m3_1 W=5.35 L=5.35
xc4sn2 outn b4n sky130_fd_pr__cap_mim_m3_1 W=5.35 L=5.35
xc4sn3 outn b4n sky130_fd_pr__cap_mim_m3_1 W=5.35 L=5.35
xc4sn4 outn b4n sky130_fd_pr__cap_mim_m3_1 W=5.35 L=5.35
xc4sn5 outn b4n sky130_fd_pr__cap_mim_m3_1 W=5.35 L=5.35
xc4sn6 outn b4n sky130_fd_pr__cap_mim_m3_1 W=5.35 L=5.35
xc4sn7 outn b4n sky130_fd_pr__cap_mim_m3_1 W=5.35 L=5.35
xc4sn8 outn b4n sky130_fd_pr__cap_mim_m3_1 W=5.35 L=5.35
xc4sn9 outn b4n sky130_fd_pr__cap_mim_m3_1 W=5.35 L=5.35
xc4sn10 outn b4n sky130_fd_pr__cap_mim_m3_1 W=5.35 L=5.35
xc4sn11 outn b4n sky130_fd_pr__cap_mim_m3_1 W=5.35 L=5.35
xc4sn12 outn b4n sky130_fd_pr__cap_mim_m3_1 W=5.35 L=5.35
xc4sn13 outn b4n sky130_fd_pr__cap_mim_m3_1 W=5.35 L=5.35
xc4sn14 outn b4n sky130_fd_pr__cap_mim_m3_1 W=5.35 L=5.35
xs4p b4p csw vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=9 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16 nrd=0.032 nrs=0.032
xs4n b4n csw vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=9 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16 nrd=0.032 nrs=0.032
cw4p outp vss 20f
cw4n outn vss 20f

.ends
