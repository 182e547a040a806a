* rapgmc_tline core tuning line: the loop amplifier's output vtune to the core's triode gates vtunec

.subckt rapgmc_tline vtune vtunec vss

* the replica's switched loads kick vtune at 50 MHz; 20 kOhm and 2 pF (4 MHz) keep that off the core,
* outside the loop, so they add no pole to it
xrtune vtune vtunec vss sky130_fd_pr__res_high_po W=0.35 L=20
xctune vtunec vss sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5

* WIRE LOADS
cwtune vtune vss 20f

.ends
