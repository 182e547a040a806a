* rapgmc_gmr tuning range and replica lock point
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/rapgmc_gmr.spice
.include ../build/xschem/rapgmc_bias.spice
.param vdd=1.8
.option num_threads=1

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven enable 0 {vdd}
Vrange range 0 0
Iref vdd iref 20u
Xbias vdd vss iref enable range vbn vbp vcm vcmr v1 v2 enb csw rapgmc_bias

* INPUTS AT VCM +- (V1 - V2)/2 OF THE BIAS BLOCK, OUTPUTS HELD AT VCM
Vdiff vd 0 0.12
Einp inp vcm vd 0 0.5
Einn inn vcm vd 0 -0.5
Vodiff vod 0 0
Eoutp outp_hold vcm vod 0 0.5
Eoutn outn_hold vcm vod 0 -0.5
Voutp outp outp_hold 0
Voutn outn outn_hold 0

* vtune = x (vdd - 0.2), so one sweep of x covers every supply
Vx x 0 0.5
Btune vtune 0 V = v(x) * (v(vdd) - 0.2)

X1 vdd vss vbn vbp vcm vtune inp inn outp outn rapgmc_gmr

* REFERENCE CAPACITOR
* the loop sets the replica to 1/Rs, and Rs follows the MIM corner; one Cs unit of rapgmc_scr at this
* corner against its 1.99973 pF at tt scales the 400 uS target
xcref cref 0 sky130_fd_pr__cap_mim_m3_1 W=32 L=30.95
vcref cref 0 dc 0 ac 1

.control
save vtune vdd i(voutp) i(voutn) v1 v2 i(vcref)
ac lin 1 1meg 1meg
let target = 400u * (-imag(i(vcref)) / (2 * pi * 1e6)) / 1.99973e-12
set target = "$&target"
op
let reference = v(v1) - v(v2)
set reference = "$&reference"
alter vdiff dc = $reference
dc Vx 0 1 0.0025
let gm = (i(voutp) - i(voutn)) / $reference
let vt = v(vtune)
let lngm = ln(gm)
let slope = deriv(lngm) / deriv(vt)
meas dc vtune_lock find vt when gm=$target
let turn_on = 0.1 * $target
meas dc vtune_on find vt when gm=$&turn_on
meas dc gm_top find gm at=0.999
meas dc s_per_v find slope when vt=vtune_lock
let lock_above_turnon = vtune_lock - vtune_on
let gm_ceiling_ratio = gm_top / $target
let x_lock = vtune_lock / (v(vdd)[0] - 0.2)
set x_lock = "$&x_lock"
set vtune_lock = "$&vtune_lock"
set lock_above_turnon = "$&lock_above_turnon"
set gm_ceiling_ratio = "$&gm_ceiling_ratio"
set s_per_v = "$&s_per_v"

* small-signal Gm and chord Gm at the lock point
alter vx dc = $x_lock
op
let gm_chord = (i(voutp) - i(voutn)) / $reference
set gm_chord = "$&gm_chord"
alter vdiff dc = 0.005
op
let i_plus = i(voutp) - i(voutn)
set i_plus = "$&i_plus"
alter vdiff dc = -0.005
op
let gm_zero = ($i_plus - (i(voutp) - i(voutn))) / 0.01
let chord_error_pct = 100 * (gm_zero / $gm_chord - 1)
set gm_zero = "$&gm_zero"
set chord_error_pct = "$&chord_error_pct"

* output resistance at the lock point, inputs at zero difference
alter vdiff dc = 0
dc Vodiff -0.01 0.01 0.01
let iout = i(voutp) - i(voutn)
let rout = -0.02 / (iout[2] - iout[0])
let gm_rout = $gm_zero * rout
let v1_minus_v2_mv = $reference * 1000
let gm_target_us = $target * 1e6
let vtune_lock = $vtune_lock
let lock_above_turnon = $lock_above_turnon
let gm_ceiling_ratio = $gm_ceiling_ratio
let s_per_v = $s_per_v
let chord_error_pct = $chord_error_pct
print vtune_lock lock_above_turnon gm_ceiling_ratio s_per_v chord_error_pct gm_rout v1_minus_v2_mv gm_target_us
.endc
.end
