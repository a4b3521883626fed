odelia_gm1 block bench under mismatch: the offset that its two switch matrices remove
Vdd vdd 0 dc {vdd}
Iib ib 0 dc 1u
Vcm vcm 0 dc 1.5
Vic ic 0 dc 1.5
Vid d 0 dc 0
Eip ip ic d 0 0.5
Ein in ic d 0 -0.5
Vp1 p1 0 dc {vdd}
Vp1b p1b 0 dc 0
Vp2 p2 0 dc 0
Vp2b p2b 0 dc {vdd}

* outputs held at vcm; the sources' currents are what Gm1 gives C1
Vop c1p vcm dc 0
Von c1n vcm dc 0
Xdut ip in c1p c1n vcm cm cm ib p1 p1b p2 p2b vdd 0 odelia_gm1

.control
* p1: the differential current at zero input, and the transconductance
op
let i1 = (i(vop) - i(von))/2
set si1 = $&i1
let vddv = v(vdd)
set svdd = $&vddv
alter vid dc = 1m
op
let ia = (i(vop) - i(von))/2
set sia = $&ia
alter vid dc = -1m
op
let gm = ($sia - (i(vop) - i(von))/2)/2m
set sgm = $&gm
alter vid dc = 0

* p2: the matrices crossed
alter vp1 dc = 0
alter vp2b dc = 0
alter vp1b dc = $svdd
alter vp2 dc = $svdd
op
let i2 = (i(vop) - i(von))/2

* In p2 the input modulator has turned the signal over too, so the input that nulls the current is
* -i1/gm in p1 and -i2/gm in p2. Chopping leaves their mean; one phase alone is the unchopped offset.
let vos1 = -$si1/$sgm*1e6
let vos2 = -i2/$sgm*1e6
let chop = (vos1 + vos2)/2
let gmus = $sgm*1e6
echo "gm1mm_gm_us = $&gmus"
echo "gm1mm_unchopped_uv = $&vos1"
echo "gm1mm_p2_uv = $&vos2"
echo "gm1mm_chopped_uv = $&chop"
.endc
.end
