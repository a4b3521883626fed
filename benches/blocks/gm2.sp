* odelia_gm2 block bench: per-side transconductance, its linearity, output resistance, supply current
* Ports at vcm = 1.5 V; both outputs held at vcm by 0 V sources, whose currents are what Gm2 sources
* into c2p and c2n. ib: 1 uA sunk as odelia_bias does. gm2_idd_ua is Gm2's own supply current (the
* 1 uA reference that leaves through ib is the bias block's); gm2_idd_tot_ua counts it too.
*   gm2_gmd_ns   d i(c2p) / d(v(ap)-v(bp)) at 0, B held
*   gm2_gm_ns    i(c2p) per volt of v(ap)-v(an), ap and an moved by +-vd/2, B held (= gmd/2)
*   gm2_lin_pct  gmd at v(ap)-v(bp) = +-0.6 V against gmd at 0, the worse sign, in %
*   gm2_rout_gohm  -dv(c2p)/di(c2p) at vcm;  gm2_loopgain = gm2_gm * rout
*   gm2_vos_mv   input offset of the p side, -i(c2p)/gmd at v(ap) = v(bp)
Vcm cm 0 dc 1.5
Vdd vdd 0 dc {vdd}
Iib ib 0 dc 1u
Vd ap cm dc 0
Van an 0 dc 1.5
Vbp bp 0 dc 1.5
Vbn bn 0 dc 1.5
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
dc vd -0.7 0.7 0.005
let g = deriv(i(vc2p))
meas dc g0 find g at=0
meas dc gpos find g at=0.6
meas dc gneg find g at=-0.6
let gmd = g0*1e9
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
alter van dc = 1.495
alter vd dc = 0.005
op
let ia = i(vc2p)
set sia = $&ia
alter van dc = 1.505
alter vd dc = -0.005
op
let gm = ($sia - i(vc2p))/0.02*1e9
set sgm = $&gm
echo "gm2_gm_ns = $&gm"
alter van dc = 1.5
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
.endc
.end
