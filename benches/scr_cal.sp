scr_cal: cycle-mean resistance and switch resistance of the switched-capacitor resistors (rapgmc_scr)
.include clock.sp

* SUPPLIES
* the bias cell has its own supply, so that Vdd carries the switches' current alone
Vdd vdd 0 {vdd}
Vvss vss 0 0
Vaux vdd_aux 0 {vdd}

* COMMON-MODE RETURN
Vreturn return_source 0 1
Rreturn return_source vcmr 20
Creturn vcmr vss 10p

* REPLICA OUTPUT CURRENTS
Iplus vss v0p pwl(0 0 20n 40u)
Rplus v0p return_source 100meg
Iminus v0n vss pwl(0 0 20n 40u)
Rminus v0n return_source 100meg

Xscr vdd vss phi1 phi2 vcmr v0p v0n vss rapgmc_scr

* SWITCH RESISTANCE
* Both phases are held on, which puts two gates in series between each output
* and the return. The sweep is centered on the vcm of the bias cell at the
* same corner, because vcm follows the NMOS threshold from corner to corner.
Xbias vdd_aux vss iref vdd_aux vss vbn vbp vcm vcmr_bias v1 v2 enb csw rapgmc_bias
* an ideal 20 uA with 1 MOhm, kept in place of harness.sp so that the figures stay comparable with earlier runs
Iref vdd_aux iref 20u
Rref vdd_aux iref 1meg
Ecenter center vss vcm vss 1
Voffset level center 0
Vtestp ron_p level 10m
Vtestn ron_n level -10m
Xron vdd_aux vss vdd_aux vdd_aux level ron_p ron_n vss rapgmc_scr

.control
save v0p v0n vdd#branch vtestp#branch vtestn#branch
dc voffset -0.15 0.15 0.005
let ron_p = abs(0.01/vtestp#branch)/2
let ron_n = abs(0.01/vtestn#branch)/2
meas dc ron_p_max max ron_p
meas dc ron_n_max max ron_n
let ron_max = ron_p_max
if ron_n_max > ron_p_max
  let ron_max = ron_n_max
end
set ron_max_ohm = "$&ron_max"

tran 20p 2u
let difference = v(v0p) - v(v0n)
meas tran difference_mean avg difference from=1u to=2u
meas tran idd_amp avg vdd#branch from=1u to=2u
let rs_ohm = difference_mean/2/40u
let rs_error_pct = (rs_ohm/2500 - 1)*100
let idd_ua = -idd_amp*1e6

echo "rs_ohm = $&rs_ohm"
echo "rs_error_pct = $&rs_error_pct"
echo "ron_max_ohm = $ron_max_ohm"
echo "idd_ua = $&idd_ua"
.endc
.end
