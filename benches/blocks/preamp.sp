* odelia_preamp block bench: gain of each port and gm/ID of the input devices, in each setting
* A comes from 0.5 mV steps: at the sign-off's reltol of 1e-3 the solver alone moved it by up to 1%
* between settings at ss_hot on the extracted cell, so these operating points are solved to 1e-4
.options reltol=1e-4
Vcm cm 0 dc 1.5
Vda ap cm dc 0
Eap an cm ap cm -1
Vdb bp cm dc 0
Ebn bn cm bp cm -1
Vdd vdd 0 dc {vdd}
.include "../../build/xschem/odelia_gmbias.spice"
.include "preamp_bias.inc"
* the preamplifier's own supply and bias currents
Vsupply vdd vddpre dc 0
Vreference ib ibpre dc 0
Xpre ap an bp bn pop pon ib en1 en1b en2 en2b vddpre 0 odelia_preamp
Cpo pop 0 0.5p
Con pon 0 0.5p
Itp 0 pop dc 0
Itn 0 pon dc 0
.control
* no transient fallback: an operating point that does not solve must fail the run
optran 1 1 1 0 1 0
let supply = @vdd[dc]
set ssupply = $&supply
* settings k = 2, 1, 4, 3
compose en1set values 1 0 1 0
compose en2set values 0 0 1 1
set amax = 0
set amin = 1e9
set asum = 0
let n = 0
foreach suffix default _lp _ln _k3
  setplot const
  set setting = $suffix
  strcmp isdefault $suffix default
  if $isdefault = 0
    set suffix = ""
  end
  let e1 = en1set[n]*$ssupply
  let e1b = $ssupply - e1
  let e2 = en2set[n]*$ssupply
  let e2b = $ssupply - e2
  alter ven1 dc = $&e1
  alter ven1b dc = $&e1b
  alter ven2 dc = $&e2
  alter ven2b dc = $&e2b
  unset svo0 sa_a sa_b sgmid sreference
  op
  let vo0 = v(pop)-v(pon)
  let vcmo = (v(pop)+v(pon))/2
  let idd = i(vsupply)*1e6
  let reference = i(vreference)*1e6
  set svo0 = $&vo0
  set sidd = $&idd
  set sreference = $&reference
  set svcmo = $&vcmo
  alter vda dc = 0.5m
  op
  let a_a = (v(pop)-v(pon)-$svo0)/1m
  set sa_a = $&a_a
  alter vda dc = 0
  alter vdb dc = 0.5m
  op
  let a_b = (v(pop)-v(pon)-$svo0)/1m
  set sa_b = $&a_b
  alter vdb dc = 0
  alter itp dc = 10n
  alter itn dc = -10n
  op
  * gm = A/rout; device current = (idd - ib)/4
  let rout = (v(pop)-v(pon)-$svo0)/20n
  let gmid = $sa_a/rout/(($sidd - $sreference)/4*1e-6)
  set sgmid = $&gmid
  alter itp dc = 0
  alter itn dc = 0
  * unset figures: a failed solve
  if $?svo0 = 0 | $?sa_a = 0 | $?sa_b = 0 | $?sgmid = 0 | $?sreference = 0
    echo "preamp: an operating point failed in setting $setting"
    quit 1
  end
  echo "pre_vcmo_v$suffix = $svcmo"
  echo "pre_idd_ua$suffix = $sidd"
  echo "pre_ib_ua$suffix = $sreference"
  echo "pre_a$suffix = $sa_a"
  echo "pre_b$suffix = $sa_b"
  echo "pre_gmid$suffix = $sgmid"
  if $sa_a > $amax
    set amax = $sa_a
  end
  if $sa_a < $amin
    set amin = $sa_a
  end
  setplot const
  let total = $asum + $sa_a
  set asum = $&total
  let n = n + 1
end
let spread = 100*($amax - $amin)/($asum/4)
echo "pre_a_spread_pct = $&spread"
.endc
.end
