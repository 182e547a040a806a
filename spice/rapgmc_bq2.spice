* rapgmc_bq2 second biquad (f0 17.55 MHz, Q 0.916 in the 10 MHz range)

.subckt rapgmc_bq2 vdd vss vbn vbp vcm csw vtunec inp inn outp outn

* INTEGRATORS
xgm5 vdd vss vbn vbp vcm vtunec inp inn n3p n3n rapgmc_gm
xgm6 vdd vss vbn vbp vcm vtunec outn outp n3p n3n rapgmc_gm
xgm7 vdd vss vbn vbp vcm vtunec n3p n3n outp outn rapgmc_gm
xgm8 vdd vss vbn vbp vcm vtunec outn outp outp outn rapgmc_gm

* C3 BANK, 1.98 pF A SIDE
xc3fp n3p vss sky130_fd_pr__cap_mim_m3_1 W=16.6 L=16.6
xc3fn n3n vss sky130_fd_pr__cap_mim_m3_1 W=16.6 L=16.6
xc3sp n3p b3p sky130_fd_pr__cap_mim_m3_1 W=21.9 L=21.9
xc3sn n3n b3n sky130_fd_pr__cap_mim_m3_1 W=21.9 L=21.9
xs3p b3p csw vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=11 nf=2 ad=1.595 as=3.19 pd=11.58 ps=23.16 nrd=0.026 nrs=0.026
xs3n b3n csw vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=11 nf=2 ad=1.595 as=3.19 pd=11.58 ps=23.16 nrd=0.026 nrs=0.026
cw3p n3p vss 20f
cw3n n3n vss 20f

* C4 BANK, 1.66 pF A SIDE
xc4fp outp vss sky130_fd_pr__cap_mim_m3_1 W=11.5 L=11.5
xc4fn outn vss sky130_fd_pr__cap_mim_m3_1 W=11.5 L=11.5
xc4sp outp b4p sky130_fd_pr__cap_mim_m3_1 W=20.0 L=20.0
xc4sn outn b4n sky130_fd_pr__cap_mim_m3_1 W=20.0 L=20.0
xs4p b4p csw vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=9 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16 nrd=0.032 nrs=0.032
xs4n b4n csw vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=9 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16 nrd=0.032 nrs=0.032
cw4p outp vss 20f
cw4n outn vss 20f

.ends
