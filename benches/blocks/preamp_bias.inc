* the preamplifier's bias as in the chip: odelia_gmbias, started from a 1 uA NMOS diode as in
* odelia_bias, and the enables of the setting that pwr0 and pwr1 give (default 0 0); the deck
* gives vdd and instantiates the preamplifier on ibpre, en1, en1b, en2 and en2b
.param pwr0 = 0 pwr1 = 0
Iibg vdd ibg dc 1u
XMNDG ibg ibg 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1
Xgmb ibg ibpre vdd 0 odelia_gmbias
Ven1 en1 0 dc {(1-pwr0)*vdd}
Ven1b en1b 0 dc {pwr0*vdd}
Ven2 en2 0 dc {pwr1*vdd}
Ven2b en2b 0 dc {(1-pwr1)*vdd}
