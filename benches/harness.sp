* SUPPLY
vsup vdd 0 {vdd}

* REFERENCE
* 20 uA into iref with 10 MOhm output resistance; it follows the supply below 1.2 V
bref vdd iref i = 20u * min(1, max(0, v(vdd) / 1.2))
rref vdd iref 10meg
