* odelia_gm2 block bench: transconductance, linearity, offset, output resistance and range
* ib sinks 1 uA as odelia_bias does: gm2_idd_ua is Gm2's own supply current, gm2_idd_tot_ua counts
* the reference too. gm2_out_lo_v and gm2_out_hi_v bound the common level of every port and both
* outputs over which gmd stays within 10% of its value at vcm.
Vcm cm 0 dc 1.5
Vdd vdd 0 dc {vdd}
Iib ib 0 dc 1u
Vd ap cm dc 0
Van an cm dc 0
Vbp bp cm dc 0
Vbn bn cm dc 0
Vc2p c2p cm dc 0
Vc2n c2n cm dc 0
Xdut ap an bp bn c2p c2n ib vdd 0 odelia_gm2
.control
op
let idd = -i(vdd)*1e6
let iddown = idd - 1
echo "gm2_idd_tot_ua = $&idd"
echo "gm2_idd_ua = $&iddown"
let ip0 = i(vc2p)
set sip0 = $&ip0

* gmd of the p side and its linearity at +-0.6 V, port B held
dc vd -0.7 0.7 0.005
let g = deriv(i(vc2p))
meas dc g0 find g at=0
meas dc gpos find g at=0.6
meas dc gneg find g at=-0.6
let gmd = g0*1e9
set sgmd = $&gmd
echo "gm2_gmd_ns = $&gmd"
let lp = 100*(gpos-g0)/g0
let ln = 100*(gneg-g0)/g0
let lin = lp
if abs(ln) > abs(lp)
  let lin = ln
end
echo "gm2_lin_pos_pct = $&lp"
echo "gm2_lin_neg_pct = $&ln"
echo "gm2_lin_pct = $&lin"
let vos = -$sip0/g0*1e3
echo "gm2_vos_mv = $&vos"

* Gm2: i(c2p) per volt of v(ap)-v(an), port B held
alter van dc = -0.005
alter vd dc = 0.005
op
let ia = i(vc2p)
set sia = $&ia
alter van dc = 0.005
alter vd dc = -0.005
op
let gm = ($sia - i(vc2p))/0.02*1e9
set sgm = $&gm
echo "gm2_gm_ns = $&gm"

* output resistance at vcm
alter van dc = 0
alter vd dc = 0
alter vc2p dc = -0.05
op
let i1 = i(vc2p)
set si1 = $&i1
alter vc2p dc = 0.05
op
let rout = -0.1/(i(vc2p) - $si1)/1e9
echo "gm2_rout_gohm = $&rout"
let lg = $sgm*1e-9*rout*1e9
echo "gm2_loopgain = $&lg"

* output range: gmd from two sweeps of the common level, 2 mV apart at port A
alter vc2p dc = 0
alter vd dc = -0.001
let vtop = @vdd[dc]
set svtop = $&vtop
dc vcm 0 $svtop 0.01
let ilow = i(vc2p)
set lowplot = $curplot
alter vd dc = 0.001
dc vcm 0 $svtop 0.01
let gl = (i(vc2p) - {$lowplot}.ilow)/0.002*1e9
let rel = gl/$sgmd
meas dc vlo when rel=0.9 rise=1
meas dc vhi when rel=0.9 fall=last
echo "gm2_out_lo_v = $&vlo"
echo "gm2_out_hi_v = $&vhi"
.endc
.end
