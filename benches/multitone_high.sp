multitone_high: 20 MHz range cutoff, passband gain and replica lock from a transient multitone, whole IP from enable
.param high_range=1

* TONES
* a low tone in the passband, then a 2 MHz grid around 20 MHz
.param tone1=0.5meg tone2=10meg tone3=14meg tone4=16meg tone5=18meg
.param tone6=20meg tone7=22meg tone8=24meg tone9=28meg

.include multitone.sp
