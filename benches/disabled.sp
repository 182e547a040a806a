disabled: supply current, vcm and output levels with enable low and the clock running
.include clock.sp
.include harness.sp
.include top.sp

venable enable 0 0
vrange range 0 0
vsig sig 0 0

.control
save vsup#branch @bref[i] @rref[i] v(vcm) v(outp) v(outn) v(xdut.vtune)
tran 0.5n 2u 0 1n

* LAST MICROSECOND
* the bench's own reference runs from vsup into iref, so its current is taken off
meas tran idd_total avg vsup#branch from=1u to=2u
let reference = @bref[i] + @rref[i]
meas tran reference_i avg reference from=1u to=2u
let disabled_idd_ua = (-idd_total - reference_i) * 1e6
meas tran disabled_vcm avg v(vcm) from=1u to=2u
meas tran disabled_outp avg v(outp) from=1u to=2u
meas tran disabled_outn avg v(outn) from=1u to=2u
meas tran disabled_vtune max v(xdut.vtune) from=1u to=2u
print disabled_idd_ua disabled_vcm disabled_outp disabled_outn disabled_vtune
.endc
.end
