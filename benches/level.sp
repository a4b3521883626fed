ODELIA whole circuit at one DC input from the chopped loop's state
.include "../spice/odelia.spice"
* trtol 15 as in the tran bench (doc/design-notes.md, failure 25)
.options trtol=15
* the differential input; the gain and model benches set it for each run
.param vin = 0

* supplies and bias
Vdd vdd 0 dc {vdd}
Vddc vddc 0 dc {vddc}
Vcm vcm 0 dc 1.5
Iib vdd ibias dc 1u
.include "settings.inc"

* source: 50 kOhm per side, 2 pF of sensor and pad at each pin, as in the tran bench
Vsp sp vcm dc {vin/2}
Vsn sn vcm dc {-vin/2}
Rsp sp inp 50k
Rsn sn inn 50k
Cpp inp 0 2p
Cpn inn 0 2p

* timing and clock, 50% high, from the middle of p1
.include "../build/clk/level.inc"
Rck ckp clk 1k

Xamp inp inn outp outn vcm ibias clk pwr0 pwr1 vdd vddc 0 odelia
Cop outp 0 5p
Con outn 0 5p

* C1 and C2 at the chopped loop's state for this input
.include "preset.inc"

.control
save v(outp) v(outn) i(vdd)
tran 20n $&tend 0 1u
let vod = v(outp)-v(outn)
let idd = -i(vdd)
set wr_vecnames
set wr_singlescale
option numdgt=9
wrdata level.dat vod idd
.endc
.end
