* rapgmc_bq1r first biquad (f0 15.56 MHz, Q 0.564 in the 10 MHz range) and the tuning replica

.subckt rapgmc_bq1r vdd vss vbn vbp vcm csw vtunec vtune v1 v2 inp inn outp outn v0p v0n

* INTEGRATORS
* sC1 V1 = Gm (Vin - V2), sC2 V2 = Gm (V1 - V2); a negative input is a swapped pair
xgm1 vdd vss vbn vbp vcm vtunec inp inn n1p n1n rapgmc_gm
xgm2 vdd vss vbn vbp vcm vtunec outn outp n1p n1n rapgmc_gm
xgm3 vdd vss vbn vbp vcm vtunec n1p n1n outp outn rapgmc_gm
xgm4 vdd vss vbn vbp vcm vtunec outn outp outp outn rapgmc_gm

* C1 BANK, 3.63 pF A SIDE IN THE 10 MHZ RANGE
* fixed half 1.28 pF: about 1.8 pF less 300 fF of cell and wire parasitics, trimmed from the cutoff at typical
xc1fp n1p vss sky130_fd_pr__cap_mim_m3_1 W=25.2 L=25.2
xc1fn n1n vss sky130_fd_pr__cap_mim_m3_1 W=25.2 L=25.2
xc1sp n1p b1p sky130_fd_pr__cap_mim_m3_1 W=29.7 L=29.7
xc1sn n1n b1n sky130_fd_pr__cap_mim_m3_1 W=29.7 L=29.7
* bottom-plate switch, Ron about 35 ohm puts the zero near 2.5 GHz
xs1p b1p csw vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145
xs1n b1n csw vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145

* C2 BANK, 1.15 pF A SIDE
* three gm inputs and two gm outputs (455 fF) sit on this node, so the fixed half is only 48 fF
* switches of 4 um fingers: at ff the model refuses L=0.15 with 3.5 um fingers
xc2fp outp vss sky130_fd_pr__cap_mim_m3_1 W=4.8 L=4.8
xc2fn outn vss sky130_fd_pr__cap_mim_m3_1 W=4.8 L=4.8
xc2sp outp b2p sky130_fd_pr__cap_mim_m3_1 W=16.7 L=16.7
xc2sn outn b2n sky130_fd_pr__cap_mim_m3_1 W=16.7 L=16.7
xs2p b2p csw vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036
xs2n b2n csw vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036

* REPLICA
* two cells in parallel, placed between the biquad's cells so that they share its centroid
xgmra vdd vss vbn vbp vcm vtune v1 v2 v0p v0n rapgmc_gm
xgmrb vdd vss vbn vbp vcm vtune v1 v2 v0p v0n rapgmc_gm

.ends
