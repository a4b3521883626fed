* odelia_gmbias block bench: unit current, supply, kick, start-up from zero
.param together=1 late=0 hold=0
Vdd vdd 0 dc {vdd} pwl(0 {vdd*hold} 10u {vdd})
Itogether vdd ibias dc 1u pwl(0 {1u*hold} 10u {1u*together})
Ilate vdd ibias dc 0 pwl(0 0 50u 0 60u {1u*late})
XMND ibias ibias 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1
Vcell vdd vddcell dc 0
Xgmb ibias ib_pre vddcell 0 odelia_gmbias
Vout load ib_pre dc 0
XMPL load load vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
* start-up times are read against the operating point: a run that ends outside 5% of it has no crossing, so its meas fails
* the zero state: pgate held at vdd, released at 5 us in the third transient; swept for its equilibria
Vforce force 0 dc {vdd}
Vhold holdctl 0 dc 0 pwl(0 {hold} 5u {hold} 5.1u 0)
Szero force zero holdctl 0 swzero
Vzero zero xgmb.pgate dc 0
.model swzero sw vt=0.5 vh=0 ron=1 roff=1e15
* replicas: MP1 at the cell's pgate gives the unit current; MNK at the cell's kick node gives the kick
Eunit unitgate 0 xgmb.pgate 0 1
Vunit unitdrain unitgate dc 0
XMPU unitdrain unitgate vdd vdd sg13_hv_pmos w=25u l=2u ng=1 m=1
Ekick kickcopy 0 xgmb.kick 0 1
Vkick kickdrain kickcopy dc 0
XMNKC kickdrain ibias 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1
.control
op
let iu = i(vunit)*1e6
let iout = i(vout)*1e6
let idd = i(vcell)*1e6
let branches = idd + iout
let kick = -i(vkick)*1e9
let vrb = (v(vdd)-v(xgmb.source2))*1e3
let rb = vrb/iout
let detect = v(xgmb.detect)
let vibpre = v(ib_pre)
set vrbop = $&vrb
echo "gmb_iu_ua = $&iu"
echo "gmb_iout_ua = $&iout"
echo "gmb_idd_ua = $&idd"
echo "gmb_branches_ua = $&branches"
echo "gmb_kick_na = $&kick"
echo "gmb_vrb_mv = $&vrb"
echo "gmb_rb_kohm = $&rb"
echo "gmb_detect_v = $&detect"
echo "gmb_ib_pre_v = $&vibpre"
alter vhold dc = 1
op
let zkick = i(vzero)*1e6
let zdetect = v(xgmb.detect)
let ziout = i(vout)*1e9
echo "gmb_zero_kick_ua = $&zkick"
echo "gmb_zero_detect_v = $&zdetect"
echo "gmb_zero_iout_na = $&ziout"
let vtop = v(vdd)
let vlow = vtop - 1.5
dc vforce $&vlow $&vtop 2m
let pull = i(vzero)
let count = 0
let k = 1
while k < length(pull)
  if pull[k]*pull[k-1] < 0
    let count = count + 1
  end
  let k = k + 1
end
echo "gmb_equilibria = $&count"
alter vhold dc = 0
tran 0.1u 100u 0 0.5u
let vrbt = v(vdd)-v(xgmb.source2)
let dev = abs(vrbt*1e3/$vrbop - 1)
let dev = dev + 10*(dev[length(dev)-1] gt 0.05)
meas tran t_together when dev=0.05 cross=last
let endop = (vrbt[length(vrbt)-1]*1e3/$vrbop - 1)*100
let start = t_together*1e6
echo "gmb_start_us = $&start"
echo "gmb_end_vs_op_pct = $&endop"
alterparam together=0
alterparam late=1
reset
tran 0.1u 150u 0 0.5u
let vrbt = v(vdd)-v(xgmb.source2)
let dev = abs(vrbt*1e3/$vrbop - 1)
let dev = dev + 10*(dev[length(dev)-1] gt 0.05)
meas tran t_late when dev=0.05 cross=last
let endop = (vrbt[length(vrbt)-1]*1e3/$vrbop - 1)*100
let start = (t_late-50u)*1e6
echo "gmb_start_late_us = $&start"
echo "gmb_end_late_vs_op_pct = $&endop"
alterparam together=1
alterparam late=0
alterparam hold=1
reset
tran 0.1u 60u 0 0.5u
let vrbt = v(vdd)-v(xgmb.source2)
let dev = abs(vrbt*1e3/$vrbop - 1)
let dev = dev + 10*(dev[length(dev)-1] gt 0.05)
meas tran t_release when dev=0.05 cross=last
let endop = (vrbt[length(vrbt)-1]*1e3/$vrbop - 1)*100
let start = (t_release-5u)*1e6
echo "gmb_release_us = $&start"
echo "gmb_end_release_vs_op_pct = $&endop"
.endc
.end
