dda_offset: input offset of the loop amplifier at mid range

.include ../build/xschem/rapgmc_dda.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.option num_threads=1
.include dda_fixture.sp

* an offset run alone, for the mismatch samples
.control
set num_threads=1
save vhold#branch v1 v2
dc vdiff 0.02 0.22 0.0001
let iout = vhold#branch * 1e6
let ref = v(v1) - v(v2)
meas dc vzero when iout=0
meas dc ref_v find ref at=0.12
let offset_mv = (vzero - ref_v) * 1000
print offset_mv
.endc
