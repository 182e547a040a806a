* rapgmc_tuning master loop: switched-capacitor resistors, loop amplifier and core tuning line

.include rapgmc_tline.spice

.subckt rapgmc_tuning vdd vss vbn vbp vcm vcmr enb phi1 phi2 v0p v0n v1 v2 vtune vtunec

xscr vdd vss phi1 phi2 vcmr v0p v0n enb rapgmc_scr
xdda vdd vss vbn enb v0p v0n v1 v2 vtune rapgmc_dda
xline vtune vtunec vss rapgmc_tline

.ends
