* cmfbpm: common-mode loop gain of Gm1, loaded by its own C1 (40 pF per side), parked in p1.
* ip and in driven by the preamplifier with its ports at vcm = 1.5 V; ib: 1 uA sunk as odelia_bias does.
* The loop cmo -> cmi is broken for AC only: 1 GH closes it at DC, the AC test voltage reaches cmi
* through 1 F. A 0 V source between c1p and c1n holds only their difference (the open-loop
* differential gain ~1e5 has no DC point of its own; the main loop closes it in the whole circuit);
* it carries no current for a common-mode signal.
*   loop gain T = -v(cmo)/v(cmi); pm_deg = 180 + phase(T) where |T| = 1; cmfb_ugf_hz that frequency;
*   cmfb_dc_db |T| at 1 Hz
Vdd vdd 0 dc {vdd}
Iib ib 0 dc 1u
Vcm vcm 0 dc 1.5
Iibp ibp 0 dc 1u
Vp1 p1 0 dc {vdd}
Vp1b p1b 0 dc 0
Vp2 p2 0 dc 0
Vp2b p2b 0 dc {vdd}
Vfl c1p c1n dc 0
Xpre vcm vcm vcm vcm ip in ibp vdd 0 odelia_preamp
Xdut ip in c1p c1n vcm cmo cmi ib p1 p1b p2 p2b vdd 0 odelia_gm1
Lbr cmo cmi 1G
Cinj cmi inj 1
Vinj inj 0 dc 0 ac 1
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
