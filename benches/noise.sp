noise: output and input-referred noise of the filter core in both ranges, loop amplifier holding the replica at 1/Rs
* models and netlists come from the header that make noise writes; the extracted rapgmc_bq1r stands
* first in it, so that ngspice keeps that definition over the schematic one in rapgmc_core.spice
.include ../build/noise/header.spice
.include ../spice/rapgmc_core.spice
.include ../spice/rapgmc_tuning.spice
.include slicer.sp

vsup vdd 0 dc {vdd}
venable enable 0 {vdd}
vselect select 0 0
brange range 0 v = v(vdd) * v(select)
* the reference and its shunt are the testbench's, so they are silent
bref vdd iref i = 20u
rref vdd iref 10meg noisy=0

xbias vdd 0 iref enable range vbn vbp vcm vcmr v1 v2 enb csw rapgmc_bias
xcore vdd 0 vbn vbp vcm csw vtunec vtune v1 v2 inp inn outp outn v0p v0n rapgmc_core
xtuning vdd 0 vbn vbp vcm vcmr enb phi1 phi2 v0p v0n v1 v2 vtune vtunec rapgmc_tuning

* HELD LOOP
* as in core_ac: both phases low, the replica works into its cycle-mean resistance Rs. Rs stays
* noisy, because at low frequency the switched-capacitor resistors it stands for carry about 4kTRs.
vphi1 phi1 0 0
vphi2 phi2 0 0
rsp v0p vcmr 2495
rsn v0n vcmr 2495
xcref cref 0 sky130_fd_pr__cap_mim_m3_1 W=32 L=30.95
vcref cref 0 dc 0 ac 1

* DRIVER AND LOAD
* one differential source, so that the input-referred noise is that of the differential input; the
* driver's 200 ohm are kept for the loading and made silent, because their noise is the driver's
bdrvp drvp 0 v = v(vcm)
bdrvn drvn 0 v = v(vcm)
vin in 0 dc 0 ac 1
ein_p drvpa drvp in 0 0.5
ein_n drvn drvna in 0 0.5
rdrvp drvpa inp 200 noisy=0
rdrvn drvna inn 200 noisy=0
eslicer vdds 0 vdd 0 1
xslicer vdds 0 outp outn slicer_load

.control
set num_threads=1
ac lin 1 1meg 1meg
let rs = 2495 * 1.99973e-12 / (-imag(i(vcref)) / (2 * pi * 1e6))
alter rsp = rs
alter rsn = rs
op
let vtune_held = v(vtune)
let lock_error_pct = 100 * ((v(v0p) - v(v0n)) / (v(v1) - v(v2)) - 1)
print vtune_held lock_error_pct

* BOTH RANGES
* each figure is printed in the plot that holds it, because every analysis opens a new plot
set select = 0
foreach range low high
  alter vselect dc = $select
  ac dec 200 100k 100meg
  let gain = db(v(outp) - v(outn))
  meas ac gain_dc find gain at=100k
  let edge = gain_dc - 3
  meas ac fc when gain=edge cross=1
  let fc_{$range}_mhz = fc / 1e6
  let band = 2 * fc
  print fc_{$range}_mhz

* integrated from 1 kHz to twice the cutoff, against 300 mVpp differential full scale
  noise v(outp, outn) vin dec 50 1k $&band
  let noise_{$range}_uvrms = onoise_total * 1e6
  let snr_{$range}_db = 20 * log10(0.3 / (2 * sqrt(2)) / onoise_total)
  print noise_{$range}_uvrms snr_{$range}_db

  noise v(outp, outn) vin lin 1 1meg 1meg
  let input_density_{$range}_nv_rthz = inoise_spectrum * 1e9
  let output_density_{$range}_nv_rthz = onoise_spectrum * 1e9
  print input_density_{$range}_nv_rthz output_density_{$range}_nv_rthz
  set select = 1
end
.endc
.end
