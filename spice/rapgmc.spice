* rapgmc fifth-order Gm-C Bessel low-pass filter with its master tuning loop

.include rapgmc_core.spice
.include rapgmc_tuning.spice

.subckt rapgmc vdd vss inp inn outp outn vcm iref phi1 phi2 range enable

xbias vdd vss iref enable range vbn vbp vcm vcmr v1 v2 enb csw rapgmc_bias
xcore vdd vss vbn vbp vcm csw vtunec vtune v1 v2 inp inn outp outn v0p v0n rapgmc_core
xtuning vdd vss vbn vbp vcm vcmr enb phi1 phi2 v0p v0n v1 v2 vtune vtunec rapgmc_tuning

.ends
