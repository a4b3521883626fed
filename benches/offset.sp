ODELIA whole circuit: residual input offset, zero input, chopping at 50 kHz
* offset_uv = mean of v(outp,outn) over the last 20 whole clock periods (0.8-1.2 ms) / 100, in uV.
* C1 and C2 are preset to vcm by .ic, so the run starts near the chopped state and does not have to
* unwind the raw, unchopped offset of the parked operating point. The input is an ideal source at vcm
* through 50 kOhm per side; the rest follows the bench conventions of benches/tran.sp.
* Under mismatch samples signoff draws the devices' mismatch with a fixed seed for each sample.
* The clock runs at the limit of the accepted duty range, 49.5% high (clk high 9.9 us of 20 us):
* the front end's raw offset cancels only to raw*(2D-1), so the mismatch run carries that term.
* raw_offset_uv: the parked (unchopped) closed loop's input offset from an operating point in p1,
* v(outp,outn)/100, printed to show what chopping removes.
.include "../spice/odelia.spice"
Vdd vdd 0 dc {vdd}
Vddc vddc 0 dc {vddc}
Vcm vcm 0 dc 1.5
Rsp vcm inp 50k
Rsn vcm inn 50k
Iib vdd ibias dc 1u
* the clock: an explicit PWL written by benches/clock_pwl.tcl
.include "../build/clk/clk_offset.inc"
Rck ck clk 1k
Xamp inp inn outp outn vcm ibias clk vdd vddc 0 odelia
* a start for the operating point: the clock parked in p1, the integrators and outputs at vcm
.nodeset v(xamp.ph1)={vddc} v(xamp.ph2)=0 v(xamp.p1)={vdd} v(xamp.p1b)=0 v(xamp.p2)=0 v(xamp.p2b)={vdd}
+ v(xamp.c1p)=1.5 v(xamp.c1n)=1.5 v(xamp.c2p)=1.5 v(xamp.c2n)=1.5 v(outp)=1.5 v(outn)=1.5
Cop outp 0 5p
Con outn 0 5p
.ic v(xamp.c1p)=1.5 v(xamp.c1n)=1.5 v(xamp.c2p)=1.5 v(xamp.c2n)=1.5
.control
op
let raw = (v(outp)-v(outn))/100*1e6
echo "raw_offset_uv = $&raw"
save v(outp) v(outn)
tran 20n 1.2m 0 1u
let vod = v(outp)-v(outn)
meas tran vod_avg avg vod from=0.8m to=1.2m
meas tran vod_avg_early avg vod from=0.6m to=0.8m
let off = vod_avg/100*1e6
let off_early = vod_avg_early/100*1e6
echo "offset_uv = $&off"
echo "offset_early_uv = $&off_early"
.endc
.end
