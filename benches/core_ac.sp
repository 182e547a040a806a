core_ac: response of the filter core in both ranges, with the loop amplifier holding the replica at 1/Rs
.include ../spice/rapgmc_core.spice
.include ../spice/rapgmc_tuning.spice

* SUPPLY AND REFERENCE
* A constant 20 uA in place of harness.sp. With its supply-following reference the operating point agreed
* to ten digits, but fc moved by 0.1 % and gd_variation_high_pct from 1.23 % to 1.08 % at tt.
vsup vdd 0 dc {vdd} ac 0
bref vdd iref i = 20u
rref vdd iref 10meg

venable enable 0 {vdd}
vselect select 0 0
brange range 0 v = v(vdd) * v(select)

xbias vdd 0 iref enable range vbn vbp vcm vcmr v1 v2 enb csw rapgmc_bias
xcore vdd 0 vbn vbp vcm csw vtunec vtune v1 v2 inp inn outp outn v0p v0n rapgmc_core
xtuning vdd 0 vbn vbp vcm vcmr enb phi1 phi2 v0p v0n v1 v2 vtune vtunec rapgmc_tuning

* HELD LOOP
* Both phases are held low in place of clock.sp, so the switched capacitors are open and the replica works
* into its cycle-mean resistance Rs instead. At DC the loop amplifier then settles where the running loop does.
vphi1 phi1 0 0
vphi2 phi2 0 0
rsp v0p vcmr 2495
rsn v0n vcmr 2495

* Rs follows the MIM corner: one Cs unit at this corner against its 1.99973 pF at tt scales the
* 2495 ohm that scr_cal gives at tt
xcref cref 0 sky130_fd_pr__cap_mim_m3_1 W=32 L=30.95
vcref cref 0 dc 0 ac 1

* DRIVER AND LOAD
bdrvp drvp 0 v = v(vcm)
bdrvn drvn 0 v = v(vcm)
vacp drvpa drvp dc 0 ac 0.5
vacn drvn drvna dc 0 ac 0.5
rdrvp drvpa inp 200
rdrvn drvna inn 200
.include slicer.sp

.control
set wr_singlescale
set wr_vecnames
save all
ac lin 1 1meg 1meg
let rs = 2495 * 1.99973e-12 / (-imag(i(vcref)) / (2 * pi * 1e6))
alter rsp = rs
alter rsn = rs
op
let vtune_held = v(vtune)
let lock_error_pct = 100 * ((v(v0p) - v(v0n)) / (v(v1) - v(v2)) - 1)
print vtune_held lock_error_pct

* BOTH RANGES
set select = 0
foreach range low high
  alter vselect dc = $select
  ac dec 200 100k 100meg
  let gain = db(v(outp) - v(outn))
  let phase = unwrap(cph(v(outp) - v(outn)))
  let delay = -deriv(phase) / (2 * pi)
  meas ac gain_dc find gain at=100k
  let edge = gain_dc - 3
  meas ac fc when gain=edge cross=1
  meas ac gain_2fc find gain at=$&fc*2
  meas ac gain_3fc find gain at=$&fc*3
  meas ac delay_max max delay from=100k to=$&fc
  meas ac delay_min min delay from=100k to=$&fc
  meas ac delay_dc find delay at=100k
  let fc_{$range}_mhz = fc / 1e6
  let gd_variation_{$range}_pct = 100 * (delay_max - delay_min) / delay_dc
  let stop_2fc_{$range}_db = gain_2fc - gain_dc
  let stop_3fc_{$range}_db = gain_3fc - gain_dc
  let passband_{$range}_db = gain_dc
  print fc_{$range}_mhz gd_variation_{$range}_pct stop_2fc_{$range}_db stop_3fc_{$range}_db passband_{$range}_db
  wrdata response_{$range}.txt gain phase delay

* SUPPLY TO OUTPUT COMMON MODE
  alter vsup acmag = 1
  alter vacp acmag = 0
  alter vacn acmag = 0
  ac dec 200 100k 100meg
  let supply_cm = db((v(outp) + v(outn)) / 2)
  meas ac supply_cm_peak max supply_cm
  meas ac supply_cm_1meg find supply_cm at=1meg
  let at_peak = real(supply_cm) ge (supply_cm_peak - 1e-6)
  let supply_cm_peak_{$range}_db = supply_cm_peak
  let supply_cm_peak_{$range}_mhz = mean(real(frequency) * at_peak) / mean(at_peak) / 1e6
  print supply_cm_peak_{$range}_db supply_cm_peak_{$range}_mhz supply_cm_1meg
  alter vsup acmag = 0
  alter vacp acmag = 0.5
  alter vacn acmag = 0.5
  set select = 1
end
.endc
.end
