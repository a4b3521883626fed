ODELIA whole circuit: power-up, full scale and overload, chopping at 50 kHz
.include "../spice/odelia.spice"
.param vfs = 10m
.param vover = 20m
.param tover = 3.0m
.param trelease = 3.5m

* supplies: vdd, ibias and vcm from 0 V over 10 us, vddc 50 us after vdd (62-67 us), written by
* benches/clock_pwl.tcl with a corner every 100 ns on each ramp, and Vhold, whose corners hold the
* time step short where the clock starts, at the overload and at its release
.include "../build/clk/supplies_fullscale.inc"

* source: 50 kOhm per side, 2 pF of sensor and pad at each pin; +10 mV from the start, the
* overload, then -10 mV
Vsp sp vcm pwl(0 {vfs/2} {tover} {vfs/2} {tover+100n} {vover/2} {trelease} {vover/2} {trelease+100n} {-vfs/2})
Vsn sn vcm pwl(0 {-vfs/2} {tover} {-vfs/2} {tover+100n} {-vover/2} {trelease} {-vover/2} {trelease+100n} {vfs/2})
Rsp sp inp 50k
Rsn sn inn 50k
Cpp inp 0 2p
Cpn inn 0 2p

* the clock: an explicit PWL written by benches/clock_pwl.tcl, its high level following vddc
.include "../build/clk/clk_fullscale.inc"
Rck ck clk 1k
Xamp inp inn outp outn vcm ibias clk vdd vddc 0 odelia
Cop outp 0 5p
Con outn 0 5p
.control
* straight to gmin stepping: at ss_cold the first plain Newton solve leads every stepping
* method astray and leaves the operating point to the transient fallback
option noopiter
save v(outp) v(outn) i(vdd) v(xamp.c1p) v(xamp.c1n) v(xamp.c2p) v(xamp.c2n) v(xamp.p1) v(xamp.p2) v(xamp.cm1)
tran 20n 6.5m 0 1u
let vod = v(outp)-v(outn)
let voc = (v(outp)+v(outn))/2
let idd = -i(vdd)
set wr_vecnames
set wr_singlescale
option numdgt=9
wrdata fullscale.dat vod voc idd v(outp) v(outn) v(xamp.c1p) v(xamp.c1n) v(xamp.c2p) v(xamp.c2n) v(xamp.p1) v(xamp.p2) v(xamp.cm1)
.endc
.end
