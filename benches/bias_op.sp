bias_op: operating point, mirror lines and enable of rapgmc_bias

* SUPPLIES
* the loads have their own supply, so that Vdd carries the block's current alone
Vdd vdd 0 {vdd}
Vvss vss 0 0
Vload vdd_load 0 {vdd}
Vtail tail 0 0.35
Vsink sink 0 0.9

* REFERENCE CURRENT
* an ideal 20 uA with 1 MOhm, kept in place of harness.sp so that the figures stay comparable with earlier runs
Iref vdd iref 20u
Rref vdd iref 1meg

* CONTROLS
Venable enable_source 0 pwl(0 0 100n 0 100.2n {vdd} 10u {vdd} 10.0002u 0)
Renable enable_source enable 1k
Vrange range_source 0 pulse(0 {vdd} 5u 200p 200p 2u 4u)
Rrange range_source range 1k

Xbias vdd vss iref enable range vbn vbp vcm vcmr v1 v2 enb csw rapgmc_bias

* TAIL LOADS ON VBN
* The MIM brings each line to the gate load of the whole filter (vbn 60 pF, vbp 65 pF).
Xtail1 tail vbn vss vss sky130_fd_pr__nfet_01v8 L=4 W=60 nf=12
Xtail2 tail vbn vss vss sky130_fd_pr__nfet_01v8 L=4 W=60 nf=12
Xtail3 tail vbn vss vss sky130_fd_pr__nfet_01v8 L=4 W=60 nf=12
Xtail4 tail vbn vss vss sky130_fd_pr__nfet_01v8 L=4 W=60 nf=12
XCvbn vbn vss sky130_fd_pr__cap_mim_m3_1 W=165 L=165 MF=1

* LOADS ON VBP AND THE GATE LINES
Xsource1 sink vbp vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=4 W=80 nf=16
Xsource2 sink vbp vdd_load vdd_load sky130_fd_pr__pfet_01v8 L=4 W=80 nf=16
XCvbp vbp vdd_load sky130_fd_pr__cap_mim_m3_1 W=174 L=174 MF=1
Xgate1 vss vcm vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=40 nf=8
Xgate2 vss v1 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=4
Xgate3 vss v2 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=4
Xswitch1 vss csw vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=50 nf=10
Xswitch2 vss csw vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=50 nf=10
Xhold vss enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1

.control
save vcm vcmr v1 v2 vbn vbp csw vdd vdd#branch
tran 2n 14u

meas tran vcm_volt avg v(vcm) from=4u to=5u
meas tran vcmr_volt avg v(vcmr) from=4u to=5u
meas tran v1_volt avg v(v1) from=4u to=5u
meas tran v2_volt avg v(v2) from=4u to=5u
meas tran vbn_volt avg v(vbn) from=4u to=5u
meas tran vbp_volt avg v(vbp) from=4u to=5u
meas tran idd_amp avg i(vdd) from=4u to=5u
meas tran idd_off_amp avg i(vdd) from=13u to=14u
meas tran vbn_off find v(vbn) at=13.9u
meas tran vbp_off find v(vbp) at=13.9u

let vbn_error = abs(v(vbn) - vbn_volt) - 0.01*abs(vbn_volt)
let vbp_error = abs(v(vbp) - vbp_volt) - 0.01*abs(vbp_volt)
let vcm_error = abs(v(vcm) - vcm_volt) - 0.01*abs(vcm_volt)
let vcmr_error = abs(v(vcmr) - vcmr_volt) - 0.01*abs(vcmr_volt)
meas tran vbn_settle when vbn_error=0 fall=last from=100n to=5u
meas tran vbp_settle when vbp_error=0 fall=last from=100n to=5u
meas tran vcm_settle when vcm_error=0 fall=last from=100n to=5u
meas tran vcmr_settle when vcmr_error=0 fall=last from=100n to=5u

let high = 0.9*v(vdd)[0]
let low = 0.1*v(vdd)[0]
meas tran csw_fall trig v(csw) val=$&high fall=1 targ v(csw) val=$&low fall=1
meas tran csw_rise trig v(csw) val=$&low rise=1 targ v(csw) val=$&high rise=1

let vcmr_minus_vcm_mv = (vcmr_volt - vcm_volt)*1e3
let v1_minus_v2_mv = (v1_volt - v2_volt)*1e3
let mid_minus_vcm_mv = ((v1_volt + v2_volt)/2 - vcm_volt)*1e3
let idd_ua = -idd_amp*1e6
let idd_off_ua = -idd_off_amp*1e6
let csw_fall_ns = csw_fall*1e9
let csw_rise_ns = csw_rise*1e9
let vcmr_settle_us = (vcmr_settle - 100.1n)*1e6
let settle_us = (vbn_settle - 100.1n)*1e6
if vbp_settle > vbn_settle
  let settle_us = (vbp_settle - 100.1n)*1e6
end
if vcm_settle > vbp_settle & vcm_settle > vbn_settle
  let settle_us = (vcm_settle - 100.1n)*1e6
end
echo "vcm = $&vcm_volt"
echo "vcmr_minus_vcm_mv = $&vcmr_minus_vcm_mv"
echo "v1_minus_v2_mv = $&v1_minus_v2_mv"
echo "mid_minus_vcm_mv = $&mid_minus_vcm_mv"
echo "vbn = $&vbn_volt"
echo "vbp = $&vbp_volt"
echo "idd_ua = $&idd_ua"
echo "idd_off_ua = $&idd_off_ua"
echo "vbn_off = $&vbn_off"
echo "vbp_off = $&vbp_off"
echo "csw_fall_ns = $&csw_fall_ns"
echo "csw_rise_ns = $&csw_rise_ns"
echo "settle_us = $&settle_us"
echo "vcmr_settle_us = $&vcmr_settle_us"
.endc
.end
