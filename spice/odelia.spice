.subckt odelia inp inn outp outn vcm ibias clk pwr0 pwr1 vdd vddc vss
* clock phases
Xnonov clk ph1 ph2 vddc vss odelia_nonov
Xls1 ph1 p1 p1b vdd vddc vss odelia_ls
Xls2 ph2 p2 p2b vdd vddc vss odelia_ls
* bias: 1 uA sunk from each block's ib pin; the preamp's tails from the constant-gm cell
Xbias ibias ib_gm1 ib_gm2 ib_bufp ib_bufn vss odelia_bias
Xgmb ibias ib_pre vdd vss odelia_gmbias
* settings: k = 2 - pwr0 + 2 pwr1 preamp units on
Xpwr pwr0 pwr1 en1 en1b en2 en2b vdd vddc vss odelia_pwr
* front end: input modulator with port swapping, two-port preamplifier
Xinmod inp inn fbp fbn ap an bp bn p1 p1b p2 p2b vdd vss odelia_inmod
Xpre ap an bp bn pop pon ib_pre en1 en1b en2 en2b vdd vss odelia_preamp
* first integrator: Gm1 demodulates; its CMFB loop is closed here (cmo to cmi)
Xgm1 pop pon c1p c1n vcm cm1 cm1 ib_gm1 p1 p1b p2 p2b vdd vss odelia_gm1
* second integrator: port A from C1, port B straight from the outputs
Xgm2 c1p c1n outp outn c2p c2n ib_gm2 vdd vss odelia_gm2
* unity-gain output buffers
Xbufp c2p outp outp ib_bufp vdd vss odelia_buf
Xbufn c2n outn outn ib_bufn vdd vss odelia_buf
* static feedback divider, feedback modulator on its taps
Xdiv outp outn tp tn vcm vss odelia_div
Xfbmod tp tn fbp fbn p1 p1b p2 p2b vdd vss odelia_fbmod
* wire loads between blocks, from a floor plan of about 400 x 300 um (0.1 fF per um of metal 2);
* the drawn core's own wiring comes with its extraction
* input pads to inmod (about 500 um each)
Xwinp inp vss cparasitic c=50f
Xwinn inn vss cparasitic c=50f
* divider taps to fbmod to inmod (about 300 um)
Xwtp tp vss cparasitic c=30f
Xwtn tn vss cparasitic c=30f
Xwfbp fbp vss cparasitic c=30f
Xwfbn fbn vss cparasitic c=30f
* phase lines to inmod, Gm1 and fbmod (about 1 mm each)
Xwp1 p1 vss cparasitic c=100f
Xwp1b p1b vss cparasitic c=100f
Xwp2 p2 vss cparasitic c=100f
Xwp2b p2b vss cparasitic c=100f
* settings pins from the pads, enables to the preamp, its bias line (about 500, 100 and 100 um)
Xwpwr0 pwr0 vss cparasitic c=50f
Xwpwr1 pwr1 vss cparasitic c=50f
Xwen1 en1 vss cparasitic c=10f
Xwen1b en1b vss cparasitic c=10f
Xwen2 en2 vss cparasitic c=10f
Xwen2b en2b vss cparasitic c=10f
Xwibpre ib_pre vss cparasitic c=10f
* outputs to pads and divider (about 500 um)
Xwoutp outp vss cparasitic c=50f
Xwoutn outn vss cparasitic c=50f
.ends odelia
