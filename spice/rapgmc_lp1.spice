* rapgmc_lp1 first-order section (real pole at 15.02 MHz in the 10 MHz range)

.subckt rapgmc_lp1 vdd vss vbn vbp vcm csw vtunec inp inn outp outn

* INTEGRATOR
xgm9 vdd vss vbn vbp vcm vtunec inp inn outp outn rapgmc_gm
xgm10 vdd vss vbn vbp vcm vtunec outn outp outp outn rapgmc_gm

* C5 BANK, 14 + 20 UNITS OF 53.8 FF A SIDE
* the slicer input and its wiring (150 fF a side) are part of this node
xc5fp1 outp vss sky130_fd_pr__cap_mim_m3_1 W=5.04 L=5.04
xc5fp2 outp vss sky130_fd_pr__cap_mim_m3_1 W=5.04 L=5.04
xc5fp3 outp vss sky130_fd_pr__cap_mim_m3_1 W=5.04 L=5.04
xc5fp4 outp vss sky130_fd_pr__cap_mim_m3_1 W=5.04 L=5.04
xc5fp5 outp vss sky130_fd_pr__cap_mim_m3_1 W=5.04 L=5.04
xc5fp6 outp vss sky130_fd_pr__cap_mim_m3_1 W=5.04 L=5.04
xc5fp7 outp vss sky130_fd_pr__cap_mim_m3_1 W=5.04 L=5.04
xc5fp8 outp vss sky130_fd_pr__cap_mim_m3_1 W=5.04 L=5.04
xc5fp9 outp vss sky130_fd_pr__cap_mim_m3_1 W=5.04 L=5.04
xc5fp10 outp vss sky130_fd_pr__cap_mim_m3_1 W=5.04 L=5.04
xc5fp11 outp vss sky130_fd_pr__cap_mim_m3_1 W=5.04 L=5.04
xc5fp12 outp vss sky130_fd_pr__cap_mim_m3_1 W=5.04 L=5.04
xc5fp13 outp vss sky130_fd_pr__cap_mim_m3_1 W=5.04 L=5.04
xc5fp14 outp vss sky130_fd_pr__cap_mim_m3_1 W=5.04 L=5.04
xc5fn1 outn vss sky130_fd_pr__cap_mim_m3_1 W=5.04 L=5.04
xc5fn2 outn vss sky130_fd_pr__cap_mim_m3_1 W=5.04 L=5.04
xc5fn3 outn vss sky130_fd_pr__cap_mim_m3_1 W=5.04 L=5.04
xc5fn4 outn vss sky130_fd_pr__cap_mim_m3_1 W=5.04 L=5.04
xc5fn5 outn vss sky130_fd_pr__cap_mim_m3_1 W=5.04 L=5.04
xc5fn6 outn vss sky130_fd_pr__cap_mim_m3_1 W=5.04 L=5.04
xc5fn7 outn vss sky130_fd_pr__cap_mim_m3_1 W=5.04 L=5.04
xc5fn8 outn vss sky130_fd_pr__cap_mim_m3_1 W=5.04 L=5.04
xc5fn9 outn vss sky130_fd_pr__cap_mim_m3_1 W=5.04 L=5.04
xc5fn10 outn vss sky130_fd_pr__cap_mim_m3_1 W=5.04 L=5.04
xc5fn11 outn vss sky130_fd_pr__cap_mim_m3_1 W=5.04 L=5.04
xc5fn12 outn vss sky130_fd_pr__cap_mim_m3_1 W=5.04 L=5.04
xc5fn13 outn vss sky130_fd_pr__cap_mim_m3_1 W=5.04 L=5.04
xc5fn14 outn vss sky130_fd_pr__cap_mim_m3_1 W=5.04 L=5.04
xc5sp1 outp b5p sky130_fd_pr__cap_mim_m3_1 W=5.04 L=5.04
xc5sp2 outp b5p sky130_fd_pr__cap_mim_m3_1 W=5.04 L=5.04
xc5sp3 outp b5p sky130_fd_pr__cap_mim_m3_1 W=5.04 L=5.04
xc5sp4 outp b5p sky130_fd_pr__cap_mim_m3_1 W=5.04 L=5.04
xc5sp5 outp b5p sky130_fd_pr__cap_mim_m3_1 W=5.04 L=5.04
xc5sp6 outp b5p sky130_fd_pr__cap_mim_m3_1 W=5.04 L=5.04
xc5sp7 outp b5p sky130_fd_pr__cap_mim_m3_1 W=5.04 L=5.04
xc5sp8 outp b5p sky130_fd_pr__cap_mim_m3_1 W=5.04 L=5.04
xc5sp9 outp b5p sky130_fd_pr__cap_mim_m3_1 W=5.04 L=5.04
xc5sp10 outp b5p sky130_fd_pr__cap_mim_m3_1 W=5.04 L=5.04
xc5sp11 outp b5p sky130_fd_pr__cap_mim_m3_1 W=5.04 L=5.04
xc5sp12 outp b5p sky130_fd_pr__cap_mim_m3_1 W=5.04 L=5.04
xc5sp13 outp b5p sky130_fd_pr__cap_mim_m3_1 W=5.04 L=5.04
xc5sp14 outp b5p sky130_fd_pr__cap_mim_m3_1 W=5.04 L=5.04
xc5sp15 outp b5p sky130_fd_pr__cap_mim_m3_1 W=5.04 L=5.04
xc5sp16 outp b5p sky130_fd_pr__cap_mim_m3_1 W=5.04 L=5.04
xc5sp17 outp b5p sky130_fd_pr__cap_mim_m3_1 W=5.04 L=5.04
xc5sp18 outp b5p sky130_fd_pr__cap_mim_m3_1 W=5.04 L=5.04
xc5sp19 outp b5p sky130_fd_pr__cap_mim_m3_1 W=5.04 L=5.04
xc5sp20 outp b5p sky130_fd_pr__cap_mim_m3_1 W=5.04 L=5.04
xc5sn1 outn b5n sky130_fd_pr__cap_mim_m3_1 W=5.04 L=5.04
xc5sn2 outn b5n sky130_fd_pr__cap_mim_m3_1 W=5.04 L=5.04
xc5sn3 outn b5n sky130_fd_pr__cap_mim_m3_1 W=5.04 L=5.04
xc5sn4 outn b5n sky130_fd_pr__cap_mim_m3_1 W=5.04 L=5.04
xc5sn5 outn b5n sky130_fd_pr__cap_mim_m3_1 W=5.04 L=5.04
xc5sn6 outn b5n sky130_fd_pr__cap_mim_m3_1 W=5.04 L=5.04
xc5sn7 outn b5n sky130_fd_pr__cap_mim_m3_1 W=5.04 L=5.04
xc5sn8 outn b5n sky130_fd_pr__cap_mim_m3_1 W=5.04 L=5.04
xc5sn9 outn b5n sky130_fd_pr__cap_mim_m3_1 W=5.04 L=5.04
xc5sn10 outn b5n sky130_fd_pr__cap_mim_m3_1 W=5.04 L=5.04
xc5sn11 outn b5n sky130_fd_pr__cap_mim_m3_1 W=5.04 L=5.04
xc5sn12 outn b5n sky130_fd_pr__cap_mim_m3_1 W=5.04 L=5.04
xc5sn13 outn b5n sky130_fd_pr__cap_mim_m3_1 W=5.04 L=5.04
xc5sn14 outn b5n sky130_fd_pr__cap_mim_m3_1 W=5.04 L=5.04
xc5sn15 outn b5n sky130_fd_pr__cap_mim_m3_1 W=5.04 L=5.04
xc5sn16 outn b5n sky130_fd_pr__cap_mim_m3_1 W=5.04 L=5.04
xc5sn17 outn b5n sky130_fd_pr__cap_mim_m3_1 W=5.04 L=5.04
xc5sn18 outn b5n sky130_fd_pr__cap_mim_m3_1 W=5.04 L=5.04
xc5sn19 outn b5n sky130_fd_pr__cap_mim_m3_1 W=5.04 L=5.04
xc5sn20 outn b5n sky130_fd_pr__cap_mim_m3_1 W=5.04 L=5.04
xs5p b5p csw vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.024 nrs=0.024
xs5n b5n csw vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.024 nrs=0.024
cw5p outp vss 20f
cw5n outn vss 20f

.ends
