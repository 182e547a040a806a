* rapgmc_tuning master loop: switched-capacitor resistors, loop amplifier and core tuning line

.subckt rapgmc_tuning vdd vss vbn vbp vcm vcmr enb phi1 phi2 v0p v0n v1 v2 vtune vtunec

xscr vdd vss phi1 phi2 vcmr v0p v0n rapgmc_scr
xdda vdd vss vbn enb v0p v0n v1 v2 vtune rapgmc_dda

* CORE TUNING LINE
* the replica's switched loads kick vtune at 50 MHz; 20 kOhm and 2 pF (4 MHz) keep that off the core,
* outside the loop, so they add no pole to it
xrtune vtune vtunec vss sky130_fd_pr__res_high_po W=0.35 L=20
xctune vtunec vss sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5

* WIRE LOADS
cwtune vtune vss 20f

.ends
