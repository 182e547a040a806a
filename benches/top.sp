* WHOLE IP
* rapgmc between the input driver and the slicer load; the deck drives sig, enable and range
.include ../spice/rapgmc.spice
.param incm=0

* INPUT DRIVER
* the driving stage takes vcm as its common-mode reference; 200 ohm per side
bdrvp drvp 0 v = v(vcm) + {incm} + v(sig) / 2
bdrvn drvn 0 v = v(vcm) + {incm} - v(sig) / 2
rdrvp drvp inp 200
rdrvn drvn inn 200

.include slicer.sp

xdut vdd 0 inp inn outp outn vcm iref phi1 phi2 range enable rapgmc
