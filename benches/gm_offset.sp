gm_offset: input-referred offset of one transconductor at the typical lock point
.include gm_fixture.sp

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
