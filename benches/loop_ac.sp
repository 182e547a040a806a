loop_ac: tuning-loop gain broken at the replica's triode gates, switched-capacitor resistors as their mean resistance
.param vdd=1.8 rs=2500

vsup vdd 0 {vdd}
venable enable 0 {vdd}
vrange range 0 0
bref vdd iref i = 20u
rref vdd iref 10meg

xbias vdd 0 iref enable range vbn vbp vcm vcmr v1 v2 enb csw rapgmc_bias
xgmr vdd 0 vbn vbp vcm vtuner v1 v2 v0p v0n rapgmc_gmr
xdda vdd 0 vbn enb v0p v0n v1 v2 vtune rapgmc_dda

* CORE LOAD ON VTUNE
* the triode gates of the ten core cells; each cell is closed on itself as a resistor
xcore1 vdd 0 vbn vbp vcm vtune c1n c1p c1p c1n rapgmc_gm
xcore2 vdd 0 vbn vbp vcm vtune c2n c2p c2p c2n rapgmc_gm
xcore3 vdd 0 vbn vbp vcm vtune c3n c3p c3p c3n rapgmc_gm
xcore4 vdd 0 vbn vbp vcm vtune c4n c4p c4p c4n rapgmc_gm
xcore5 vdd 0 vbn vbp vcm vtune c5n c5p c5p c5n rapgmc_gm
xcore6 vdd 0 vbn vbp vcm vtune c6n c6p c6p c6n rapgmc_gm
xcore7 vdd 0 vbn vbp vcm vtune c7n c7p c7p c7n rapgmc_gm
xcore8 vdd 0 vbn vbp vcm vtune c8n c8p c8p c8n rapgmc_gm
xcore9 vdd 0 vbn vbp vcm vtune c9n c9p c9p c9n rapgmc_gm
xcore10 vdd 0 vbn vbp vcm vtune c10n c10p c10p c10n rapgmc_gm

* SWITCHED-CAPACITOR RESISTORS
* an AC analysis needs a time-invariant network, so each resistor stands as its cycle-mean value
* with the shunt capacitor of rapgmc_scr; the half-cycle delay of the sampling is left out
rsp v0p vcmr {rs}
rsn v0n vcmr {rs}
xcfp v0p 0 sky130_fd_pr__cap_mim_m3_1 W=49.66 L=49.66 MF=4
xcfn v0n 0 sky130_fd_pr__cap_mim_m3_1 W=49.66 L=49.66 MF=4

* LOOP BREAK
* the inductor closes the loop for the operating point and opens it for the AC run
lbreak vtune vtuner 1g
cinject inject vtuner 1
vinject inject 0 dc 0 ac 1

.control
set num_threads=1
op
print v(vtune) v(v0p)-v(v0n) v(v1)-v(v2)
ac dec 40 1k 100meg
let loop = -v(vtune) / v(vtuner)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac ugf when loop_db=0 cross=1
meas ac phase_at_ugf find loop_phase at=ugf
let ugf_mhz = ugf / 1e6
let phase_margin_deg = 180 + phase_at_ugf
print ugf_mhz phase_margin_deg
.endc
