* rapgmc_lp1 first-order section (real pole at 15.02 MHz in the 10 MHz range)

.subckt rapgmc_lp1 vdd vss vbn vbp vcm csw vtunec inp inn outp outn

* INTEGRATOR
xgm9 vdd vss vbn vbp vcm vtunec inp inn outp outn rapgmc_gm
xgm10 vdd vss vbn vbp vcm vtunec outn outp outp outn rapgmc_gm

* C5 BANK, 2.12 pF A SIDE
* the slicer input and its wiring (150 fF a side) are part of this node
xc5fp outp vss sky130_fd_pr__cap_mim_m3_1 W=15.2 L=15.2
xc5fn outn vss sky130_fd_pr__cap_mim_m3_1 W=15.2 L=15.2
xc5sp outp b5p sky130_fd_pr__cap_mim_m3_1 W=22.6 L=22.6
xc5sn outn b5n sky130_fd_pr__cap_mim_m3_1 W=22.6 L=22.6
xs5p b5p csw vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.024 nrs=0.024
xs5n b5n csw vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.024 nrs=0.024
cw5p outp vss 20f
cw5n outn vss 20f

.ends
