* odelia_preamp block bench: gain A of each port and gm/ID of the input devices (finding R3)
* Ports at vcm = 1.5 V; a +-0.5 mV differential DC step on one port at a time gives its gain from the
* operating points (A = dv(pop,pon)/dv(in)). gm/ID is read from the input device's own operating point.
* ib: 1 uA sunk as odelia_bias does. Outputs loaded by 0.5 pF each, about Gm1's input.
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
.control
op
let vo0 = v(pop)-v(pon)
let vcmo = (v(pop)+v(pon))/2
let idd = -i(vdd)*1e6
let gm = @n.xpre.xma1.nsg13_hv_pmos[gm]
let id = @n.xpre.xma1.nsg13_hv_pmos[ids]
let gmid = abs(gm/id)
set svo0 = $&vo0
echo "pre_gmid = $&gmid"
echo "pre_vcmo_v = $&vcmo"
echo "pre_idd_ua = $&idd"
alter vda dc = 0.5m
op
let a_a = (v(pop)-v(pon)-$svo0)/1m
echo "pre_a = $&a_a"
alter vda dc = 0
alter vdb dc = 0.5m
op
let a_b = (v(pop)-v(pon)-$svo0)/1m
echo "pre_b = $&a_b"
.endc
.end
