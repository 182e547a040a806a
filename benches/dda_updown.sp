rapgmc_dda up and down currents, Gm, offset and output range

.include ../build/xschem/rapgmc_dda.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.option num_threads=1
.csparam vsupply = {vdd}

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
vbench vddb 0 {vdd}
vgnd vss 0 0
ibias vddb vbn 20u
xmref vbn vbn vss vss sky130_fd_pr__nfet_01v8 L=4 W=20 nf=1
venb enb 0 0

* REFERENCE PAIR
* A 20 uA string on a diode gives vcm near 1.0 V and v1 - v2 = 200 mV.
iref vddb v1 20u
rref1 v1 vcm 5k
rref2 vcm v2 5k
rref3 v2 vdio 10k
xmdio vdio vdio vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=1

* REPLICA OUTPUTS
vdiff diff 0 0.2
bsrcp srcp 0 v = v(vcm) + v(diff)/2
bsrcn srcn 0 v = v(vcm) - v(diff)/2
rsrcp srcp v0p 2.5k
rsrcn srcn v0n 2.5k
c0p v0p vss 20p
c0n v0n vss 20p

* HOLD NODE
vhold vtune 0 0.9

xdda vdd vss vbn enb v0p v0n v1 v2 vtune rapgmc_dda

.control
set num_threads=1
save vtune v1 v2 vcm diff vsup#branch vhold#branch

* TRANSFER AROUND LOCK
dc vdiff -0.1 0.6 0.002
let iout = vhold#branch * 1e6
let idd = -vsup#branch * 1e6
let gm = -deriv(iout)
let ref = v(v1) - v(v2)
meas dc i_up_ua find iout at=0
meas dc i_dn_signed find iout at=0.4
meas dc vzero when iout=0
meas dc ref_v find ref at=0.2
meas dc gm_dda_us find gm at=$&vzero
meas dc idd_ua find idd at=$&vzero
let i_down_ua = abs(i_dn_signed)
let updown_ratio = max(i_up_ua, i_down_ua) / min(i_up_ua, i_down_ua)
let offset_mv = (vzero - ref_v) * 1000
print i_up_ua i_down_ua updown_ratio gm_dda_us offset_mv idd_ua

* OUTPUT RANGE
let vlow = vzero - 0.01
let vhigh = vzero + 0.01
set vlow = $&vlow
set vhigh = $&vhigh
alter vdiff dc = $vlow
dc vhold 0 $&vsupply 0.01
let ilow = vhold#branch
alter vdiff dc = $vhigh
dc vhold 0 $&vsupply 0.01
let gmout = (dc2.ilow - vhold#branch) / 0.02 * 1e6
meas dc gm_mid find gmout at=0.9
let half = gm_mid / 2

* A missing crossing leaves the rail value set here.
let out_min_v = 0
let out_max_v = vsupply
meas dc out_min_v when gmout=$&half cross=1
meas dc out_max_v when gmout=$&half cross=last

* Balance drift is the output current over Gm, referred to the input in mV.
let drift = (dc2.ilow + vhold#branch) / 2 / gm_mid * 1e9
let vtop = vsupply - 0.2
meas dc drift_low_mv find drift at=0.3
meas dc drift_high_mv find drift at=$&vtop
print out_min_v out_max_v drift_low_mv drift_high_mv
.endc

.end
