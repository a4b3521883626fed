* odelia_preamp block bench: gain of each port, gm/ID of the input devices
.param vd = 1m
Vcm cm 0 dc 1.5
Vda ap cm dc 0
Eap an cm ap cm -1
Vdb bp cm dc 0
Ebn bn cm bp cm -1
Vdd vdd 0 dc {vdd}
Iib ib 0 dc 1u
Xpre ap an bp bn pop pon ib vdd 0 odelia_preamp
Cpo pop 0 0.5p
Con pon 0 0.5p
Itp 0 pop dc 0
Itn 0 pon dc 0
.control
op
let vo0 = v(pop)-v(pon)
let vcmo = (v(pop)+v(pon))/2
let idd = -i(vdd)*1e6
set svo0 = $&vo0
set sidd = $&idd
echo "pre_vcmo_v = $&vcmo"
echo "pre_idd_ua = $&idd"
alter vda dc = 0.5m
op
let a_a = (v(pop)-v(pon)-$svo0)/1m
echo "pre_a = $&a_a"
set sa_a = $&a_a
alter vda dc = 0
alter vdb dc = 0.5m
op
let a_b = (v(pop)-v(pon)-$svo0)/1m
echo "pre_b = $&a_b"
alter vdb dc = 0
alter itp dc = 10n
alter itn dc = -10n
op
let rout = (v(pop)-v(pon)-$svo0)/20n
let gmid = $sa_a/rout/(($sidd - 1)/4*1e-6)
echo "pre_gmid = $&gmid"
.endc
.end
