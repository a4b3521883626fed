ODELIA whole circuit: setting changes while chopping, 2 mV input
.include "../spice/odelia.spice"
* trtol 15 as in the tran bench (doc/design-notes.md, failure 25)
.options trtol=15
.param vin = 2m

* supplies and bias
Vdd vdd 0 dc {vdd}
Vddc vddc 0 dc {vddc}
Vcm vcm 0 dc 1.5
Iib vdd ibias dc 1u

* source: 50 kOhm per side, 2 pF of sensor and pad at each pin
Vsp sp vcm dc {vin/2}
Vsn sn vcm dc {-vin/2}
Rsp sp inp 50k
Rsn sn inn 50k
Cpp inp 0 2p
Cpn inn 0 2p

* timing and clock, 50% high, from the middle of p1
.include "../build/clk/settings.inc"
Rck ckp clk 1k

* settings pins at vddc level through 1 kOhm, 5 ns edges: default, ln at tln, lp at tlp, the
* default again at tdefault
Vpwr0 pw0 0 pwl(0 0 {tlp} 0 {tlp+5n} {vddc} {tdefault} {vddc} {tdefault+5n} 0)
Vpwr1 pw1 0 pwl(0 0 {tln} 0 {tln+5n} {vddc} {tlp} {vddc} {tlp+5n} 0)
Rpwr0 pw0 pwr0 1k
Rpwr1 pw1 pwr1 1k

Xamp inp inn outp outn vcm ibias clk pwr0 pwr1 vdd vddc 0 odelia
Cop outp 0 5p
Con outn 0 5p

* C1 and C2 at the chopped loop's state, in the default setting
.include "preset.inc"

.control
save v(outp) v(outn) i(vdd)
tran 20n $&tend 0 1u
let vod = v(outp)-v(outn)
let idd = -i(vdd)
set wr_vecnames
set wr_singlescale
option numdgt=9
wrdata settings.dat vod idd
.endc
.end
