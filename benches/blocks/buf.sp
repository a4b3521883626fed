* odelia_buf block bench: the output buffer as a unity-gain follower (inn = out), loaded as in the chip
* by the feedback divider (its other output and k held at vcm = 1.5 V) and 5 pF. ib: 1 uA sunk as
* odelia_bias does. buf_idd_ua is the buffer's own supply current (the 1 uA reference that leaves
* through ib is the bias block's); buf_idd_tot_ua counts it too.
* Open loop for AC only: 1 GH from out to inn closes the loop at DC, 1 F holds inn at AC ground.
Vcm cm 0 dc 1.5
Vdd vdd 0 dc {vdd}
Iib ib 0 dc 1u
Vin inp 0 dc 1.5 ac 1
Xdut inp inn out ib vdd 0 odelia_buf
Lfb out inn 1G
Cac inn cm 1
Xdiv out cm tp tn cm 0 odelia_div
Cl out 0 5p
.control
op
let idd = -i(vdd)*1e6
let iddown = idd - 1
let vos = (v(out)-v(inp))*1e3
echo "buf_idd_tot_ua = $&idd"
echo "buf_idd_ua = $&iddown"
echo "buf_vos_mv = $&vos"
ac dec 40 0.1 100meg
let adb = vdb(out)
meas ac ugf when adb=0
let ugfk = ugf/1e3
echo "buf_gbw_khz = $&ugfk"
meas ac a0 find adb at=1
echo "buf_dc_gain_db = $&a0"
dc vin 1.5 3.3 0.005
let err = abs(v(out)-v(inp))
meas dc vhi find v(out) when err=0.01 cross=1
echo "buf_out_hi_v = $&vhi"
dc vin 1.5 0 -0.005
let err = abs(v(out)-v(inp))
meas dc vlo find v(out) when err=0.01 cross=1
echo "buf_out_lo_v = $&vlo"
.endc
.end
