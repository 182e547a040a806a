model_cell: one transconductor and the drawn block's replica against vtune, for the model
vsup vdd 0 {vdd}
.csparam vsupply = {vdd}
venable enable 0 {vdd}
vrange range 0 0
bref vdd iref i = 20u
rref vdd iref 10meg
xbias vdd 0 iref enable range vbn vbp vcm vcmr v1 v2 enb csw rapgmc_bias
vtune vtune 0 1

* FORWARD CELL
* inputs on vcm with a differential AC drive, outputs held on vcm through zero-volt meters
bcm cm 0 v = v(vcm)
vinp inp cm dc 0 ac 0.5
vinn cm inn dc 0 ac 0.5
xforward vdd 0 vbn vbp vcm vtune inp inn fop fon rapgmc_gm
vfop fop cm 0
vfon fon cm 0

* REVERSE CELL
* inputs held on vcm, outputs driven differentially
vrip rip cm 0
vrin rin cm 0
xreverse vdd 0 vbn vbp vcm vtune rip rin rop ron rapgmc_gm
vrop rop cm dc 0 ac 0.5
vron cm ron dc 0 ac 0.5

* REPLICA OF THE DRAWN BLOCK
* its outputs are held where the lock puts them, vcmr plus and minus half of v1 - v2
bhp hp 0 v = v(vcmr) + (v(v1) - v(v2)) / 2
bhn hn 0 v = v(vcmr) - (v(v1) - v(v2)) / 2
vrep0p v0p hp 0
vrep0n v0n hn 0
xblock vdd 0 vbn vbp vcm csw vtune vtune v1 v2 cm cm bop bon v0p v0n rapgmc_bq1r

.control
set num_threads=1
let top = vsupply - 0.1
let vt = 0
while vt le top
  alter vtune dc = vt
  op
  let rep_gm = (i(vrep0p) - i(vrep0n)) / (v(v1) - v(v2))
  let cell_os = (i(vfop) - i(vfon))
  let v12 = v(v1) - v(v2)
  let vcm_op = v(vcm)
  echo "dc $&vt $&rep_gm $&cell_os $&v12 $&vcm_op"
  ac lin 1 1meg 1meg
  let gm = real(i(vfop) - i(vfon))
  let go = -real(i(vrop) + i(vron))
  set gm = "$&gm"
  set go = "$&go"
  ac lin 1 11meg 11meg
  let w = 2 * pi * 11e6
  let cff = imag(i(vfop) - i(vfon)) / w
  let cout = -imag(i(vrop) + i(vron)) / w
  let cin = -imag(i(vinp)) * 2 / w
  let crev = imag(i(vrip) - i(vrin)) / w
  echo "ac $&vt $gm $go $&cin $&cout $&cff $&crev"
  let vt = vt + 0.05
end
.endc
.end
