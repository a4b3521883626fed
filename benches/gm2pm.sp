* gm2pm: loop gain of Gm2's local loop, c2 -> output buffer -> out -> port B, which holds the output
* common mode. Gm2, two buffers (inn = out each), the feedback divider (k held at vcm = 1.5 V) and
* 5 pF per output; port A (ap, an) held at vcm. The loop is broken at port B for AC only: 1 GH from
* each output to its B input closes it at DC, and the AC test voltages reach bp and bn through 1 F.
* Both sides driven in phase give the common-mode loop, in antiphase the differential loop;
* pm_deg is the worse of the two, gm2_ugf_hz the unity-gain frequency of that loop.
Vcm cm 0 dc 1.5
Vdd vdd 0 dc {vdd}
Iibg ibg 0 dc 1u
Iib1 ib1 0 dc 1u
Iib2 ib2 0 dc 1u
Xgm2 cm cm bp bn c2p c2n ibg vdd 0 odelia_gm2
Xbp c2p outp outp ib1 vdd 0 odelia_buf
Xbn c2n outn outn ib2 vdd 0 odelia_buf
Xdiv outp outn tp tn cm 0 odelia_div
Clp outp 0 5p
Cln outn 0 5p
Lbp outp bp 1G
Lbn outn bn 1G
Cip bp injp 1
Cin bn injn 1
Vinjp injp cm dc 0 ac 1
Vinjn injn cm dc 0 ac 1
.control
ac dec 50 1 100meg
let tc = -(v(outp)+v(outn))/(v(bp)+v(bn))
let tcdb = db(tc)
let tcph = 180/pi*cph(tc)
meas ac fuc when tcdb=0
meas ac phc find tcph at=fuc
let pmc = 180 + phc
set spmc = $&pmc
set sfuc = $&fuc
echo "gm2pm_cm_deg = $&pmc"
echo "gm2_ugf_cm_hz = $&fuc"
alter @vinjn[acphase] = 180
ac dec 50 1 100meg
let td = -(v(outp)-v(outn))/(v(bp)-v(bn))
let tddb = db(td)
let tdph = 180/pi*cph(td)
meas ac fud when tddb=0
meas ac phd find tdph at=fud
let pmd = 180 + phd
echo "gm2pm_dm_deg = $&pmd"
echo "gm2_ugf_dm_hz = $&fud"
let pm = pmd
let fu = fud
if $spmc < pmd
  let pm = $spmc
  let fu = $sfuc
end
echo "pm_deg = $&pm"
echo "gm2_ugf_hz = $&fu"
.endc
.end
