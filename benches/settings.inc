* settings pins at vddc level through 1 kOhm: the default setting, unless a row's `at` sets
* pwr0 and pwr1 (lp 1 0, ln 0 1, k3 1 1)
.param pwr0 = 0 pwr1 = 0
Vpwr0 pw0 0 dc {pwr0*vddc}
Vpwr1 pw1 0 dc {pwr1*vddc}
Rpwr0 pw0 pwr0 1k
Rpwr1 pw1 pwr1 1k
