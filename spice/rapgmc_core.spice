* rapgmc_core filter core: both biquads, the first-order section and the tuning replica

.include rapgmc_bq1r.spice
.include rapgmc_bq2.spice
.include rapgmc_lp1.spice

.subckt rapgmc_core vdd vss vbn vbp vcm csw vtunec vtune v1 v2 inp inn outp outn v0p v0n

xbq1r vdd vss vbn vbp vcm csw vtunec vtune v1 v2 inp inn n2p n2n v0p v0n rapgmc_bq1r
xbq2 vdd vss vbn vbp vcm csw vtunec n2p n2n n4p n4n rapgmc_bq2
xlp1 vdd vss vbn vbp vcm csw vtunec n4p n4n outp outn rapgmc_lp1

* WIRE LOADS
* lines that run the length of the filter, about 400 um of metal 2 each
cwtune vtunec vss 40f
cwcm vcm vss 40f
cwbn vbn vss 40f
cwbp vbp vdd 40f
cwcsw csw vss 40f

.ends
