tuning_range: replica lock point, tuning range, chord error and output resistance at lock
.include harness.sp

* BIAS
venable enable 0 {vdd}
vrange range 0 0
xbias vdd 0 iref enable range vbn vbp vcm vcmr v1 v2 enb csw rapgmc_bias

* REPLICA INPUTS AT THE COMMON MODE OF V1 AND V2 +- VD/2, OUTPUTS HELD AT VCMR +- VOD/2
* vcmr is where the switched-capacitor resistors hold the replica's outputs in the loop
bmid mid 0 v = (v(v1) + v(v2)) / 2
vdiff vd 0 0.12
einp rinp mid vd 0 0.5
einn rinn mid vd 0 -0.5
vodiff vod 0 0
eoutp outp_hold vcmr vod 0 0.5
eoutn outn_hold vcmr vod 0 -0.5
voutp v0p outp_hold 0
voutn v0n outn_hold 0

* vtune = x (vdd - 0.2), so one sweep of x covers every supply; the core cells' vtunec follows it
vx x 0 0.5
btune vtune 0 v = v(x) * (v(vdd) - 0.2)
vtunec vtunec vtune 0

* the first biquad as drawn: its two replica cells on rinp/rinn, its core at rest on vcm
bcore corein 0 v = v(vcm)
xbq1r vdd 0 vbn vbp vcm csw vtunec vtune rinp rinn corein corein coreoutp coreoutn v0p v0n rapgmc_bq1r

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
dc vx 0 1 0.005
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

* output resistance at the lock point, inputs at zero difference, taken at rest and at a full
* swing of +-75 mV a side (150 mV differential either way); the smallest counts
alter vdiff dc = 0
dc vodiff -0.16 0.16 0.01
let iout = i(voutp) - i(voutn)
let rout_rest = -0.02 / (iout[17] - iout[15])
let rout_low = -0.02 / (iout[2] - iout[0])
let rout_high = -0.02 / (iout[32] - iout[30])
let rout = rout_rest
if rout_low < rout
  let rout = rout_low
end
if rout_high < rout
  let rout = rout_high
end
let gm_rout_rest = $gm_zero * rout_rest
let gm_rout = $gm_zero * rout
let v1_minus_v2_mv = $reference * 1000
let gm_target_us = $target * 1e6
let vtune_lock = $vtune_lock
let lock_above_turnon = $lock_above_turnon
let gm_ceiling_ratio = $gm_ceiling_ratio
let s_per_v = $s_per_v
let chord_error_pct = $chord_error_pct
print vtune_lock lock_above_turnon gm_ceiling_ratio s_per_v chord_error_pct gm_rout gm_rout_rest v1_minus_v2_mv gm_target_us
.endc
.end
