* rapgmc fifth-order Gm-C Bessel low-pass filter with its master tuning loop

.include rapgmc_bq1r.spice
.include rapgmc_bq2.spice
.include rapgmc_lp1.spice

.subckt rapgmc vdd vss inp inn outp outn vcm iref phi1 phi2 range enable

xbias vdd vss iref enable range vbn vbp vcm vcmr v1 v2 enb csw rapgmc_bias

* FILTER CORE
xbq1r vdd vss vbn vbp vcm vtunec vtune csw v1 v2 inp inn n2p n2n v0p v0n rapgmc_bq1r
xbq2 vdd vss vbn vbp vcm vtunec csw n2p n2n n4p n4n rapgmc_bq2
xlp1 vdd vss vbn vbp vcm vtunec csw n4p n4n outp outn rapgmc_lp1

* CORE TUNING LINE
* the replica's switched loads kick vtune at 50 MHz; 20 kOhm and 2 pF (4 MHz) keep that off the core,
* outside the loop, so they add no pole to it
xrtune vtune vtunec vss sky130_fd_pr__res_high_po W=0.35 L=20
xctune vtunec vss sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5

* TUNING LOOP
xscr vdd vss phi1 phi2 vcmr v0p v0n rapgmc_scr
xdda vdd vss vbn enb v0p v0n v1 v2 vtune rapgmc_dda

.ends
