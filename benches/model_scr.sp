model_scr: cycle-mean resistance of the switched-capacitor resistors with real clocks, loaded by the loop amplifier
vsup vdd 0 {vdd}
venable enable 0 {vdd}
vrange range 0 0
bref vdd iref i = 20u
rref vdd iref 10meg
xbias vdd 0 iref enable range vbn vbp vcm vcmr v1 v2 enb csw rapgmc_bias
.include clock.sp

* REPLICA AS A CURRENT
* half of v1 - v2 over 2.5 kOhm into each output, in opposite senses
bip 0 v0p i = (v(v1) - v(v2)) / 5000 * min(1, time / 20n)
bin v0n 0 i = (v(v1) - v(v2)) / 5000 * min(1, time / 20n)

xscr vdd 0 phi1 phi2 vcmr v0p v0n enb rapgmc_scr

* LOOP AMPLIFIER ON ITS INPUTS
* its output is held at the typical lock so that it loads v0 as in the loop
xdda vdd 0 vbn enb v0p v0n v1 v2 vtune rapgmc_dda
vtune vtune 0 1

.control
set num_threads=1
save v0p v0n v1 v2 vcmr
tran 20p 1.2u
let difference = v(v0p) - v(v0n)
let reference = v(v1) - v(v2)
meas tran difference_mean avg difference from=0.6u to=1.2u
meas tran reference_mean avg reference from=0.6u to=1.2u
meas tran vcmr_mean avg v(vcmr) from=0.6u to=1.2u
let rs_ohm = 2500 * difference_mean / reference_mean
print rs_ohm reference_mean vcmr_mean
.endc
.end
