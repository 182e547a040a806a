model_dda: loop amplifier offset, transconductance into its Miller capacitor and slewing currents, for the model
.include dda_fixture.sp
.csparam vsupply = {vdd}

.control
set num_threads=1
save vtune v1 v2 vhold#branch @c.xdda.xc1.c1[i]

* BALANCE
* a missing crossing stops the run, so that no stale figure is read
dc vdiff 0.08 0.16 0.0001
let iout = vhold#branch
let vzero = 1
meas dc vzero when iout=0
if vzero = 1
  echo "the loop amplifier does not balance between 80 mV and 160 mV"
  quit 1
end
let reference = v(v1) - v(v2)
meas dc reference_v find reference at=$&vzero
let offset_mv = (vzero - reference_v) * 1000
set vzero = "$&vzero"
set offset_mv = "$&offset_mv"

* TRANSCONDUCTANCE
* the Miller capacitor's current for a 5 mV error either way, averaged once the release has settled
alter vdiff dc = $vzero
alter vhold dc = 0.9
alter @vstep[pwl] = [ 0 0 0.1u 0 0.101u -0.005 ]
tran 2n 1.2u
let icap = -@c.xdda.xc1.c1[i]
meas tran i_plus avg icap from=0.6u to=1.1u
set i_plus = "$&i_plus"
alter @vstep[pwl] = [ 0 0 0.1u 0 0.101u 0.005 ]
tran 2n 1.2u
let icap = -@c.xdda.xc1.c1[i]
meas tran i_minus avg icap from=0.6u to=1.1u
let gm_us = ($i_plus - i_minus) / 0.01 * 1e6
set gm_us = "$&gm_us"

* SLEWING
* 120 mV of error either way from the lowest and highest vtune, read between 0.6 V and 1.0 V
let step_up = -$vzero
let step_down = 0.24 - $vzero
set step_up = "$&step_up"
set step_down = "$&step_down"
let vtop = vsupply - 0.2
set vtop = "$&vtop"
alter vhold dc = 0.3
alter @vstep[pwl] = [ 0 0 0.3u 0 0.301u $step_up ]
tran 2n 2u
let icap = -@c.xdda.xc1.c1[i]
meas tran t_up_a when v(vtune)=0.6 rise=1
meas tran t_up_b when v(vtune)=1.0 rise=1
meas tran i_up avg icap from=$&t_up_a to=$&t_up_b
set i_up = "$&i_up"
alter vhold dc = $vtop
alter @vstep[pwl] = [ 0 0 0.3u 0 0.301u $step_down ]
tran 2n 2u
let icap = -@c.xdda.xc1.c1[i]
meas tran t_down_a when v(vtune)=1.0 fall=1
meas tran t_down_b when v(vtune)=0.6 fall=1
meas tran i_down avg icap from=$&t_down_a to=$&t_down_b

let i_up_ua = $i_up * 1e6
let i_down_ua = -i_down * 1e6
let gm_dda_us = $gm_us
let offset_mv = $offset_mv
print offset_mv gm_dda_us i_up_ua i_down_ua
.endc
.end
