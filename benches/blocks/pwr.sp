* odelia_pwr block bench: the four settings, idle current, the state after a late vddc, the hold
Vdd_n vdd_n 0 {vdd}
Vddc_n vddc_n 0 {vddc}
* a second copy at 3.6 V with the corner's vddc: at ss_cold the weakest crossing
Vdd_x vdd_x 0 3.6
Vddc_x vddc_x 0 {vddc}

* settings (pwr1 pwr0) 00 01 11 10 00, 10 us each, 10 ns edges
Vpwr0 pwr0 0 pwl(0 0 10u 0 10.01u {vddc} 30u {vddc} 30.01u 0 60u 0)
Vpwr1 pwr1 0 pwl(0 0 20u 0 20.01u {vddc} 40u {vddc} 40.01u 0 60u 0)
Xpwr_n pwr0 pwr1 en1_n en1b_n en2_n en2b_n vdd_n vddc_n 0 odelia_pwr
Xpwr_x pwr0 pwr1 en1_x en1b_x en2_x en2b_x vdd_x vddc_x 0 odelia_pwr
C1_n en1_n 0 0.3p
C2_n en1b_n 0 0.3p
C3_n en2_n 0 0.3p
C4_n en2b_n 0 0.3p
C1_x en1_x 0 0.3p
C2_x en1b_x 0 0.3p
C3_x en2_x 0 0.3p
C4_x en2b_x 0 0.3p

* vddc late: vdd rises at 1-3 us with vddc at 0, vddc ramps up at 30-50 us, checked at 60 us
Vdd_kn vdd_kn 0 pwl(0 0 1u 0 3u {vdd} 60u {vdd})
Vdd_kx vdd_kx 0 pwl(0 0 1u 0 3u 3.6 60u 3.6)
* a: target 00; the pins toggle while vddc is 0 and their last high sets both latches to 1
Vddc_a vddc_a 0 pwl(0 0 30u 0 50u {vddc} 60u {vddc})
Vpwr0_a pwr0_a 0 pwl(0 0 6u 0 6.01u {vddc} 8u {vddc} 8.01u 0 12u 0 12.01u {vddc} 16u {vddc} 16.01u 0 60u 0)
Vpwr1_a pwr1_a 0 pwl(0 0 8u 0 8.01u {vddc} 10u {vddc} 10.01u 0 14u 0 14.01u {vddc} 18u {vddc} 18.01u 0 60u 0)
* b: target 11; a vddc pulse sets both latches to 0, then the pins toggle while vddc is 0 and end high
Vddc_b vddc_b 0 pwl(0 0 4u 0 5u {vddc} 9u {vddc} 10u 0 30u 0 50u {vddc} 60u {vddc})
Vpwr0_b pwr0_b 0 pwl(0 0 12u 0 12.01u {vddc} 14u {vddc} 14.01u 0 20u 0 20.01u {vddc} 60u {vddc})
Vpwr1_b pwr1_b 0 pwl(0 0 16u 0 16.01u {vddc} 18u {vddc} 18.01u 0 24u 0 24.01u {vddc} 60u {vddc})
* c: target 11 from latches at 0; the pins rise with vddc, as the core's outputs do
Vddc_c vddc_c 0 pwl(0 0 4u 0 5u {vddc} 9u {vddc} 10u 0 30u 0 50u {vddc} 60u {vddc})
Vpwr_c pwr_c 0 pwl(0 0 30u 0 50u {vddc} 60u {vddc})
Xa_n pwr0_a pwr1_a en1_an en1b_an en2_an en2b_an vdd_kn vddc_a 0 odelia_pwr
Xb_n pwr0_b pwr1_b en1_bn en1b_bn en2_bn en2b_bn vdd_kn vddc_b 0 odelia_pwr
Xc_n pwr_c pwr_c en1_cn en1b_cn en2_cn en2b_cn vdd_kn vddc_c 0 odelia_pwr
Xa_x pwr0_a pwr1_a en1_ax en1b_ax en2_ax en2b_ax vdd_kx vddc_a 0 odelia_pwr
Xb_x pwr0_b pwr1_b en1_bx en1b_bx en2_bx en2b_bx vdd_kx vddc_b 0 odelia_pwr
Xc_x pwr_c pwr_c en1_cx en1b_cx en2_cx en2b_cx vdd_kx vddc_c 0 odelia_pwr
C1_an en1_an 0 0.3p
C2_an en1b_an 0 0.3p
C3_an en2_an 0 0.3p
C4_an en2b_an 0 0.3p
C1_bn en1_bn 0 0.3p
C2_bn en1b_bn 0 0.3p
C3_bn en2_bn 0 0.3p
C4_bn en2b_bn 0 0.3p
C1_cn en1_cn 0 0.3p
C2_cn en1b_cn 0 0.3p
C3_cn en2_cn 0 0.3p
C4_cn en2b_cn 0 0.3p
C1_ax en1_ax 0 0.3p
C2_ax en1b_ax 0 0.3p
C3_ax en2_ax 0 0.3p
C4_ax en2b_ax 0 0.3p
C1_bx en1_bx 0 0.3p
C2_bx en1b_bx 0 0.3p
C3_bx en2_bx 0 0.3p
C4_bx en2b_bx 0 0.3p
C1_cx en1_cx 0 0.3p
C2_cx en1b_cx 0 0.3p
C3_cx en2_cx 0 0.3p
C4_cx en2b_cx 0 0.3p

