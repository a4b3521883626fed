* odelia_nonov and two odelia_ls, loaded as in the chip
Vdd_n vdd_n 0 {vdd}
Vddc_n vddc_n 0 {vddc}
* a second copy at 3.6 V with the corner's vddc: at ss_cold the weakest crossing
Vdd_x vdd_x 0 3.6
Vddc_x vddc_x 0 {vddc}
Vclk clks 0 pulse(0 {vddc} 5u 5n 5n 9.995u 20u)
Rclk_n clks clk_n 1k
Rclk_x clks clk_x 1k

Xnonov_n clk_n ph1_n ph2_n vddc_n 0 odelia_nonov
Xls1_n ph1_n p1_n p1b_n vdd_n vddc_n 0 odelia_ls
Xls2_n ph2_n p2_n p2b_n vdd_n vddc_n 0 odelia_ls
C1_n p1_n 0 0.4p
C2_n p1b_n 0 0.4p
C3_n p2_n 0 0.4p
C4_n p2b_n 0 0.4p

Xnonov_x clk_x ph1_x ph2_x vddc_x 0 odelia_nonov
Xls1_x ph1_x p1_x p1b_x vdd_x vddc_x 0 odelia_ls
Xls2_x ph2_x p2_x p2b_x vdd_x vddc_x 0 odelia_ls
C1_x p1_x 0 0.4p
C2_x p1b_x 0 0.4p
C3_x p2_x 0 0.4p
C4_x p2b_x 0 0.4p

.control
save v(vdd_n) v(vddc_n) v(ph1_n) v(ph2_n) v(p1_n) v(p1b_n) v(p2_n) v(p2b_n) i(vdd_n) i(vddc_n)
save v(vdd_x) v(ph1_x) v(ph2_x) v(p1_x) v(p1b_x) v(p2_x) v(p2b_x) i(vdd_x) i(vddc_x)
tran 0.1n 62u 0 20n
let vdc = v(vddc_n)[0]
let hc = vdc/2
let ok = 1
let dead_all = 1
let dead_x = 1
let dnov_min = 1
let dnov_max = -1
let skew = 0
let lsdel = 0
foreach c n x
  let vd = v(vdd_$c)[0]
  let h = vd/2
  let dline = 1
  foreach k 1 2 3
* clk rising: p2 falls, then p1 rises; p2b rises, then p1b falls
    let t2f = 1
    let t1r = -1
    let t2br = 1
    let t1bf = -1
    meas tran t2f when v(p2_$c)=$&h fall=$k td=1u
    meas tran t1r when v(p1_$c)=$&h rise=$k td=1u
    meas tran t2br when v(p2b_$c)=$&h rise=$k td=1u
    meas tran t1bf when v(p1b_$c)=$&h fall=$k td=1u
* clk falling: p1 falls, then p2 rises; p1b rises, then p2b falls
    let t1f = 1
    let t2r = -1
    let t1br = 1
    let t2bf = -1
    meas tran t1f when v(p1_$c)=$&h fall=$k td=1u
    meas tran t2r when v(p2_$c)=$&h rise=$k td=1u
    meas tran t1br when v(p1b_$c)=$&h rise=$k td=1u
    meas tran t2bf when v(p2b_$c)=$&h fall=$k td=1u
    let d4 = (t1r - t2f) * unitvec(4)
    let d4[1] = t2r - t1f
    let d4[2] = t1bf - t2br
    let d4[3] = t2bf - t1br
    if vecmin(d4) < dline
      let dline = vecmin(d4)
    end
    let s4 = abs(t1r - t1bf) * unitvec(4)
    let s4[1] = abs(t1f - t1br)
    let s4[2] = abs(t2r - t2bf)
    let s4[3] = abs(t2f - t2br)
    if vecmax(s4) > skew
      let skew = vecmax(s4)
    end
* the same edges at ph1/ph2, at vddc/2
    let a2f = 1
    let a1r = -1
    let a1f = 1
    let a2r = -1
    meas tran a2f when v(ph2_$c)=$&hc fall=$k td=1u
    meas tran a1r when v(ph1_$c)=$&hc rise=$k td=1u
    meas tran a1f when v(ph1_$c)=$&hc fall=$k td=1u
    meas tran a2r when v(ph2_$c)=$&hc rise=$k td=1u
    let n2 = (a1r - a2f) * unitvec(2)
    let n2[1] = a2r - a1f
    if vecmin(n2) < dnov_min
      let dnov_min = vecmin(n2)
    end
    if vecmax(n2) > dnov_max
      let dnov_max = vecmax(n2)
    end
* level-shifter delay, ph (vddc/2) to the switch gate (vdd/2), all eight edges
    let l8 = (t1r - a1r) * unitvec(8)
    let l8[1] = t1bf - a1r
    let l8[2] = t1f - a1f
    let l8[3] = t1br - a1f
    let l8[4] = t2r - a2r
    let l8[5] = t2bf - a2r
    let l8[6] = t2f - a2f
    let l8[7] = t2br - a2f
    if vecmax(l8) > lsdel
      let lsdel = vecmax(l8)
    end
* rail-to-rail swing of all four outputs in period k
    let ta = 2e-6 + ($k - 1)*20e-6
    let tb = ta + 20e-6
    foreach nd p1 p1b p2 p2b
      meas tran vmx max v({$nd}_$c) from=$&ta to=$&tb
      meas tran vmn min v({$nd}_$c) from=$&ta to=$&tb
      if vmx < 0.95*vd
        let ok = 0
      end
      if vmn > 0.05*vd
        let ok = 0
      end
    end
  end
  if dline < dead_all
    let dead_all = dline
  end
* copy x is the last one through the loop
  let dead_x = dline
end
meas tran in_avg avg i(vdd_n) from=2u to=62u
meas tran icn_avg avg i(vddc_n) from=2u to=62u
meas tran ix_avg avg i(vdd_x) from=2u to=62u
let dead_ns = dead_all*1e9
let deadx_ns = dead_x*1e9
let dnov_ns = dnov_min*1e9
let dnovmax_ns = dnov_max*1e9
let idd_ua = -in_avg*1e6
let iddc_ua = -icn_avg*1e6
let iddx_ua = -ix_avg*1e6
let skew_ns = skew*1e9
let lsdel_ns = lsdel*1e9
echo "clock_dead_ns = $&dead_ns"
echo "clock_dead_x_ns = $&deadx_ns"
echo "clock_dead_nonov_ns = $&dnov_ns"
echo "clock_dead_nonov_max_ns = $&dnovmax_ns"
echo "clock_idd_ua = $&idd_ua"
echo "clock_idd_x_ua = $&iddx_ua"
echo "clock_iddc_ua = $&iddc_ua"
echo "clock_ok = $&ok"
echo "clock_skew_ns = $&skew_ns"
echo "clock_ls_delay_ns = $&lsdel_ns"
.endc
.end
