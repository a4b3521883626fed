ODELIA whole circuit: residual input offset, zero input, chopping at 50 kHz
.include "../spice/odelia.spice"
.param c1p_ic = 1.5 c1n_ic = 1.5 c2p_ic = 1.5 c2n_ic = 1.5

* supplies and bias
Vdd vdd 0 dc {vdd}
Vddc vddc 0 dc {vddc}
Vcm vcm 0 dc 1.5
Iib vdd ibias dc 1u

* source: zero input through 50 kOhm per side, 2 pF of sensor and pad at each pin
Rsp vcm inp 50k
Rsn vcm inn 50k
Cpp inp 0 2p
Cpn inn 0 2p

* clock at the low end of the accepted duty range, 49.5% high
.include "../build/clk/clk_offset.inc"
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
* parked in p1: the raw, unchopped offset
op
let vod0 = v(outp) - v(outn)
let raw = vod0/100*1e6
echo "raw_offset_uv = $&raw"

* Gm2 is not chopped, so chopping holds C1 at Gm2's offset to the output (tens of mV under
* mismatch), as the parked loop does. Start C1 and C2 there, with the outputs moved to zero.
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

save v(outp) v(outn)
tran 20n 1.2m 0 1u
let vod = v(outp) - v(outn)

* whole periods: 0.8-1.0 ms and 1.0-1.2 ms
meas tran vod_a avg vod from=0.8m to=1.0m
meas tran vod_b avg vod from=1.0m to=1.2m
let off = (vod_a + vod_b)/2/100*1e6
let drift = (vod_b - vod_a)/100*1e6
echo "offset_uv = $&off"
echo "offset_drift_uv = $&drift"
.endc
.end
