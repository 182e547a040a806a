* MULTITONE BENCH
* shared by multitone_low and multitone_high, which set high_range and tone1 to tone9
.include clock.sp
.include harness.sp
.include top.sp

.param span=2u stop=8.5u
venable enable 0 pwl(0 0 0.5u 0 0.5002u {vdd})
vrange range 0 {vdd*high_range}

* TONES
* 25 mV peak each, quadratic phases to keep the crest factor low
vt1 sig s1 sin(0 25m {tone1} 0 0 0)
vt2 s1 s2 sin(0 25m {tone2} 0 0 36)
vt3 s2 s3 sin(0 25m {tone3} 0 0 144)
vt4 s3 s4 sin(0 25m {tone4} 0 0 324)
vt5 s4 s5 sin(0 25m {tone5} 0 0 216)
vt6 s5 s6 sin(0 25m {tone6} 0 0 180)
vt7 s6 s7 sin(0 25m {tone7} 0 0 216)
vt8 s7 s8 sin(0 25m {tone8} 0 0 324)
vt9 s8 0 sin(0 25m {tone9} 0 0 144)

* STIMULUS FOR THE POST
* measure.py reads the tones and the window from stimulus.txt, so that they are held here alone
.csparam tone1={tone1} tone2={tone2} tone3={tone3} tone4={tone4} tone5={tone5}
.csparam tone6={tone6} tone7={tone7} tone8={tone8} tone9={tone9}
.csparam span={span} stop={stop}

.control
echo tones $&tone1 $&tone2 $&tone3 $&tone4 $&tone5 $&tone6 $&tone7 $&tone8 $&tone9 > stimulus.txt
echo span $&span >> stimulus.txt
echo stop $&stop >> stimulus.txt
save v(outp) v(outn) v(inp) v(inn) v(xdut.vtune) v(xdut.v0p) v(xdut.v0n) v(xdut.v1) v(xdut.v2) v(phi1)
tran 0.5n $&stop 0 1n
linearize
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(outp) v(outn) v(inp) v(inn) v(xdut.vtune) v(xdut.v0p) v(xdut.v0n) v(xdut.v1) v(xdut.v2) v(phi1)
.endc
