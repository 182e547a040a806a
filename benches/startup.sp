startup: loop start-up from enable and from a supply ramp, supply current, then a step of the clock frequency
.include harness.sp
.include top.sp

.param ramp=0 tstep=8u
.csparam supply={vdd}

* ENABLE
* ramp=0: supply up, enable at 1 us; ramp=1: enable tied high while the supply ramps over 0.5 us
venable enable0 0 pwl(0 0 1u 0 1.0002u 1)
benable enable 0 v = v(vdd) * max({ramp}, v(enable0))
vrange range 0 0
vsig sig 0 0

* CLOCK
* Not clock.sp, because this clock follows the ramping supply and steps at tstep. 50 MHz until tstep, then
* 52.6 MHz (19 ns period) with 8.5 ns phases; tstep is a whole number of periods.
vphi1a phi1a 0 pulse(0 1 0.5n 0.2n 0.2n 8.8n 20n)
vphi2a phi2a 0 pulse(0 1 10.5n 0.2n 0.2n 8.8n 20n)
vphi1b phi1b 0 pulse(0 1 {tstep+0.5n} 0.2n 0.2n 8.3n 19n)
vphi2b phi2b 0 pulse(0 1 {tstep+10n} 0.2n 0.2n 8.3n 19n)
bphi1 phi1s 0 v = v(vdd) * (time < {tstep} ? v(phi1a) : v(phi1b))
bphi2 phi2s 0 v = v(vdd) * (time < {tstep} ? v(phi2a) : v(phi2b))
rphi1 phi1s phi1 50
rphi2 phi2s phi2 50

.control
set wr_singlescale
set wr_vecnames
save v(enable) v(phi1) v(xdut.vtune) v(xdut.v0p) v(xdut.v0n) v(xdut.v1) v(xdut.v2) vsup#branch v(vcm) v(xdut.xcore.xbq1r.n1p) v(xdut.xcore.xbq1r.n1n) v(xdut.xcore.n2p) v(xdut.xcore.n2n) v(xdut.xcore.xbq2.n3p) v(xdut.xcore.xbq2.n3n) v(xdut.xcore.n4p) v(xdut.xcore.n4n) v(outp) v(outn)
tran 0.5n 13u 0 1n
linearize
wrdata enable.txt v(enable) v(phi1) v(xdut.vtune) v(xdut.v0p) v(xdut.v0n) v(xdut.v1) v(xdut.v2) i(vsup) v(vcm) v(xdut.xcore.xbq1r.n1p) v(xdut.xcore.xbq1r.n1n) v(xdut.xcore.n2p) v(xdut.xcore.n2n) v(xdut.xcore.xbq2.n3p) v(xdut.xcore.xbq2.n3n) v(xdut.xcore.n4p) v(xdut.xcore.n4n) v(outp) v(outn)

* SUPPLY RAMP
* The harness's supply becomes a ramp from 0.2 us to 0.7 us. The alter must follow the reset, which
* would undo it.
alterparam ramp=1
reset
alter @vsup[pwl] = [ 0 0 0.2u 0 0.7u $&supply ]
tran 0.5n 8u 0 1n
linearize
wrdata ramp.txt v(enable) v(phi1) v(xdut.vtune) v(xdut.v0p) v(xdut.v0n) v(xdut.v1) v(xdut.v2) i(vsup)
.endc