* hold: latches set while vddc is up, then vddc and the pins fall to 0 (the core is off) for 10 s
Vdd_h0n vdd_h0n 0 {vdd}
Vdd_h1n vdd_h1n 0 {vdd}
Vdd_h0x vdd_h0x 0 3.6
Vdd_h1x vdd_h1x 0 3.6
Vddc_h vddc_h 0 pwl(0 {vddc} 20u {vddc} 21u 0 10 0)
Vpwr_h pwr_h 0 pwl(0 {vddc} 20u {vddc} 21u 0 10 0)
Xh0_n 0 0 en1_h0n en1b_h0n en2_h0n en2b_h0n vdd_h0n vddc_h 0 odelia_pwr
Xh1_n pwr_h pwr_h en1_h1n en1b_h1n en2_h1n en2b_h1n vdd_h1n vddc_h 0 odelia_pwr
Xh0_x 0 0 en1_h0x en1b_h0x en2_h0x en2b_h0x vdd_h0x vddc_h 0 odelia_pwr
Xh1_x pwr_h pwr_h en1_h1x en1b_h1x en2_h1x en2b_h1x vdd_h1x vddc_h 0 odelia_pwr
C1_h0n en1_h0n 0 0.3p
C2_h0n en1b_h0n 0 0.3p
C3_h0n en2_h0n 0 0.3p
C4_h0n en2b_h0n 0 0.3p
C1_h1n en1_h1n 0 0.3p
C2_h1n en1b_h1n 0 0.3p
C3_h1n en2_h1n 0 0.3p
C4_h1n en2b_h1n 0 0.3p
C1_h0x en1_h0x 0 0.3p
C2_h0x en1b_h0x 0 0.3p
C3_h0x en2_h0x 0 0.3p
C4_h0x en2b_h0x 0 0.3p
C1_h1x en1_h1x 0 0.3p
C2_h1x en1b_h1x 0 0.3p
C3_h1x en2_h1x 0 0.3p
C4_h1x en2b_h1x 0 0.3p

