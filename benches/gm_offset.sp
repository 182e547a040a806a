* rapgmc_gm input-referred offset at the typical lock point
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/rapgmc_gm.spice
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

* tt lock point from tuning_range
Vtune vtune 0 1.11

Vdiff vd 0 0
Einp inp vcm vd 0 0.5
Einn inn vcm vd 0 -0.5
Voutp outp vcm 0
Voutn outn vcm 0

X1 vdd vss vbn vbp vcm vtune inp inn outp outn rapgmc_gm

.control
save i(voutp) i(voutn)
dc Vdiff -0.005 0.005 0.005
let idiff = i(voutp) - i(voutn)
let gm = (idiff[2] - idiff[0]) / 0.01
let offset_mv = 1000 * idiff[1] / gm
let gm_us = 1e6 * gm
echo "offset_mv = $&offset_mv"
echo "gm_us = $&gm_us"
.endc
.end
