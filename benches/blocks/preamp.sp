* odelia_preamp block bench: gain A of each port and gm/ID of the input devices (finding R3)
* Ports at vcm = 1.5 V; a +-0.5 mV differential DC step on one port at a time gives its gain from the
* operating points (A = dv(pop,pon)/dv(in)). gm/ID of an input device comes from the ports alone, so
* that the extracted netlist, whose devices are renumbered, gives it too: gm = A/rout, with rout the
* differential output resistance per side (+-10 nA into pop and pon), and ID a quarter of the tails'
* current (the supply current less the 1 uA of the bias diode).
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
