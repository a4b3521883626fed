ODELIA whole circuit: power-up at +10 mV, chopping at 50 kHz
.include "../spice/odelia.spice"
* trtol 15, not 7: half the time points at the clock edges for 0.04 uV of offset at most
* (doc/design-notes.md, failure 25)
.options trtol=15
.param vfs = 10m

* timing, supplies and clock: vdd and vcm from 0 V over 10 us, ibias 50 us after vdd, vddc 50 us
* after ibias, a corner every 100 ns on each ramp; the clock's high level follows vddc; Vhold,
* whose corners hold the time step short where the loop starts
.include "../build/clk/powerup.inc"
.include "settings.inc"
Rck ck clk 1k

* source: +10 mV through 50 kOhm per side, 2 pF of sensor and pad at each pin
Vsp sp vcm dc {vfs/2}
Vsn sn vcm dc {-vfs/2}
Rsp sp inp 50k
Rsn sn inn 50k
Cpp inp 0 2p
Cpn inn 0 2p

Xamp inp inn outp outn vcm ibias clk pwr0 pwr1 vdd vddc 0 odelia
Cop outp 0 5p
Con outn 0 5p
.control
* straight to gmin stepping: at ss_cold the first plain Newton solve leads every stepping
* method astray and leaves the operating point to the transient fallback
option noopiter
save v(outp) v(outn) i(vdd) v(vdd) v(xamp.xgmb.source2) v(xamp.c1p) v(xamp.c1n) v(xamp.c2p) v(xamp.c2n) v(xamp.p1) v(xamp.p2) v(xamp.cm1)
tran 20n $&tend 0 1u
let vod = v(outp)-v(outn)
let voc = (v(outp)+v(outn))/2
let idd = -i(vdd)
let vrb = v(vdd) - v(xamp.xgmb.source2)
set wr_vecnames
set wr_singlescale
option numdgt=9
wrdata powerup.dat vod voc idd vrb v(outp) v(outn) v(xamp.c1p) v(xamp.c1n) v(xamp.c2p) v(xamp.c2n) v(xamp.p1) v(xamp.p2) v(xamp.cm1)
.endc
.end
