ODELIA whole circuit: 2 mV step, chopping at 50 kHz
.include "../spice/odelia.spice"
* trtol 15, not 7: half the time points at the clock edges for 0.04 uV of offset at most
* (doc/design-notes.md, failure 25)
.options trtol=15
.param vstep = 2m

* supplies and bias
Vdd vdd 0 dc {vdd}
Vddc vddc 0 dc {vddc}
Vcm vcm 0 dc 1.5
Iib vdd ibias dc 1u
.include "settings.inc"

* source: 50 kOhm per side, 2 pF of sensor and pad at each pin; the step at tstep
Vsp sp vcm pwl(0 0 {tstep} 0 {tstep+100n} {vstep/2})
Vsn sn vcm pwl(0 0 {tstep} 0 {tstep+100n} {-vstep/2})
Rsp sp inp 50k
Rsn sn inn 50k
Cpp inp 0 2p
Cpn inn 0 2p

* timing and clock, 50% high, from the middle of p1
.include "../build/clk/tran.inc"
Rck ckp clk 1k

Xamp inp inn outp outn vcm ibias clk pwr0 pwr1 vdd vddc 0 odelia
Cop outp 0 5p
Con outn 0 5p

* C1 and C2 at the chopped loop's state, so that the zero reading before the step is settled
.include "preset.inc"

.control
save v(outp) v(outn) v(xamp.tp) v(xamp.tn) i(vdd)
tran 20n $&tend 0 1u
let vod = v(outp)-v(outn)
let voc = (v(outp)+v(outn))/2
let idd = -i(vdd)
let vtap = v(xamp.tp)-v(xamp.tn)
set wr_vecnames
set wr_singlescale
option numdgt=9
wrdata tran.dat vod voc idd vtap
.endc
.end
