Design review: cases held for the plan
======================================

Cases from a second review of the plan, found by reading the plan and the specification. Each
entry says what the case is, how the project answers it, and which bench or row shows it.

1. Level shifters at high vdd with low vddc
-------------------------------------------

vdd (3.0-3.6 V) and vddc (1.08-1.32 V) are separate supplies, but the locked corners move them
together. In a cross-coupled shifter the hv NMOS, driven from vddc, must overpower an hv PMOS whose
overdrive grows with vdd; at 3.6 V with 1.08 V, slow and cold, a shifter sized only for 3.0/1.08 V
can stick or lose the dead time to its delay skew.

Answer: odelia_ls is sized for that crossing (NMOS pull-downs 4/0.45 um against PMOS loads
0.3/1 um: about 110 uA against 34 uA at ss, 0 C, Vgs 1.08 V and 3.6 V), and both of its outputs
are taken from one core node, so that each switch turns on late and off early. The clock block
bench (benches/blocks/clock.sp) runs a second copy of the phase chain on a fixed 3.6 V with the
corner's vddc; at ss_cold that copy is the crossing 3.6 V / 1.08 V, slow, 0 C. Project rows in
signoff/odelia.toml: ls_cross_dead (dead time at the switch gates of that copy >= 2 ns) and
clock_switching (every phase line of both copies swings rail to rail).

2. gain_vv needs a settled zero reading
----------------------------------------

With the step 0.5 ms after chopping starts, the chopped offset is still settling when the zero
is read, and an allowed offset then hides a gain error beyond 0.3%; reading gain as the final
output over 2 mV is worse.

Answer: benches/tran.sp holds 0 V for 2.5 ms, then steps 2 mV; meas/tran.tcl takes the zero
reading as the mean of the last 0.5 ms before the step and the plateau as the mean of the last
1 ms, both over whole clock periods, and gain_vv = (plateau - zero) / 2 mV.

3. Clock duty and the residual offset
--------------------------------------

The phases follow the high and low times of clk, so the front end's raw offset Vos cancels only to
Vos*(2D-1). The plan stated no duty limit and its benches used a symmetrical clock.

Answer: the accepted clk duty range is 49.5% to 50.5% high, an interface condition of the IP
(README, datasheet). Its term in the random-offset budget is raw offset (3 sigma) times 0.01. The
offset bench (benches/offset.sp), which serves offset_mc and offset_sys, runs at the limit of
the range, 49.5% high, and prints the raw, unchopped offset of each sample beside the residual.
