ODELIA whole circuit: input noise floor and band, an estimate from .noise with the modulators parked
* ngspice has no periodic noise analysis, so every figure here is an ESTIMATE that meas/noise.tcl
* composes as chopping would, from every device's contribution: the chopped front end (inmod,
* preamp, Gm1, divider, fbmod, their bias) with its density at fck = 50 kHz, the back end (Gm2, the
* buffers, their bias, Gm1's cascodes and their gate bias) whole at each frequency, both divided by
* the closed-loop gain there. floor_nv is that density at 100 Hz; the band, 10 Hz up, gives the
* density at 1 kHz and its integral to the -3 dB corner. The clock is held high (p1); the 50 kOhm
* source resistors are noiseless (noisy=0), so the source's own noise is excluded.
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
.include "settings.inc"
Vck ck 0 dc {vddc}
Rck ck clk 1k
Xamp inp inn outp outn vcm ibias clk pwr0 pwr1 vdd vddc 0 odelia
* a start for the operating point: the clock parked in p1, the integrators and outputs at vcm
.nodeset v(xamp.ph1)={vddc} v(xamp.ph2)=0 v(xamp.p1)={vdd} v(xamp.p1b)=0 v(xamp.p2)=0 v(xamp.p2b)={vdd}
+ v(xamp.c1p)=1.5 v(xamp.c1n)=1.5 v(xamp.c2p)=1.5 v(xamp.c2n)=1.5 v(outp)=1.5 v(outn)=1.5
Cop outp 0 5p
Con outn 0 5p
.control
* straight to gmin stepping: at ss_cold the first plain Newton solve leads every stepping
* method astray and leaves the operating point to the transient fallback
option noopiter
* where dynamic gmin and source stepping fail, the transient operating point can leave C1 near
* ground; a second solve from there finds the loop's own point
op
set sqrnoise
set filetype=ascii
* the floor: 100 Hz and fck
noise v(outp,outn) vin lin 2 100 50k 1
setplot noise1
write noise.raw all
* the band: 10 Hz to 10 kHz, ten points a decade
noise v(outp,outn) vin dec 10 10 10k 1
setplot noise3
write noise_band.raw all
.endc
.end
