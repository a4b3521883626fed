ODELIA whole circuit: 2 mV step, chopping at 50 kHz
.include "../spice/odelia.spice"
.param vstep = 2m
.param tstep = 2.5m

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

.control
* straight to gmin stepping: at ss_cold the first plain Newton solve leads every stepping
* method astray and leaves the operating point to the transient fallback
option noopiter
save v(outp) v(outn) v(xamp.tp) v(xamp.tn) i(vdd)
tran 20n 6m 0 1u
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
