multitone_low: 10 MHz range cutoff from a transient multitone, whole IP from enable
.include ../spice/rapgmc.spice
.include clock.sp
.include harness.sp

.param vdd=1.8 incm=0
vsup vdd 0 {vdd}
venable enable 0 pwl(0 0 0.5u 0 0.5002u {vdd})
vrange range 0 0

* TONES
* 1 MHz grid, 25 mV peak each, quadratic phases to keep the crest factor low
vt1 sig s1 sin(0 25m 1meg 0 0 0)
vt2 s1 s2 sin(0 25m 5meg 0 0 36)
vt3 s2 s3 sin(0 25m 7meg 0 0 144)
vt4 s3 s4 sin(0 25m 8meg 0 0 324)
vt5 s4 s5 sin(0 25m 9meg 0 0 216)
vt6 s5 s6 sin(0 25m 10meg 0 0 180)
vt7 s6 s7 sin(0 25m 11meg 0 0 216)
vt8 s7 s8 sin(0 25m 12meg 0 0 324)
vt9 s8 0 sin(0 25m 14meg 0 0 144)

.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn) v(xdut.vtune)
tran 0.5n 8.5u 0 1n
linearize
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(outp) v(outn) v(inp) v(inn) v(xdut.vtune)
.endc
