multitone_low: 10 MHz range cutoff, passband gain and replica lock from a transient multitone, whole IP from enable
.param high_range=0

* TONES
* a low tone in the passband, then a 1 MHz grid around 10 MHz
.param tone1=0.5meg tone2=5meg tone3=7meg tone4=8meg tone5=9meg
.param tone6=10meg tone7=11meg tone8=12meg tone9=14meg

.include multitone.sp
