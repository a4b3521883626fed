* odelia_gm1 common-mode loop gain, loaded by C1, parked in p1
Vdd vdd 0 dc {vdd}
Iib ib 0 dc 1u
Vcm vcm 0 dc 1.5
.include "blocks/preamp_bias.inc"
Vp1 p1 0 dc {vdd}
Vp1b p1b 0 dc 0
Vp2 p2 0 dc 0
Vp2b p2b 0 dc {vdd}
* holds only the difference of c1p and c1n, which has no DC point of its own
Vfl c1p c1n dc 0
Xpre vcm vcm vcm vcm ip in ibpre en1 en1b en2 en2b vdd 0 odelia_preamp
Xdut ip in c1p c1n vcm cmo cmi ib p1 p1b p2 p2b vdd 0 odelia_gm1
* loop broken for AC only; 1 uF, not 1 F: with 1 F the ac solution at ss_cold was numerical noise
* above 100 Hz (doc/design-notes.md, failure 42)
Lbr cmo cmi 1G
Cinj cmi inj 1u
Vinj inj 0 dc 0 ac 1
* a start for the operating point near its solution: without it ngspice's own steps failed at
* ff_cold in k3, and its transient start left C1 at 0.06 V
.nodeset v(c1p)=1.5 v(cmo)=1.0 v(cmi)=1.0 v(ip)=1.41 v(in)=1.41
.control
ac dec 50 1 100meg
let t = -v(cmo)/v(cmi)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu when tdb=0
meas ac ph find tph at=fu
meas ac t1 find tdb at=1
let pm = 180 + ph
echo "pm_deg = $&pm"
echo "cmfb_ugf_hz = $&fu"
echo "cmfb_dc_db = $&t1"
.endc
.end
