ODELIA whole circuit: 2 mV step, chopping at 50 kHz
* Figures (meas/tran.tcl, on whole 20 us periods): gain_vv, settle_ms, cycle_pct, idd_ua, ripple_mv,
* and the output common mode vocm_v. The input is held at 0 V for 2.5 ms, so that the chopped offset
* has settled before the zero reading (the last 0.5 ms before the step); the step's plateau runs to
* 6 ms and its final value is the mean of the last 1 ms. gain_vv = (plateau - zero) / 2 mV.
* Bench conventions: ideal source at vcm through 50 kOhm per side; ibias 1 uA (fed from vdd, so it
* is counted in idd); a 50 kHz clock of vddc swing, 5 ns edges, through 1 kOhm, starting high (p1,
* as the operating point); 5 pF on each output.
.include "../spice/odelia.spice"
.param vstep = 2m
.param tstep = 2.5m
Vdd vdd 0 dc {vdd}
Vddc vddc 0 dc {vddc}
Vcm vcm 0 dc 1.5
Vsp sp vcm pwl(0 0 {tstep} 0 {tstep+100n} {vstep/2})
Vsn sn vcm pwl(0 0 {tstep} 0 {tstep+100n} {-vstep/2})
Rsp sp inp 50k
Rsn sn inn 50k
Iib vdd ibias dc 1u
* the clock: an explicit PWL written by benches/clock_pwl.tcl
.include "../build/clk/clk_tran.inc"
Rck ck clk 1k
Xamp inp inn outp outn vcm ibias clk vdd vddc 0 odelia
* a start for the operating point: the clock parked in p1, the integrators and outputs at vcm
.nodeset v(xamp.ph1)={vddc} v(xamp.ph2)=0 v(xamp.p1)={vdd} v(xamp.p1b)=0 v(xamp.p2)=0 v(xamp.p2b)={vdd}
+ v(xamp.c1p)=1.5 v(xamp.c1n)=1.5 v(xamp.c2p)=1.5 v(xamp.c2n)=1.5 v(outp)=1.5 v(outn)=1.5
Cop outp 0 5p
Con outn 0 5p
.control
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
