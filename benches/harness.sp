.include slicer.sp

* REFERENCE
* 20 uA into iref with 10 MOhm output resistance; it follows the supply below 1.2 V
bref vdd iref i = 20u * min(1, max(0, v(vdd) / 1.2))
rref vdd iref 10meg

* INPUT DRIVER
* the driving stage takes vcm as its common-mode reference; 200 ohm per side
bdrvp drvp 0 v = v(vcm) + {incm} + v(sig) / 2
bdrvn drvn 0 v = v(vcm) + {incm} - v(sig) / 2
rdrvp drvp inp 200
rdrvn drvn inn 200

* LOAD
* the slicer has its own supply so that vsup carries the IP's current alone
eslicer vdds 0 vdd 0 1
xslicer vdds 0 outp outn slicer_load

xdut vdd 0 inp inn outp outn vcm iref phi1 phi2 range enable rapgmc
