* rapgmc_bq1r first biquad (f0 15.59 MHz, Q 0.564 in the 10 MHz range) and the tuning replica

.subckt rapgmc_bq1r vdd vss vbn vbp vcm csw vtunec vtune v1 v2 inp inn outp outn v0p v0n

* INTEGRATORS
* sC1 V1 = Gm (Vin - V2), sC2 V2 = Gm (V1 - V2); a negative input is a swapped pair
xgm1 vdd vss vbn vbp vcm vtunec inp inn n1p n1n rapgmc_gm
xgm2 vdd vss vbn vbp vcm vtunec outn outp n1p n1n rapgmc_gm
xgm3 vdd vss vbn vbp vcm vtunec n1p n1n outp outn rapgmc_gm
xgm4 vdd vss vbn vbp vcm vtunec outn outp outp outn rapgmc_gm

* C1 BANK, 21 + 34 UNITS OF 53.0 FF A SIDE
* The banks were fitted to the Bessel sections from the cells' measured admittances at the typical
* lock, so they carry the cells' loss and phase, then trimmed in whole units from the running filter's
* cutoff at typical with this block extracted; C1 and C2 carry about 450 fF and 215 fF of its wiring.
* bottom-plate switch, Ron about 35 ohm puts the zero near 2.5 GHz
xc1fp1 n1p vss sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1fp2 n1p vss sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1fp3 n1p vss sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1fp4 n1p vss sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1fp5 n1p vss sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1fp6 n1p vss sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1fp7 n1p vss sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1fp8 n1p vss sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1fp9 n1p vss sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1fp10 n1p vss sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1fp11 n1p vss sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1fp12 n1p vss sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1fp13 n1p vss sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1fp14 n1p vss sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1fp15 n1p vss sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1fp16 n1p vss sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1fp17 n1p vss sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1fp18 n1p vss sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1fp19 n1p vss sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1fp20 n1p vss sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1fp21 n1p vss sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1fn1 n1n vss sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1fn2 n1n vss sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1fn3 n1n vss sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1fn4 n1n vss sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1fn5 n1n vss sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1fn6 n1n vss sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1fn7 n1n vss sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1fn8 n1n vss sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1fn9 n1n vss sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1fn10 n1n vss sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1fn11 n1n vss sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1fn12 n1n vss sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1fn13 n1n vss sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1fn14 n1n vss sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1fn15 n1n vss sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1fn16 n1n vss sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1fn17 n1n vss sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1fn18 n1n vss sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1fn19 n1n vss sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1fn20 n1n vss sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1fn21 n1n vss sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1sp1 n1p b1p sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1sp2 n1p b1p sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1sp3 n1p b1p sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1sp4 n1p b1p sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1sp5 n1p b1p sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1sp6 n1p b1p sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1sp7 n1p b1p sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1sp8 n1p b1p sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1sp9 n1p b1p sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1sp10 n1p b1p sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1sp11 n1p b1p sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1sp12 n1p b1p sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1sp13 n1p b1p sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1sp14 n1p b1p sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1sp15 n1p b1p sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1sp16 n1p b1p sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1sp17 n1p b1p sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1sp18 n1p b1p sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1sp19 n1p b1p sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1sp20 n1p b1p sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1sp21 n1p b1p sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1sp22 n1p b1p sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1sp23 n1p b1p sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1sp24 n1p b1p sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1sp25 n1p b1p sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1sp26 n1p b1p sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1sp27 n1p b1p sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1sp28 n1p b1p sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1sp29 n1p b1p sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1sp30 n1p b1p sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1sp31 n1p b1p sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1sp32 n1p b1p sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1sp33 n1p b1p sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1sp34 n1p b1p sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1sn1 n1n b1n sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1sn2 n1n b1n sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1sn3 n1n b1n sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1sn4 n1n b1n sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1sn5 n1n b1n sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1sn6 n1n b1n sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1sn7 n1n b1n sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1sn8 n1n b1n sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1sn9 n1n b1n sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1sn10 n1n b1n sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1sn11 n1n b1n sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1sn12 n1n b1n sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1sn13 n1n b1n sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1sn14 n1n b1n sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1sn15 n1n b1n sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1sn16 n1n b1n sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1sn17 n1n b1n sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1sn18 n1n b1n sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1sn19 n1n b1n sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1sn20 n1n b1n sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1sn21 n1n b1n sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1sn22 n1n b1n sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1sn23 n1n b1n sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1sn24 n1n b1n sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1sn25 n1n b1n sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1sn26 n1n b1n sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1sn27 n1n b1n sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1sn28 n1n b1n sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1sn29 n1n b1n sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1sn30 n1n b1n sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1sn31 n1n b1n sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1sn32 n1n b1n sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1sn33 n1n b1n sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xc1sn34 n1n b1n sky130_fd_pr__cap_mim_m3_1 W=5.0 L=5.0
xs1p b1p csw vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145
xs1n b1n csw vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145

* C2 BANK, 4 + 14 UNITS OF 43.2 FF A SIDE
* three cell inputs and two cell outputs add about 220 fF to this node
* switches of 4 um fingers: at ff the model refuses L=0.15 with 3.5 um fingers
xc2fp1 outp vss sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5
xc2fp2 outp vss sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5
xc2fp3 outp vss sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5
xc2fp4 outp vss sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5
xc2fn1 outn vss sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5
xc2fn2 outn vss sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5
xc2fn3 outn vss sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5
xc2fn4 outn vss sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5
xc2sp1 outp b2p sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5
xc2sp2 outp b2p sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5
xc2sp3 outp b2p sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5
xc2sp4 outp b2p sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5
xc2sp5 outp b2p sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5
xc2sp6 outp b2p sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5
xc2sp7 outp b2p sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5
xc2sp8 outp b2p sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5
xc2sp9 outp b2p sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5
xc2sp10 outp b2p sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5
xc2sp11 outp b2p sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5
xc2sp12 outp b2p sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5
xc2sp13 outp b2p sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5
xc2sp14 outp b2p sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5
xc2sn1 outn b2n sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5
xc2sn2 outn b2n sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5
xc2sn3 outn b2n sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5
xc2sn4 outn b2n sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5
xc2sn5 outn b2n sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5
xc2sn6 outn b2n sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5
xc2sn7 outn b2n sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5
xc2sn8 outn b2n sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5
xc2sn9 outn b2n sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5
xc2sn10 outn b2n sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5
xc2sn11 outn b2n sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5
xc2sn12 outn b2n sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5
xc2sn13 outn b2n sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5
xc2sn14 outn b2n sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5
xs2p b2p csw vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036
xs2n b2n csw vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036

* REPLICA
* two cells in parallel, placed between the biquad's cells so that they share its centroid
xgmra vdd vss vbn vbp vcm vtune v1 v2 v0p v0n rapgmc_gm
xgmrb vdd vss vbn vbp vcm vtune v1 v2 v0p v0n rapgmc_gm

.ends
