* C1 and C2 preset at the chopped loop's state, shared by the tran, offset and fullscale decks.
* Gm2 is not chopped, so the loop holds C1 at Gm2's offset to the output (tens of mV under
* mismatch); a parked operating point puts C1 and C2 there. Chopped, Gm1's error current is
* G (vod_k - vod) in phase k, where vod_k is the output of the loop parked in phase k, so its mean
* over a period vanishes at vod = d vod_1 + (1 - d) vod_2, d being the share of p1. The loop is
* solved parked in p2 and then in p1, and C1 and C2 start from the p1 point moved so that the
* outputs sit at that mean; the bench's clock starts in the middle of p1, where C1's triangular
* ripple crosses its mean (benches/timing.tcl).
* The deck gives: Vck from ck to 0 and p1_share (its include in build/clk), and its clock resistor
* from ckp, where Vpark holds the clock low while park = 1.
.param park = 1
.param c1p_ic = 1.5 c1n_ic = 1.5 c2p_ic = 1.5 c2n_ic = 1.5
Vpark ck ckp dc {park*vddc}
.nodeset v(xamp.ph1)={vddc*(1-park)} v(xamp.ph2)={vddc*park}
+ v(xamp.p1)={vdd*(1-park)} v(xamp.p1b)={vdd*park} v(xamp.p2)={vdd*park} v(xamp.p2b)={vdd*(1-park)}
+ v(xamp.c1p)=1.5 v(xamp.c1n)=1.5 v(xamp.c2p)=1.5 v(xamp.c2n)=1.5 v(outp)=1.5 v(outn)=1.5
.ic v(xamp.c1p)={c1p_ic} v(xamp.c1n)={c1n_ic} v(xamp.c2p)={c2p_ic} v(xamp.c2n)={c2n_ic}

.control
* straight to gmin stepping: at ss_cold the first plain Newton solve leads every stepping
* method astray and leaves the operating point to the transient fallback
option noopiter
* parked in p2
op
let vod = v(outp) - v(outn)
set vod_p2 = "$&vod"
* parked in p1
alterparam park = 0
reset
option noopiter
op
let vod_p1 = v(outp) - v(outn)
let vod_p2 = $vod_p2
let vod_est = p1_share*vod_p1 + (1 - p1_share)*vod_p2
let parked_p1 = vod_p1/100*1e6
let parked_p2 = vod_p2/100*1e6
let preset = vod_est/100*1e6
echo "parked_p1_uv = $&parked_p1"
echo "parked_p2_uv = $&parked_p2"
echo "preset_uv = $&preset"
let shift = (vod_p1 - vod_est)/2
let c1p0 = v(xamp.c1p) - shift
let c1n0 = v(xamp.c1n) + shift
let c2p0 = v(xamp.c2p) - shift
let c2n0 = v(xamp.c2n) + shift
alterparam c1p_ic = $&c1p0
alterparam c1n_ic = $&c1n0
alterparam c2p_ic = $&c2p0
alterparam c2n_ic = $&c2n0
reset
option noopiter
.endc
