ODELIA whole circuit: closed-loop AC response, modulators parked in p1
.include "../spice/odelia.spice"

* supplies and bias
Vdd vdd 0 dc {vdd}
Vddc vddc 0 dc {vddc}
Vcm vcm 0 dc 1.5
Iib vdd ibias dc 1u
.include "settings.inc"

* source: 50 kOhm per side, 2 pF of sensor and pad at each pin
Vsp sp vcm dc 0 ac 0.5
Vsn sn vcm dc 0 ac 0.5 180
Rsp sp inp 50k
Rsn sn inn 50k
Cpp inp 0 2p
Cpn inn 0 2p

* clock held high: the modulators parked in p1
Vck ck 0 dc {vddc}
Rck ck clk 1k

Xamp inp inn outp outn vcm ibias clk pwr0 pwr1 vdd vddc 0 odelia
Cop outp 0 5p
Con outn 0 5p

.nodeset v(xamp.ph1)={vddc} v(xamp.ph2)=0 v(xamp.p1)={vdd} v(xamp.p1b)=0 v(xamp.p2)=0 v(xamp.p2b)={vdd}
+ v(xamp.c1p)=1.5 v(xamp.c1n)=1.5 v(xamp.c2p)=1.5 v(xamp.c2n)=1.5 v(outp)=1.5 v(outn)=1.5

.control
* straight to gmin stepping: at ss_cold the first plain Newton solve leads every stepping
* method astray and leaves the operating point to the transient fallback
option noopiter
* where dynamic gmin and source stepping fail, the transient operating point can leave C1 near
* ground; a second solve from there finds the loop's own point
op
ac dec 40 10 100k
let g = mag(v(outp)-v(outn))
let g0 = g[0]
let g3 = g0/sqrt(2)
meas ac f3 when g=$&g3 fall=1
let f3k = f3/1000
let pk = vecmax(g)/g0
echo "ac_gain_vv = $&g0"
echo "f3db_khz = $&f3k"
echo "ac_peak_ratio = $&pk"
.endc
.end
