loop_ac: tuning-loop gain broken at the replica's triode gates, with this corner's switched-capacitor resistance and its half-cycle delay
.include ../spice/rapgmc_core.spice
.include ../spice/rapgmc_tline.spice
.include clock.sp
.include harness.sp

venable enable 0 {vdd}
vrange range 0 0

* IP FROM ITS BLOCKS
* as in the top level, with the loop broken at the replica's gates (vtuner) and the clocked
* resistors of rapgmc_scr replaced by their cycle mean for the AC run
xbias vdd 0 iref enable range vbn vbp vcm vcmr v1 v2 enb csw rapgmc_bias
bin in 0 v = v(vcm)
xcore vdd 0 vbn vbp vcm csw vtunec vtuner v1 v2 in in outp outn v0p v0n rapgmc_core
xdda vdd 0 vbn enb v0p v0n v1 v2 vtune rapgmc_dda
xline vtune vtunec 0 rapgmc_tline

* SWITCHED-CAPACITOR RESISTORS AS THEIR CYCLE MEAN
* xhold is rapgmc_scr with both phases low, all four switches open: it gives each replica output the
* shunt capacitors and switch junctions of the real block. The charge that Cs takes from v0 in phase 1
* is a current (v0 - vcmr)/Rs held over the cycle, which lags v0 by half a period: each mean
* resistor is a current source driven through a 10 ns delay line. gs is 1/Rs of this corner, measured
* below on xmeas with the real clock.
xhold vdd 0 0 0 vcmr v0p v0n enb rapgmc_scr
vgs gs 0 dc 400u
edp dp 0 v0p vcmr 1
rdp dp dpl 1k
tdp dpl 0 dpo 0 z0=1k td=10n
rdpo dpo 0 1k
bsp v0p vcmr i = 2 * v(dpo) * v(gs)
edn dn 0 v0n vcmr 1
rdn dn dnl 1k
tdn dnl 0 dno 0 z0=1k td=10n
rdno dno 0 1k
bsn v0n vcmr i = 2 * v(dno) * v(gs)

* MEAN RESISTANCE OF THIS CORNER
* a second rapgmc_scr on the real clock, 40 uA driven into one output and out of the other, as in
* scr_cal; the mean difference of its outputs is 2 x 40 uA x Rs (100 MOhm only gives the ramp a start)
emcm mcm 0 vcmr 0 1
imp 0 mp pwl(0 0 20n 40u)
rmp mp mcm 100meg
imn mn 0 pwl(0 0 20n 40u)
rmn mn mcm 100meg
xmeas vdd 0 phi1 phi2 mcm mp mn enb rapgmc_scr

* LOOP BREAK
* the inductor closes the loop for the operating point and opens it for the AC run
lbreak vtune vtuner 1g

* HELD TUNING VOLTAGE
* While xmeas runs on the clock, vtune is held at its operating point through rfreeze, so that the
* core stays still. Left free, the loop amplifier slewed vtune against the 2.5 kOhm first guess of Rs,
* and the run took 8 minutes at ff_cold. With a behavioural source for mcm the run at ff_cold also
* stopped once on a time step too small, so mcm follows vcmr through a linear controlled source.
vfreeze freeze 0 dc 0
rfreeze vtune freeze 1e12
cinject inject vtuner 1
vinject inject 0 dc 0 ac 1

.control
save v(mp) v(mn) v(vtune) v(vtuner) v(v0p) v(v0n) v(v1) v(v2)
* the outputs settle with Rs and the block's 20 pF in about 50 ns; the mean is taken over 20 cycles
op
let vtune_start = v(vtune)
alter vfreeze dc = vtune_start
alter rfreeze = 1
tran 0.2n 0.7u 0 0.5n
alter rfreeze = 1e12
let mdiff = v(mp) - v(mn)
meas tran mdiff_mean avg mdiff from=0.3u to=0.7u
let rs_ohm = mdiff_mean / 2 / 40u
print rs_ohm
let gs_siemens = 1 / rs_ohm
alter vgs dc = gs_siemens
op
print v(vtune) v(v0p)-v(v0n) v(v1)-v(v2)
ac dec 40 1k 1g
let loop = -v(vtune) / v(vtuner)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac ugf when loop_db=0 cross=1
meas ac phase_at_ugf find loop_phase at=ugf
let ugf_mhz = ugf / 1e6
* every crossing of 0 dB counts: the margin is the least over them, and their number is printed
let crossings = 0
let margin = 360
let k = 1
let n = length(loop_db)
while k < n
  if (loop_db[k - 1] ge 0) ne (loop_db[k] ge 0)
    let crossings = crossings + 1
    let here = 180 + loop_phase[k]
    if here lt margin
      let margin = here
    end
  end
  let k = k + 1
end
let zero_db_crossings = crossings
let phase_margin_deg = margin
print ugf_mhz phase_margin_deg zero_db_crossings
.endc
