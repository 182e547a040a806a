thd: distortion of a 300 mVpp differential 1 MHz tone in the 10 MHz range, whole IP from enable
.include clock.sp
.include harness.sp
.include top.sp

.param tone=1meg span=2u stop=8.5u
venable enable 0 pwl(0 0 0.5u 0 0.5002u {vdd})
vrange range 0 0
vtone sig 0 sin(0 150m {tone})

* STIMULUS FOR THE POST
* measure.py reads the tone and the window from stimulus.txt
.csparam tone={tone} span={span} stop={stop}

.control
echo tones $&tone > stimulus.txt
echo span $&span >> stimulus.txt
echo stop $&stop >> stimulus.txt
save v(outp) v(outn) v(inp) v(inn) v(xdut.vtune) v(phi1)
tran 0.5n $&stop 0 1n
linearize
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(outp) v(outn) v(inp) v(inn) v(xdut.vtune) v(phi1)
.endc
