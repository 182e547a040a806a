mismatch: one sample of the loop, then its settled tuning voltage on the core for the cutoff and the output offset
.include ../spice/rapgmc_core.spice
.include ../spice/rapgmc_tuning.spice
.include clock.sp
.include harness.sp

vselect select 0 dc 0
brange range 0 v = v(vdd) * v(select)
venable enable 0 {vdd}

* IP FROM ITS BLOCKS
* as in the top level, except that the core's tuning line vtunec is forced, and the far end of the
* tuning block's own line (line_end) is left on the line's capacitance
xbias vdd 0 iref enable range vbn vbp vcm vcmr v1 v2 enb csw rapgmc_bias
xcore vdd 0 vbn vbp vcm csw vtunec vtune v1 v2 inp inn outp outn v0p v0n rapgmc_core
xtuning vdd 0 vbn vbp vcm vcmr enb phi1 phi2 v0p v0n v1 v2 vtune line_end rapgmc_tuning
vtunec vtunec 0 dc 0.9

* LOOP HELD FOR THE OPERATING POINT
* At time zero both clock phases are low and the switched-capacitor resistors are open, so the
* operating point would leave the replica's outputs floating. Each is held to vcmr by a switch of
* 2440 ohm, which puts the operating point at the lock that this sample's mismatch gives; the
* switches open at 2 ns and the clocked resistors take over, so that the transient only settles
* what they add. Held at 2.5 kOhm (the cycle mean to which Cs is calibrated at tt, the only corner
* of this bench) the clocked loop then rose by 8.6 mV to 10.6 mV of vtune (30 samples at tt, with
* the earlier half-cell vbp trim) and by 9.25 mV to 9.36 mV (two samples with this bias), about 2.5 %
* of Gm at 2.67 per V, so the replica behind the switched resistors settles as if it drove 2.44 kOhm.
* The opening of the switches still starts a slow tail of about 1.5 mV, which moved vtune by 0.27 mV
* to 0.32 mV between the quarter-microseconds before 1.5 us (two samples), so the run stays 2 us long.
.param rhold=2440 settle=2u
.csparam stop = {settle}
vheld held 0 pwl(0 1 2n 1 2.2n 0)
sheldp v0p vcmr held 0 sheld
sheldn v0n vcmr held 0 sheld
.model sheld sw vt=0.5 vh=0.1 ron={rhold} roff=1e12

* DRIVER AND LOAD
bdrvp drvp 0 v = v(vcm)
bdrvn drvn 0 v = v(vcm)
vac drvpa drvp dc 0 ac 0.5
vacn drvn drvna dc 0 ac 0.5
rdrvp drvpa inp 200
rdrvn drvna inn 200
.include slicer.sp

.control
save v(vtune) v(outp) v(outn)
let first = stop - 1u
let last = stop - 0.5u
tran 0.5n $&stop 0 1n
meas tran vtune_held find v(vtune) at=2n
meas tran vtune_first avg v(vtune) from=$&first to=$&last
meas tran vtune_last avg v(vtune) from=$&last to=$&stop
let vtune_drift_mv = abs(vtune_last - vtune_first) * 1000
let vtune_settle_mv = (vtune_last - vtune_held) * 1000
print vtune_drift_mv vtune_settle_mv

* an unsettled loop gives no figures, so that the sample counts as not measured
if vtune_drift_mv > 0.25
  echo "the loop had not settled: vtune moved more than 0.25 mV between the last two half-microseconds"
  quit 1
end

* CORE AT THE SETTLED TUNING VOLTAGE
alter vtunec dc = vtune_last
op
let offset_mv = (v(outp) - v(outn)) * 1000
print offset_mv
ac dec 50 100k 100meg
let gain = db(v(outp) - v(outn))
meas ac gain_dc find gain at=100k
let gain_edge = gain_dc - 3
meas ac fc_low when gain=gain_edge cross=1
let fc_low_mhz = fc_low / 1e6
print fc_low_mhz
alter vselect dc = 1
ac dec 50 100k 100meg
let gain = db(v(outp) - v(outn))
meas ac gain_dc_high find gain at=100k
let gain_edge_high = gain_dc_high - 3
meas ac fc_high when gain=gain_edge_high cross=1
let fc_high_mhz = fc_high / 1e6
print fc_high_mhz
.endc
