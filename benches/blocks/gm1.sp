* odelia_gm1 block bench: transconductance, output resistance, range, noise
Vdd vdd 0 dc {vdd}
Iib ib 0 dc 1u
Vcm vcm 0 dc 1.5
Vic ic 0 dc 1.5
Vid d 0 dc 0 ac 1
Eip ip ic d 0 0.5
Ein in ic d 0 -0.5
Vp1 p1 0 dc {vdd}
Vp1b p1b 0 dc 0
Vp2 p2 0 dc 0
Vp2b p2b 0 dc {vdd}
Rsp c1p ap 1e15
Vsp ap vcm dc 0 ac 0
Rsn c1n an 1e15
Vmn an bn dc 0
Esn bn vcm ap vcm -1
Rfl c1p fl 1m
Vfl fl c1n dc 0
Hd1 nd na Vsp 0.5
Hd2 na 0 Vmn -0.5
Xdut ip in c1p c1n vcm cm cm ib p1 p1b p2 p2b vdd 0 odelia_gm1
.control
* --- outputs floating in common mode: common mode and supply current
op
let vcmo = (v(c1p)+v(c1n))/2
let idt = -i(vdd)*1e6
let ido = idt - 1
let vddv = v(vdd)
set svdd = $&vddv
echo "gm1_vcm_v = $&vcmo"
echo "gm1_idd_tot_ua = $&idt"
echo "gm1_idd_ua = $&ido"
alter vfl dc = 1.2
op
let vcmf = (v(c1p)+v(c1n))/2
echo "gm1_vcmfs_v = $&vcmf"
* --- outputs held at vcm: transconductance
alter rfl = 1e15
* 1 Ohm, not 1 mOhm: beside 1e15 Ohm, a milliohm left rout's 1e-12 S at the solver's precision
alter rsp = 1
alter rsn = 1
alter vid dc = 1m
op
let ia = i(vsp)
set sia = $&ia
alter vid dc = -1m
op
let gm = ($sia - i(vsp))/2m*1e6
set sgm = $&gm
echo "gm1_us = $&gm"
alter vid dc = 0
* --- output resistance of one side: c1p up and c1n down by the same AC volt
alter @vid[acmag] = 0
alter @vsp[acmag] = 1
ac lin 1 1m 1m
let ro = -2/real(i(vsp) - i(vmn))/1e9
set sro = $&ro
echo "gm1_rout_gohm = $&ro"
let a1 = 2*$sgm*1e-6*ro*1e9
echo "gm1_loopgain = $&a1"
alter @vsp[acmag] = 0
alter @vid[acmag] = 1
* --- output range against vx = v(c1p)-vcm = vcm-v(c1n), 50 mV steps, interpolated:
*     gm1_swing_v where gm has fallen by 10 %, gm1_rswing_v where rout has fallen to 50 GOhm
set sw = 1.2
set rsw = 1.2
foreach sg 1 -1
  set lastg = 1
  set lastr = $sro
  set lastx = 0
  set done = 0
  set rdone = 0
  foreach ax 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0 1.05 1.1 1.15 1.2
    alter vsp dc = $sg*$ax
    if $done = 0
      alter vid dc = 1m
      op
      let ia = i(vsp)
      set sia = $&ia
      alter vid dc = -1m
      op
      let g = ($sia - i(vsp))/2m*1e6/$sgm
      if g < 0.9
        let xl = $lastx + ($ax - $lastx)*($lastg - 0.9)/($lastg - g)
        if xl < $sw
          set sw = $&xl
        end
        set done = 1
      end
      set lastg = $&g
    end
    if $rdone = 0
      alter vid dc = 0
      alter @vid[acmag] = 0
      alter @vsp[acmag] = 1
      ac lin 1 1m 1m
      let r = -2/real(i(vsp) - i(vmn))/1e9
      if r < 50
        let xl = $lastx + ($ax - $lastx)*($lastr - 50)/($lastr - r)
        if xl < $rsw
          set rsw = $&xl
        end
        set rdone = 1
      end
      set lastr = $&r
      alter @vsp[acmag] = 0
      alter @vid[acmag] = 1
    end
    set lastx = $ax
  end
end
echo "gm1_swing_v = $sw"
echo "gm1_rswing_v = $rsw"
alter vsp dc = 0
alter vid dc = 0
* --- noise, outputs held at vcm: v(nd) = (i(c1p) - i(c1n))/2 per ohm, referred to v(ip,in)
noise v(nd) vid lin 3 49k 51k
setplot previous
let inz = inoise_spectrum[1]*1e6
echo "gm1_noise_uv = $&inz"
* --- parked in p2: transconductance changes sign
alter vp1 dc = 0
alter vp2b dc = 0
alter vp1b dc = $svdd
alter vp2 dc = $svdd
alter vid dc = 1m
op
let ia = i(vsp)
set sia = $&ia
alter vid dc = -1m
op
let gm2 = ($sia - i(vsp))/2m*1e6
echo "gm1_p2_us = $&gm2"
.endc
.end
