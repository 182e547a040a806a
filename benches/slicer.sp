* SLICER LOAD
.subckt slicer_load vdd vss inp inn
* input pair of the slicer's preamplifier, 150 fF a side with its wiring
xmp dp inp tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725
xmn dn inn tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725
xlp dp dp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725
xln dn dn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725
xtail tail bias vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xbias bias bias vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
ibias vdd bias 20u
* routing from the filter to the slicer
xwp inp vss sky130_fd_pr__cap_mim_m3_1 W=8 L=8
xwn inn vss sky130_fd_pr__cap_mim_m3_1 W=8 L=8
.ends

* the slicer has its own supply so that vsup carries the IP's current alone
eslicer vdds 0 vdd 0 1
xslicer vdds 0 outp outn slicer_load
