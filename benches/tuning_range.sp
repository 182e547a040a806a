* rapgmc_gmr tuning range and replica lock point
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/rapgmc_gmr.spice
.param vdd=1.8
.option num_threads=1

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd vbn 20u
XMN vbn vbn vss vss sky130_fd_pr__nfet_01v8 L=4 W=20 nf=2
XMNP vbp vbn vss vss sky130_fd_pr__nfet_01v8 L=4 W=20 nf=2
XMP vbp_drain vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=40 nf=2
XMPC vbp vbp_cascode vbp_drain vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=12 nf=3
XMPB vbp_cascode vbp_cascode vdd vdd sky130_fd_pr__pfet_01v8_lvt L=3 W=1 nf=1
XMNB vbp_cascode vbn vss vss sky130_fd_pr__nfet_01v8 L=4 W=3 nf=1
Icm vdd vcm 20u
XMCM vcm vcm vcms vss sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=2
XRCM vcms vss vss sky130_fd_pr__res_high_po W=0.35 L=14.1

* INPUTS AT VCM +- 100 MV, OUTPUTS HELD AT VCM
Vdiff vd 0 0.2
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

.control
save vtune vdd i(voutp) i(voutn)
dc Vx 0 1 0.0025
let gm = (i(voutp) - i(voutn)) / 0.2
let vt = v(vtune)
let lngm = ln(gm)
let slope = deriv(lngm) / deriv(vt)
meas dc vtune_lock find vt when gm=400u
meas dc vtune_on find vt when gm=40u
meas dc gm_top find gm at=0.999
meas dc s_per_v find slope when vt=vtune_lock
let lock_above_turnon = vtune_lock - vtune_on
let gm_ceiling_ratio = gm_top / 400u
let x_lock = vtune_lock / (v(vdd)[0] - 0.2)
set vtune_lock = $&vtune_lock
set lock_above_turnon = $&lock_above_turnon
set gm_ceiling_ratio = $&gm_ceiling_ratio
set s_per_v = $&s_per_v

* small-signal Gm and chord Gm at the lock point
alter vx dc = $&x_lock
dc Vdiff -0.005 0.2 0.005
let idiff = i(voutp) - i(voutn)
let gm_zero = (idiff[2] - idiff[0]) / 0.01
let gm_chord = idiff[41] / 0.2
let chord_error_pct = 100 * (gm_zero / gm_chord - 1)
set chord_error_pct = $&chord_error_pct
set gm_zero = $&gm_zero

* output resistance at the lock point, inputs at zero difference
alter vdiff dc = 0
dc Vodiff -0.01 0.01 0.01
let iout = i(voutp) - i(voutn)
let rout = -0.02 / (iout[2] - iout[0])
let gm_rout = $gm_zero * rout

echo "vtune_lock = $vtune_lock"
echo "lock_above_turnon = $lock_above_turnon"
echo "gm_ceiling_ratio = $gm_ceiling_ratio"
echo "s_per_v = $s_per_v"
echo "chord_error_pct = $chord_error_pct"
echo "gm_rout = $&gm_rout"
.endc
.end
