ODELIA whole circuit: 2 mV step, chopping at 50 kHz
.include "../spice/odelia.spice"
.param vstep = 2m
.param tstep = 1.0m
.param c1p_ic = 1.5 c1n_ic = 1.5 c2p_ic = 1.5 c2n_ic = 1.5

* supplies and bias
Vdd vdd 0 dc {vdd}
Vddc vddc 0 dc {vddc}
Vcm vcm 0 dc 1.5
Iib vdd ibias dc 1u

* source: 50 kOhm per side, 2 pF of sensor and pad at each pin
Vsp sp vcm pwl(0 0 {tstep} 0 {tstep+100n} {vstep/2})
Vsn sn vcm pwl(0 0 {tstep} 0 {tstep+100n} {-vstep/2})
Rsp sp inp 50k
Rsn sn inn 50k
Cpp inp 0 2p
Cpn inn 0 2p

* clock, 50% high, starting high (p1)
.include "../build/clk/clk_tran.inc"
Rck ck clk 1k

Xamp inp inn outp outn vcm ibias clk vdd vddc 0 odelia
Cop outp 0 5p
Con outn 0 5p

.nodeset v(xamp.ph1)={vddc} v(xamp.ph2)=0 v(xamp.p1)={vdd} v(xamp.p1b)=0 v(xamp.p2)=0 v(xamp.p2b)={vdd}
+ v(xamp.c1p)=1.5 v(xamp.c1n)=1.5 v(xamp.c2p)=1.5 v(xamp.c2n)=1.5 v(outp)=1.5 v(outn)=1.5
.ic v(xamp.c1p)={c1p_ic} v(xamp.c1n)={c1n_ic} v(xamp.c2p)={c2p_ic} v(xamp.c2n)={c2n_ic}

.control
* straight to gmin stepping: at ss_cold the first plain Newton solve leads every stepping
* method astray and leaves the operating point to the transient fallback
option noopiter
* parked in p1, as the offset bench: C1 and C2 start where the loop holds them (Gm2's offset),
* so that the zero reading before the step is settled
op
let vod0 = v(outp) - v(outn)
let c1p0 = v(xamp.c1p) - vod0/2
let c1n0 = v(xamp.c1n) + vod0/2
let c2p0 = v(xamp.c2p) - vod0/2
let c2n0 = v(xamp.c2n) + vod0/2
alterparam c1p_ic = $&c1p0
alterparam c1n_ic = $&c1n0
alterparam c2p_ic = $&c2p0
alterparam c2n_ic = $&c2n0
reset
option noopiter
save v(outp) v(outn) v(xamp.tp) v(xamp.tn) i(vdd)
tran 20n 4.5m 0 1u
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
