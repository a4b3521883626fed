* odelia_inmod block bench: on-resistance and injected charge
.include "../../build/xschem/odelia_nonov.spice"
.include "../../build/xschem/odelia_ls.spice"
.include "../../build/xschem/odelia_gmbias.spice"
Vdd vdd 0 dc {vdd}
Vddc vddc 0 dc {vddc}
Vcm cm 0 dc 1.5

* on-resistance
Vq1 q1 0 dc {vdd}
Vq1b q1b 0 dc 0
Vq2 q2 0 dc 0
Vq2b q2b 0 dc {vdd}
Vrip rinp cm dc 0
Vrin rinn cm dc 0
Vrfp rfbp cm dc 0
Vrfn rfbn cm dc 0
Irap 0 rap dc 10u
Iran 0 ran dc 10u
Irbp 0 rbp dc 10u
Irbn 0 rbn dc 10u
Xron rinp rinn rfbp rfbn rap ran rbp rbn q1 q1b q2 q2b vdd 0 odelia_inmod

* injection
Vclk clks 0 pulse({vddc} 0 5u 5n 5n 9.995u 20u)
Rclk clks clk 1k
Xnonov clk ph1 ph2 vddc 0 odelia_nonov
Xls1 ph1 p1 p1b vdd vddc 0 odelia_ls
Xls2 ph2 p2 p2b vdd vddc 0 odelia_ls
Rsp cm sp 50k
Rsn cm sn 50k
Vmp sp inp dc 0
Vmn sn inn dc 0
Rfp cm ffp 5k
Rfn cm ffn 5k
Vmfp ffp fbp dc 0
Vmfn ffn fbn dc 0
Xinmod inp inn fbp fbn ap an bp bn p1 p1b p2 p2b vdd 0 odelia_inmod
.include "preamp_bias.inc"
Xpre ap an bp bn pop pon ibpre en1 en1b en2 en2b vdd 0 odelia_preamp
* a start for the operating point: clk starts high, the phases parked in p1
.nodeset v(ph1)={vddc} v(ph2)=0 v(p1)={vdd} v(p1b)=0 v(p2)=0 v(p2b)={vdd}

.control
op
let r1 = (v(rap)-v(rinp))/10u
let r2 = (v(ran)-v(rinn))/10u
let r3 = (v(rbp)-v(rfbn))/10u
let r4 = (v(rbn)-v(rfbp))/10u
let rp1 = r1
let rp1 = (r2 gt rp1) ? r2 : rp1
let rp1 = (r3 gt rp1) ? r3 : rp1
let rp1 = (r4 gt rp1) ? r4 : rp1
set ron1 = $&rp1
alter vq1 dc = 0
alter vq1b dc = {vdd}
alter vq2 dc = {vdd}
alter vq2b dc = 0
op
let r5 = (v(rap)-v(rfbn))/10u
let r6 = (v(ran)-v(rfbp))/10u
let r7 = (v(rbp)-v(rinn))/10u
let r8 = (v(rbn)-v(rinp))/10u
let rp2 = r5
let rp2 = (r6 gt rp2) ? r6 : rp2
let rp2 = (r7 gt rp2) ? r7 : rp2
let rp2 = (r8 gt rp2) ? r8 : rp2
let ron = ($ron1 gt rp2) ? $ron1 : rp2
echo "inmod_ron_p1_ohm = $ron1"
echo "inmod_ron_p2_ohm = $&rp2"
echo "inmod_ron_ohm = $&ron"

save i(vmp) i(vmn) i(vmfp) i(vmfn) v(p1) v(p2)
tran 1n 120u 0 20n
let dip = i(vmp)-i(vmn)
let dif = i(vmfp)-i(vmfn)
meas tran qp integ dip from=40u to=120u
meas tran qp_late integ dip from=80u to=120u
meas tran qf integ dif from=40u to=120u
let qinj = qp/8*1e15
let qlate = qp_late/4*1e15
let qfb = qf/8*1e15
echo "inmod_qinj_fc = $&qinj"
echo "inmod_qinj_late_fc = $&qlate"
echo "inmod_qfb_fc = $&qfb"
.endc
.end
