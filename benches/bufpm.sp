* bufpm: loop gain of the unity-gain output buffer, loaded as in the chip by the feedback divider
* (k held at vcm = 1.5 V, the other output driven by a second buffer at vcm) and 5 pF per output.
* The loop of X1 is broken at inn for AC only: 1 GH from out to inn keeps it closed at DC, and the
* AC test voltage reaches inn through 1 F. Loop gain T = -v(outp)/v(inn); pm_deg = 180 + arg(T) at |T| = 1.
Vcm cm 0 dc 1.5
Vdd vdd 0 dc {vdd}
Iib1 ib1 0 dc 1u
Iib2 ib2 0 dc 1u
X1 cm inn outp ib1 vdd 0 odelia_buf
X2 cm outn outn ib2 vdd 0 odelia_buf
Lbr outp inn 1G
Cinj inn inj 1
Vinj inj cm dc 0 ac 1
Xdiv outp outn tp tn cm 0 odelia_div
Clp outp 0 5p
Cln outn 0 5p
.control
ac dec 50 1 100meg
let t = -v(outp)/v(inn)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu when tdb=0
meas ac phu find tph at=fu
let pm = 180 + phu
let fuk = fu/1e3
echo "pm_deg = $&pm"
echo "buf_ugf_khz = $&fuk"
.endc
.end
