bq1r_ac: f0 and Q of the first biquad, replica alongside, at a held tuning voltage in both ranges
.include ../build/xschem/rapgmc_bias.spice

* SUPPLY AND REFERENCE
* A constant 20 uA in place of harness.sp. With its supply-following reference the operating point agreed
* to ten digits, but f0 moved by 0.2 % at tt.
vsup vdd 0 {vdd}
bref vdd iref i = 20u
rref vdd iref 10meg

.param vhold=1.02
venable enable 0 {vdd}
vselect select 0 0
brange range 0 v = v(vdd) * v(select)

* BIAS AND BLOCK
xbias vdd 0 iref enable range vbn vbp vcm vcmr v1 v2 enb csw rapgmc_bias
xdut vdd 0 vbn vbp vcm csw vtunec vtune v1 v2 inp inn outp outn v0p v0n rapgmc_bq1r

* HELD TUNING VOLTAGE
* near the typical lock; the replica works into the cycle-mean resistance of its switched capacitors
vtunec vtunec 0 {vhold}
vtune vtune 0 {vhold}
rsp v0p vcmr 2495
rsn v0n vcmr 2495

* DRIVER AND LOAD
* the next stage is the second biquad's input cell, itself loaded by a cell in resistor connection
bdrvp drvp 0 v = v(vcm)
bdrvn drvn 0 v = v(vcm)
vacp drvpa drvp dc 0 ac 0.5
vacn drvn drvna dc 0 ac 0.5
rdrvp drvpa inp 200
rdrvn drvna inn 200
xnext vdd 0 vbn vbp vcm vtunec outp outn n3p n3n rapgmc_gm
xterm vdd 0 vbn vbp vcm vtunec n3n n3p n3p n3n rapgmc_gm

.control
save inp inn outp outn

* 10 MHZ RANGE
* f0 where the phase has turned 90 degrees from its low-frequency value, Q the gain there over DC
alter vselect dc = 0
ac dec 400 100k 300meg
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
let phase = unwrap(cph(h))
let gain = mag(h)
meas ac phase_dc_low find phase at=100k
meas ac gain_dc_low find gain at=100k
let edge = phase_dc_low - pi / 2
meas ac f0_low when phase=edge cross=1
meas ac gain_f0_low find gain at=$&f0_low
let f0_low_mhz = f0_low / 1e6
let q_low = gain_f0_low / gain_dc_low
print f0_low_mhz q_low

* 20 MHZ RANGE
alter vselect dc = 1
ac dec 400 100k 300meg
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
let phase = unwrap(cph(h))
let gain = mag(h)
meas ac phase_dc_high find phase at=100k
meas ac gain_dc_high find gain at=100k
let edge = phase_dc_high - pi / 2
meas ac f0_high when phase=edge cross=1
meas ac gain_f0_high find gain at=$&f0_high
let f0_high_mhz = f0_high / 1e6
let q_high = gain_f0_high / gain_dc_high
print f0_high_mhz q_high
.endc
.end
