gm_thd: distortion of one transconductor, 300 mVpp differential at 1 MHz into a second cell wired as 1/Gm
.include gm_fixture.sp

* LOCK POINT
* A third cell at the replica's chord condition (120 mV in, outputs held at vcm)
* finds the vtune that gives 200 uS at this corner.
Vtune vtune 0 1.14
Vx x 0 0.5
Bcal vtune_cal 0 V = v(x) * (v(vdd) - 0.2)
Vcalp calp_in vcm 0.06
Vcaln vcm calp_n 0.06
Vholdp hold_p vcm 0
Vholdn hold_n vcm 0
X3 vdd vss vbn vbp vcm vtune_cal calp_in calp_n hold_p hold_n rapgmc_gm

* SOURCE, 75 MV PEAK PER SIDE THROUGH 50 OHM
Vsig sig 0 dc 0 sin(0 0.15 1meg)
Esrcp srcp vcm sig 0 0.5
Esrcn srcn vcm sig 0 -0.5
Rsrcp srcp inp 50
Rsrcn srcn inn 50

* CELL UNDER TEST AND ITS 1/GM LOAD
X1 vdd vss vbn vbp vcm vtune inp inn outp outn rapgmc_gm
X2 vdd vss vbn vbp vcm vtune outp outn outn outp rapgmc_gm

.control
save vtune_cal vdd i(vholdp) i(vholdn)
dc Vx 0 1 0.0025
let gm_chord = (i(vholdp) - i(vholdn)) / 0.12
let vt = v(vtune_cal)
meas dc vtune_lock find vt when gm_chord=200u
alter vtune dc = $&vtune_lock
set vtune_lock = $&vtune_lock

save outp outn
tran 1n 6u 0 1n
linearize outp outn
let vout = v(outp) - v(outn)
fourier 1meg vout

* DFT over the last four whole periods
let t = time
let n = length(t)
let first = n - 4000
let window = vout[first, n - 1]
let tw = t[first, n - 1]
let pi2f = 2 * 3.14159265358979 * 1e6
let a1 = mean(window * cos(pi2f * tw))
let b1 = mean(window * sin(pi2f * tw))
let harm = 0
let k = 2
while k <= 9
  let ak = mean(window * cos(k * pi2f * tw))
  let bk = mean(window * sin(k * pi2f * tw))
  let harm = harm + ak * ak + bk * bk
  let k = k + 1
end
let thd_dbc = 10 * log10(harm / (a1 * a1 + b1 * b1))
let vout_mvpp = 1000 * 4 * sqrt(a1 * a1 + b1 * b1)
echo "thd_dbc = $&thd_dbc"
echo "vout_mvpp = $&vout_mvpp"
echo "vtune_lock = $vtune_lock"
.endc
.end
