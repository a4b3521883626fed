* block figures of the model that the other block benches do not print: C1 and C2 per side with
* the loads they carry in the chip, Gm1's output resistance with its outputs at full scale, the
* preamplifier's port capacitance behind the open input modulator, and the divider taps'
* resistance. Each driven node takes 1 V AC against its partner's -1 V (ports 0.5 V each way);
* capacitance is the imaginary part of its admittance at 1 kHz, and resistance the real part at
* 1 mHz; at Gm1 both come from the differential current (i(c1p) - i(c1n))/2, since its CMFB adds a
* common current at full swing.
Vdd vdd 0 dc {vdd}
Vcm cm 0 dc 1.5
Vp1 p1 0 dc {vdd}
Vp1b p1b 0 dc 0
Vp2 p2 0 dc 0
Vp2b p2b 0 dc {vdd}
Voff off 0 dc 0
Voffb offb 0 dc {vdd}

* C1: Gm1 parked in p1, inputs at the common mode, with Gm2's port A on its outputs
Iib1 ib1 0 dc 1u
Iib2 ib2 0 dc 1u
Vc1p c1p cm dc 0 ac 1
Vc1n c1n cm dc 0 ac 1 180
Xgm1 cm cm c1p c1n cm cm1 cm1 ib1 p1 p1b p2 p2b vdd 0 odelia_gm1
Xgm2a c1p c1n cm cm c2ap c2an ib2 vdd 0 odelia_gm2
Vc2ap c2ap cm dc 0
Vc2an c2an cm dc 0

* C2: Gm2 with its ports held, each output into its buffer, the divider and 5 pF
Iib3 ib3 0 dc 1u
Iib4 ib4 0 dc 1u
Iib5 ib5 0 dc 1u
Vc2p c2p cm dc 0 ac 1
Ec2n c2n cm c2p cm -1
Xgm2 cm cm cm cm c2p c2n ib3 vdd 0 odelia_gm2
Xbufp c2p outp outp ib4 vdd 0 odelia_buf
Xbufn c2n outn outn ib5 vdd 0 odelia_buf
Xdiv outp outn tp tn cm 0 odelia_div
Cop outp 0 5p
Con outn 0 5p

* port capacitance: every switch of the input modulator open, Gm1 as the preamplifier's load
.include "preamp_bias.inc"
Iib7 ib7 0 dc 1u
Vap ap cm dc 0 ac 0.5
Ean an cm ap cm -1
Vbp bp cm dc 0
Ebn bn cm bp cm -1
Xinmod cm cm cm cm ap an bp bn off offb off offb vdd 0 odelia_inmod
Xpre ap an bp bn pop pon ibpre en1 en1b en2 en2b vdd 0 odelia_preamp
Xgm1l pop pon q1p q1n cm cml cml ib7 p1 p1b p2 p2b vdd 0 odelia_gm1
Vq1p q1p cm dc 0
Vq1n q1n cm dc 0

* tap resistance: the divider with both outputs and its middle at vcm, 1 A AC into one tap
Xdivr cm cm tq tqn cm 0 odelia_div
Itq 0 tq dc 0 ac 1

.control
op
ac lin 1 1k 1k
let w = 2*pi*1e3
let c1 = imag(i(vc1n) - i(vc1p))/2/w*1e12
let c2 = imag(-i(vc2p))/w*1e12
let cina = imag(-i(vap))/0.5/w*1e12
let rtap = real(v(tq))/1e3
echo "model_c1_pf = $&c1"
echo "model_c2_pf = $&c2"
echo "model_cin_a_pf = $&cina"
echo "model_rtap_kohm = $&rtap"
alter @vap[acmag] = 0
alter @vbp[acmag] = 0.5
ac lin 1 1k 1k
let cinb = imag(-i(vbp))/0.5/(2*pi*1e3)*1e12
echo "model_cin_b_pf = $&cinb"
* Gm1's output resistance per side at vcm and with its outputs at +-0.5 V, the full-scale swing
alter @vbp[acmag] = 0
ac lin 1 1m 1m
let r0 = 2/real(i(vc1n) - i(vc1p))/1e9
echo "model_rout1_gohm = $&r0"
alter vc1p dc = 0.5
alter vc1n dc = -0.5
op
let vfs = v(c1p) - v(cm)
echo "model_v1_fs_v = $&vfs"
ac lin 1 1m 1m
let rfs = 2/real(i(vc1n) - i(vc1p))/1e9
echo "model_rout1_fs_gohm = $&rfs"
.endc
.end
