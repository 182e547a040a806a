cmfb: 20 mV step on the common-mode reference of the filter core in the 20 MHz range, loop running
.include ../spice/rapgmc_core.spice
.include ../spice/rapgmc_tuning.spice
.include clock.sp
.include harness.sp

.param tstep=6u
vrange range 0 {vdd}
venable enable 0 pwl(0 0 0.1u 0 0.1002u {vdd})

* IP FROM ITS BLOCKS
* as in the top level, except that the core's vcm pin is stepped; the bias, the common-mode reference
* cell and the switched resistors' return stay on the unstepped vcm
xbias vdd 0 iref enable range vbn vbp vcm vcmr v1 v2 enb csw rapgmc_bias
xcore vdd 0 vbn vbp vcmcore csw vtunec vtune v1 v2 inp inn outp outn v0p v0n rapgmc_core
xtuning vdd 0 vbn vbp vcm vcmr enb phi1 phi2 v0p v0n v1 v2 vtune vtunec rapgmc_tuning

* REFERENCE STEP
vstep vcmcore vcm pwl(0 0 {tstep} 0 {tstep+1n} 20m)
bstep step 0 v = v(vcmcore) - v(vcm)

* DRIVER AND LOAD
bdrvp inps 0 v = v(vcm)
bdrvn inns 0 v = v(vcm)
rdrvp inps inp 200
rdrvn inns inn 200
.include slicer.sp

.control
set wr_singlescale
set wr_vecnames
save v(step) v(xcore.n2p) v(xcore.n2n) v(xcore.xbq1r.n1p) v(xcore.xbq1r.n1n) v(v0p) v(v0n) v(vtune) v(phi1)
tran 0.1n 8u 0 0.5n
linearize
wrdata waves.txt v(step) v(xcore.n2p) v(xcore.n2n) v(xcore.xbq1r.n1p) v(xcore.xbq1r.n1n) v(v0p) v(v0n) v(vtune) v(phi1)
.endc
