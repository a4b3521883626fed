ODELIA whole circuit: input noise floor, an estimate from .noise with the modulators parked
* ngspice has no periodic noise analysis, so floor_nv is an ESTIMATE, composed as chopping would,
* from one .noise at 100 Hz and 50 kHz with every device's contribution (meas/noise.tcl):
*   front end (inmod, preamp, Gm1, divider, fbmod, their bias), chopped: each device's thermal part
*     at 100 Hz, input-referred, times (1 + its flicker-to-thermal ratio at fck = 50 kHz), since
*     chopping moves its density at fck down to the baseband;
*   back end (Gm2, the buffers, their bias, Gm1's cascodes and their gate bias), not chopped:
*     each device whole at 100 Hz, input-referred;
*   floor_nv = sqrt(front^2 + back^2) in nV/rtHz.
* Input-referred means divided by the closed-loop gain at 100 Hz. The clock is held high (p1); the
* 50 kOhm source resistors are noiseless (noisy=0), so the source's own noise is excluded.
* meas/noise.tcl prints floor_nv, front_nv, back_nv, the largest contributors and a note that the
* figure is an estimate; it fails on a negative contribution or on parts that do not add up.
.include "../spice/odelia.spice"
Vdd vdd 0 dc {vdd}
Vddc vddc 0 dc {vddc}
Vcm vcm 0 dc 1.5
Vin sp vcm dc 0 ac 1
Rsp sp inp 50k noisy=0
Rsn vcm inn 50k noisy=0
Cpp inp 0 2p
Cpn inn 0 2p
Iib vdd ibias dc 1u
Vck ck 0 dc {vddc}
Rck ck clk 1k
Xamp inp inn outp outn vcm ibias clk vdd vddc 0 odelia
* a start for the operating point: the clock parked in p1, the integrators and outputs at vcm
.nodeset v(xamp.ph1)={vddc} v(xamp.ph2)=0 v(xamp.p1)={vdd} v(xamp.p1b)=0 v(xamp.p2)=0 v(xamp.p2b)={vdd}
+ v(xamp.c1p)=1.5 v(xamp.c1n)=1.5 v(xamp.c2p)=1.5 v(xamp.c2n)=1.5 v(outp)=1.5 v(outn)=1.5
Cop outp 0 5p
Con outn 0 5p
.control
set sqrnoise
set filetype=ascii
* two points, 100 Hz and 50 kHz, with every device's contribution at each
noise v(outp,outn) vin lin 2 100 50k 1
setplot noise1
write noise.raw all
.endc
.end