.control
save v(vdd_n) v(vdd_x) v(vdd_kn) v(vdd_kx) v(vddc_a) i(vdd_n) i(vddc_n) i(vdd_x) i(vddc_x)
save v(en1_n) v(en1b_n) v(en2_n) v(en2b_n) v(en1_x) v(en1b_x) v(en2_x) v(en2b_x)
save v(en1_an) v(en1b_an) v(en2_an) v(en2b_an) v(en1_bn) v(en1b_bn) v(en2_bn) v(en2b_bn)
save v(en1_cn) v(en1b_cn) v(en2_cn) v(en2b_cn) v(en1_ax) v(en1b_ax) v(en2_ax) v(en2b_ax)
save v(en1_bx) v(en1b_bx) v(en2_bx) v(en2b_bx) v(en1_cx) v(en1b_cx) v(en2_cx) v(en2b_cx)
tran 10n 60u 0 100n
* the four settings: en1 = not pwr0, en2 = pwr1, each output within 10% of its rail
compose tcheck values 9u 19u 29u 39u 49u
compose pin0 values 0 1 1 0 0
compose pin1 values 0 0 1 1 0
let ok = 1
foreach c n x
  let vd = v(vdd_$c)[0]
  let k = 0
  while k < 5
    let tk = tcheck[k]
    meas tran e1 find v(en1_$c) at=$&tk
    meas tran e1b find v(en1b_$c) at=$&tk
    meas tran e2 find v(en2_$c) at=$&tk
    meas tran e2b find v(en2b_$c) at=$&tk
    let d = abs(e1 - (1 - pin0[k])*vd) * unitvec(4)
    let d[1] = abs(e1b - pin0[k]*vd)
    let d[2] = abs(e2 - pin1[k]*vd)
    let d[3] = abs(e2b - (1 - pin1[k])*vd)
    let err = vecmax(d)
    if err > 0.1*vd
      let ok = 0
      echo "setting $&k of copy $c wrong by $&err V"
    end
    let k = k + 1
  end
end
* idle current of vdd and vddc together over the last 4 us of each setting
let inorm = 0
let ixnorm = 0
let k = 0
while k < 5
  let tb = tcheck[k]
  let ta = tb - 4u
  meas tran in_avg avg i(vdd_n) from=$&ta to=$&tb
  meas tran icn_avg avg i(vddc_n) from=$&ta to=$&tb
  meas tran ix_avg avg i(vdd_x) from=$&ta to=$&tb
  meas tran icx_avg avg i(vddc_x) from=$&ta to=$&tb
  let itot = abs(in_avg) + abs(icn_avg)
  if itot > inorm
    let inorm = itot
  end
  let itot = abs(ix_avg) + abs(icx_avg)
  if itot > ixnorm
    let ixnorm = itot
  end
  let k = k + 1
end
* late vddc: each copy in its target setting at 59 us (a: 00, b and c: 11)
* a and c must have held the opposite state until vddc came
let known = 1
let flips = 1
foreach s n x
  meas tran vd find v(vdd_k$s) at=59u
  foreach g a b c
    strcmp isa $g a
    strcmp isb $g b
    if $isa = 0
      let want = 0
    else
      let want = 1
    end
    meas tran e1 find v(en1_$g$s) at=59u
    meas tran e1b find v(en1b_$g$s) at=59u
    meas tran e2 find v(en2_$g$s) at=59u
    meas tran e2b find v(en2b_$g$s) at=59u
    let d = abs(e1 - (1 - want)*vd) * unitvec(4)
    let d[1] = abs(e1b - want*vd)
    let d[2] = abs(e2 - want*vd)
    let d[3] = abs(e2b - (1 - want)*vd)
    let err = vecmax(d)
    if err > 0.1*vd
      let known = 0
      echo "late vddc: copy $g$s wrong by $&err V"
    end
    if $isb <> 0
      meas tran f1 find v(en1_$g$s) at=29u
      meas tran f2 find v(en2_$g$s) at=29u
      let d = abs(f1 - want*vd) * unitvec(2)
      let d[1] = abs(f2 - (1 - want)*vd)
      if vecmax(d) > 0.1*vd
        let flips = 0
        echo "late vddc: copy $g$s was not the opposite before vddc came"
      end
    end
  end
