* SUPPLY AND BIAS
* 20 uA mirrors bias the cell in place of harness.sp and rapgmc_bias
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
