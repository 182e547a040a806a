cmfb: 20 mV step on the common-mode reference of the two cells sharing the smallest core node, and of the replica
.include ../spice/rapgmc.spice
.include clock.sp

.param vdd=1.8 tstep=6u
vsup vdd 0 {vdd}
vrange range 0 {vdd}
venable enable 0 pwl(0 0 0.1u 0 0.1002u {vdd})
bref vdd iref i = 20u
rref vdd iref 10meg

* the shared node and the replica each have their own bias block, because the replica's step pulls
* vcmr, and through it vcm, which would otherwise move the shared node's reference as well
xbias vdd 0 iref enable range vbn vbp vcm vcmr v1 v2 enb csw rapgmc_bias
xbiasr vdd 0 irefr enable range vbnr vbpr vcmq vcmrr v1r v2r enbr cswr rapgmc_bias
brefr vdd irefr i = 20u
rrefr vdd irefr 10meg

* REFERENCE STEP
* the two cells on the shared node see references 2 mV apart
vstep step 0 pwl(0 0 {tstep} 0 {tstep+1n} 20m)
bcma cmas 0 v = v(vcm) + v(step)
bcmb cmbs 0 v = v(vcm) + 2m + v(step)
rcma cmas cma 1k
rcmb cmbs cmb 1k

* SHARED NODE
* bq1's C2 node in the 20 MHz range: feed cell, resistor cell, and the inputs of three more cells
xa vdd 0 vbn vbp cma vtunec vcm vcm xp xn rapgmc_gm
xb vdd 0 vbn vbp cmb vtunec xn xp xp xn rapgmc_gm
xc2fp xp 0 sky130_fd_pr__cap_mim_m3_1 W=4.8 L=4.8
xc2fn xn 0 sky130_fd_pr__cap_mim_m3_1 W=4.8 L=4.8
xc2sp xp b2p sky130_fd_pr__cap_mim_m3_1 W=16.7 L=16.7
xc2sn xn b2n sky130_fd_pr__cap_mim_m3_1 W=16.7 L=16.7
xs2p b2p csw 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036
xs2n b2n csw 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036
cwp xp 0 20f
cwn xn 0 20f

* NEXT STAGES
* cells fed from the shared node, closed on their own node so that it has a DC path
xc vdd 0 vbn vbp vcm vtunec xn xp yp yn rapgmc_gm
xd vdd 0 vbn vbp vcm vtunec xp xn yp yn rapgmc_gm
xe vdd 0 vbn vbp vcm vtunec yn yp yp yn rapgmc_gm
xcyp yp 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20
xcyn yn 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20

* CORE TUNING LINE
* as in the top level
xrtune vtune vtunec 0 sky130_fd_pr__res_high_po W=0.35 L=20
xctune vtunec 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5

* REPLICA
* the tuning loop runs, so that the replica sits at its lock point on its switched-capacitor load
brcm crs 0 v = v(vcmq) + v(step)
rrcm crs cr 1k
xgmr vdd 0 vbnr vbpr cr vtune v1r v2r v0p v0n rapgmc_gmr
xscr vdd 0 phi1 phi2 vcmrr v0p v0n rapgmc_scr
xdda vdd 0 vbnr enbr v0p v0n v1r v2r vtune rapgmc_dda

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(step) v(xp) v(xn) v(v0p) v(v0n) v(vtune)
tran 0.1n 8u 0 0.5n
linearize
wrdata waves.txt v(step) v(xp) v(xn) v(v0p) v(v0n) v(vtune)
.endc