end
* the vddc at which the 3.6 V copies flip on the ramp, the latest of their four shifters
meas tran ta1 when v(en1_ax)=1.8 rise=1 td=30u
meas tran ta2 when v(en2_ax)=1.8 fall=1 td=30u
meas tran tc1 when v(en1_cx)=1.8 fall=1 td=30u
meas tran tc2 when v(en2_cx)=1.8 rise=1 td=30u
let t4 = ta1 * unitvec(4)
let t4[1] = ta2
let t4[2] = tc1
let t4[3] = tc2
let tflip = vecmax(t4)
meas tran vflip find v(vddc_a) at=$&tflip
let idd_na = inorm*1e9
let iddx_na = ixnorm*1e9
set fig_ok = "$&ok"
set fig_idd = "$&idd_na"
set fig_iddx = "$&iddx_na"
set fig_known = "$&known"
set fig_flips = "$&flips"
set fig_vflip = "$&vflip"
* hold: each copy, its latch nodes too, still in its setting after 10 s without vddc; its vdd current
save v(en1_h0n) v(en1b_h0n) v(en2_h0n) v(en2b_h0n) v(en1_h1n) v(en1b_h1n) v(en2_h1n) v(en2b_h1n)
save v(en1_h0x) v(en1b_h0x) v(en2_h0x) v(en2b_h0x) v(en1_h1x) v(en1b_h1x) v(en2_h1x) v(en2b_h1x)
save i(vdd_h0n) i(vdd_h1n) i(vdd_h0x) i(vdd_h1x) v(vdd_h0n) v(vdd_h0x)
save v(xh0_n.shifted0) v(xh0_n.shiftedb0) v(xh0_n.shifted1) v(xh0_n.shiftedb1)
save v(xh1_n.shifted0) v(xh1_n.shiftedb0) v(xh1_n.shifted1) v(xh1_n.shiftedb1)
save v(xh0_x.shifted0) v(xh0_x.shiftedb0) v(xh0_x.shifted1) v(xh0_x.shiftedb1)
save v(xh1_x.shifted0) v(xh1_x.shiftedb0) v(xh1_x.shifted1) v(xh1_x.shiftedb1)
tran 10u 10 0 50m
let hold = 1
let ihold = 0
foreach s n x
  meas tran vd find v(vdd_h0$s) at=10
  foreach g 0 1
    let want = $g
    meas tran e1 find v(en1_h$g$s) at=10
    meas tran e1b find v(en1b_h$g$s) at=10
    meas tran e2 find v(en2_h$g$s) at=10
    meas tran e2b find v(en2b_h$g$s) at=10
    let d = abs(e1 - (1 - want)*vd) * unitvec(4)
    let d[1] = abs(e1b - want*vd)
    let d[2] = abs(e2 - want*vd)
    let d[3] = abs(e2b - (1 - want)*vd)
    meas tran l0 find v(xh{$g}_{$s}.shifted0) at=10
    meas tran l0b find v(xh{$g}_{$s}.shiftedb0) at=10
    meas tran l1 find v(xh{$g}_{$s}.shifted1) at=10
    meas tran l1b find v(xh{$g}_{$s}.shiftedb1) at=10
    let d8 = vecmax(d) * unitvec(5)
    let d8[1] = abs(l0 - want*vd)
    let d8[2] = abs(l0b - (1 - want)*vd)
    let d8[3] = abs(l1 - want*vd)
    let d8[4] = abs(l1b - (1 - want)*vd)
    let err = vecmax(d8)
    if err > 0.1*vd
      let hold = 0
      echo "hold: copy h$g$s wrong by $&err V"
    end
    meas tran ih avg i(vdd_h$g$s) from=9 to=10
    if abs(ih) > ihold
      let ihold = abs(ih)
    end
  end
end
let iholdna = ihold*1e9
echo "pwr_ok = $fig_ok"
echo "pwr_idd_na = $fig_idd"
echo "pwr_idd_x_na = $fig_iddx"
echo "pwr_known = $fig_known"
echo "pwr_known_flips = $fig_flips"
echo "pwr_flip_vddc_v = $fig_vflip"
echo "pwr_hold = $&hold"
echo "pwr_hold_idd_na = $&iholdna"
.endc
.end
