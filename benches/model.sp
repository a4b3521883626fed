ODELIA whole circuit at one DC input from the chopped loop's state: the model bench's transistor check
.include "../spice/odelia.spice"
* trtol 15 as in the tran bench (doc/design-notes.md, failure 25)
.options trtol=15
* the differential input; the model bench sets it for each run
.param vin = 0

* supplies and bias
Vdd vdd 0 dc {vdd}
Vddc vddc 0 dc {vddc}
Vcm vcm 0 dc 1.5
Iib vdd ibias dc 1u

* source: 50 kOhm per side, 2 pF of sensor and pad at each pin, as in the tran bench
Vsp sp vcm dc {vin/2}
Vsn sn vcm dc {-vin/2}
Rsp sp inp 50k
Rsn sn inn 50k
Cpp inp 0 2p
Cpn inn 0 2p

* timing and clock, 50% high, from the middle of p1
.include "../build/clk/model.inc"
Rck ckp clk 1k

Xamp inp inn outp outn vcm ibias clk vdd vddc 0 odelia
Cop outp 0 5p
Con outn 0 5p

* C1 and C2 at the chopped loop's state for this input
.include "preset.inc"

.control
save v(outp) v(outn)
tran 20n $&tend 0 1u
let vod = v(outp)-v(outn)
set wr_vecnames
set wr_singlescale
option numdgt=9
wrdata model.dat vod
.endc
.end
