ODELIA whole circuit: residual input offset, zero input, chopping at 50 kHz
.include "../spice/odelia.spice"
* trtol 15, not 7: half the time points at the clock edges for 0.04 uV of offset at most
* (doc/design-notes.md, failure 25)
.options trtol=15

* supplies and bias
Vdd vdd 0 dc {vdd}
Vddc vddc 0 dc {vddc}
Vcm vcm 0 dc 1.5
Iib vdd ibias dc 1u
.include "settings.inc"

* source: zero input through 50 kOhm per side, 2 pF of sensor and pad at each pin
Rsp vcm inp 50k
Rsn vcm inn 50k
Cpp inp 0 2p
Cpn inn 0 2p

* timing and clock, 49.5% high (the low end of the accepted duty range), from the middle of p1
.include "../build/clk/offset.inc"
Rck ckp clk 1k

Xamp inp inn outp outn vcm ibias clk pwr0 pwr1 vdd vddc 0 odelia
Cop outp 0 5p
Con outn 0 5p

* C1 and C2 at the chopped loop's state
.include "preset.inc"

.control
save v(outp) v(outn)
tran 20n $&tend 0 1u
let vod = v(outp) - v(outn)

* two windows of whole periods: tw1-tw2 and tw2-tend
meas tran vod_a avg vod from=$&tw1 to=$&tw2
meas tran vod_b avg vod from=$&tw2 to=$&tend
let off = (vod_a + vod_b)/2/100*1e6
let drift = (vod_b - vod_a)/100*1e6
echo "offset_uv = $&off"
echo "offset_drift_uv = $&drift"
.endc
.end
