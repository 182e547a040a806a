dda_offset: input offset of the loop amplifier at mid range
.include dda_fixture.sp

* an offset run alone, for the mismatch samples; the sweep spans 20 mV either side of v1 - v2, about 30
* sigma of the offset, and a sample outside it fails its measure
.control
save vhold#branch v1 v2
dc vdiff 0.1 0.14 0.0001
let iout = vhold#branch * 1e6
let ref = v(v1) - v(v2)
meas dc vzero when iout=0
meas dc ref_v find ref at=0.12
let offset_mv = (vzero - ref_v) * 1000
print offset_mv
.endc
