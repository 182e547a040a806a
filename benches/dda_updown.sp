dda_updown: up and down currents, Gm, offset and balance of the loop amplifier over its output range
.include dda_fixture.sp
.csparam vsupply = {vdd}

.control
save vtune v1 v2 vsup#branch vhold#branch @c.xdda.xc1.c1[i]
let vtop = vsupply - 0.2
set vtop = "$&vtop"

* BALANCE AT MID RANGE
* The sweeps span 20 mV either side of v1 - v2, and a missing crossing reports 999 mV.
dc vdiff 0.1 0.14 0.0001
let iout = vhold#branch * 1e6
let idd = -vsup#branch * 1e6
let ref = v(v1) - v(v2)
let vzero = 1
meas dc vzero when iout=0
meas dc ref_v find ref at=0.12
meas dc idd_ua find idd at=$&vzero
let offset_mv = (vzero - ref_v) * 1000
if vzero = 1
  let offset_mv = 999
end
set vzero = "$&vzero"
set offset_mv = "$&offset_mv"
set idd_ua = "$&idd_ua"

* BALANCE AT THE ENDS OF THE RANGE
alter vhold dc = 0.3
dc vdiff 0.1 0.14 0.0001
let iout = vhold#branch * 1e6
let vz_low = 1
meas dc vz_low when iout=0
let balance_low_mv = (vz_low - $vzero) * 1000
if vz_low = 1
  let balance_low_mv = 999
end
set balance_low_mv = "$&balance_low_mv"
alter vhold dc = $vtop
dc vdiff 0.1 0.14 0.0001
let iout = vhold#branch * 1e6
let vz_high = 1
meas dc vz_high when iout=0
let balance_high_mv = (vz_high - $vzero) * 1000
if vz_high = 1
  let balance_high_mv = 999
end
set balance_high_mv = "$&balance_high_mv"

* GM FROM SMALL STEPS
* The current in the cell's hold capacitor C1 is averaged once the release transient has settled.
alter vdiff dc = $vzero
alter vhold dc = 0.9
alter @vstep[pwl] = [ 0 0 0.1u 0 0.101u -0.005 ]
tran 2n 1.2u
let icap = -@c.xdda.xc1.c1[i] * 1e6
meas tran i_plus avg icap from=0.6u to=1.1u
set i_plus = "$&i_plus"
alter @vstep[pwl] = [ 0 0 0.1u 0 0.101u 0.005 ]
tran 2n 1.2u
let icap = -@c.xdda.xc1.c1[i] * 1e6
meas tran i_minus avg icap from=0.6u to=1.1u
let gm_dda_us = ($i_plus - i_minus) / 0.01
set gm_dda_us = "$&gm_dda_us"

* SLEWING
* The hold is released at balance, and a 120 mV error either way is stepped in 0.2 us later.
let step_up = -$vzero
let step_down = 0.24 - $vzero
set step_up = "$&step_up"
set step_down = "$&step_down"
alter vdiff dc = $vzero
alter vhold dc = 0.3
alter @vstep[pwl] = [ 0 0 0.3u 0 0.301u $step_up ]
tran 2n 2u
let icap = -@c.xdda.xc1.c1[i] * 1e6
meas tran t_up_a when v(vtune)=0.6 rise=1
meas tran t_up_b when v(vtune)=1.0 rise=1
meas tran i_up_ua avg icap from=$&t_up_a to=$&t_up_b
set i_up_ua = "$&i_up_ua"
alter vhold dc = $vtop
alter @vstep[pwl] = [ 0 0 0.3u 0 0.301u $step_down ]
tran 2n 2u
let icap = -@c.xdda.xc1.c1[i] * 1e6
meas tran t_down_a when v(vtune)=1.0 fall=1
meas tran t_down_b when v(vtune)=0.6 fall=1
meas tran i_down_signed avg icap from=$&t_down_a to=$&t_down_b

let i_up_ua = $i_up_ua
let i_down_ua = abs(i_down_signed)
let updown_ratio = max(i_up_ua, i_down_ua) / min(i_up_ua, i_down_ua)
let gm_dda_us = $gm_dda_us
let offset_mv = $offset_mv
let idd_ua = $idd_ua
let balance_low_mv = $balance_low_mv
let balance_high_mv = $balance_high_mv
print i_up_ua i_down_ua updown_ratio gm_dda_us offset_mv idd_ua balance_low_mv balance_high_mv
.endc

.end
