ODELIA whole circuit: closed-loop AC response, modulators parked in p1
* f3db_khz: where |v(outp,outn)/vin| falls 3 dB below its value at 10 Hz; ac_gain_vv: that value.
* The clock is held high (p1) through 1 kOhm, so AC sees the loop frozen in one phase, as the
* specification's bw row asks. The loop is the one of 3.2 in "Design of a CMOS instrumentation
* amplifier with programmable power consumption and noise": f3dB ~ sqrt(2)*beta*A*Gm1/(pi*C1) near Q = 0.71.
.include "../spice/odelia.spice"
Vdd vdd 0 dc {vdd}
Vddc vddc 0 dc {vddc}
Vcm vcm 0 dc 1.5
Vsp sp vcm dc 0 ac 0.5
Vsn sn vcm dc 0 ac 0.5 180
Rsp sp inp 50k
Rsn sn inn 50k
Iib vdd ibias dc 1u
Vck ck 0 dc {vddc}
Rck ck clk 1k
Xamp inp inn outp outn vcm ibias clk vdd vddc 0 odelia
* a start for the operating point: the clock parked in p1, the integrators and outputs at vcm
.nodeset v(xamp.ph1)={vddc} v(xamp.ph2)=0 v(xamp.p1)={vdd} v(xamp.p1b)=0 v(xamp.p2)=0 v(xamp.p2b)={vdd}
+ v(xamp.c1p)=1.5 v(xamp.c1n)=1.5 v(xamp.c2p)=1.5 v(xamp.c2n)=1.5 v(outp)=1.5 v(outn)=1.5
Cop outp 0 5p
Con outn 0 5p
.control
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
