* SUPPLY AND BIAS
* The amplifier's own fixture stands in for harness.sp and rapgmc_bias. Its bias and reference string run
* from vddb, so that vsup carries the amplifier's current alone.
vsup vdd 0 {vdd}
vbench vddb 0 {vdd}
vgnd vss 0 0
ibias vddb vbn 20u
xmref vbn vbn vss vss sky130_fd_pr__nfet_01v8 L=4 W=20 nf=1
venb enb 0 0

* REFERENCE PAIR
* A 20 uA string on a diode gives vcm near 1.0 V and v1 - v2 = 120 mV, as in rapgmc_bias.
iref vddb v1 20u
rref1 v1 vcm 3k
rref2 vcm v2 3k
rref3 v2 vdio 12k
xmdio vdio vdio vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=1

* REPLICA OUTPUTS
* The error is (v1 - v2) - diff, and vstep adds a step after the hold is released.
vdiff diff0 0 0.12
vstep diff diff0 0
bsrcp srcp 0 v = v(vcm) + v(diff)/2
bsrcn srcn 0 v = v(vcm) - v(diff)/2
rsrcp srcp v0p 2.5k
rsrcn srcn v0n 2.5k
c0p v0p vss 20p
c0n v0n vss 20p

* HOLD NODE
* The switch forces vtune for the DC sweeps and lets it go at 0.1 us in the transients.
vhold hold 0 0.9
shold hold vtune release 0 swhold
vrelease release 0 pwl(0 1 0.1u 1 0.101u 0)
.model swhold sw vt=0.5 vh=0.1 ron=1 roff=1e13

* TUNING LOAD
* The triode gates of the transconductors on vtune
xload vcm vtune vcm vss sky130_fd_pr__nfet_01v8_lvt L=2 W=144 nf=24

xdda vdd vss vbn enb v0p v0n v1 v2 vtune rapgmc_dda
