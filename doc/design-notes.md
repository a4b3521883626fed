# ODELIA design notes

Design failures met while building the circuit, its drawn core and its clock-phase logic, each
with its cause and fix, the recorded attempts at missed figures, and the measured cost of
simulating it. Every figure here names the run that made it; all come from the schematic netlists
(build/xschem) under spice/odelia.spice unless a line says otherwise.

## Failures, causes and fixes

1. **Whole-circuit operating point did not converge.** With the clock parked, gmin and source
   stepping failed and ngspice fell back to a transient operating point that left C1 at 0.06 V and
   the outputs at 0.12 V, still moving when the run began (`signoff sim ... tran --corner tt`, first
   try). Cause: Gm1 alone has an open-loop differential gain of about 4e5 at 380 GOhm with no
   well-conditioned DC point until the main loop closes, and the phase logic and level shifters are
   latches; together Newton finds no start. Fix: every whole-circuit bench gives `.nodeset` for
   the parked phases (p1 on) and for C1, C2 and the outputs at vcm; dynamic gmin stepping then
   converges. The Gm1 block benches hold c1p-c1n with a 0 V floating source for the same reason.
2. **Timestep too small at clock edges.** The tran bench stopped at 4.35 ms (and, in other tries,
   2.19 ms), and 22 to 27 of 30 mismatch samples of the offset bench stopped at 0.13 or 0.55 ms,
   each at the start of a falling clk edge, "trouble with node inp". Tolerances (reltol 1e-4),
   trap integration, rshunt, cshunt, gmin, KLU, pivrel and maxstep 200 ns each moved or hid a
   failure but none removed it; the failing edges were the same for every mismatch sample. Cause:
   ngspice 45's PULSE source, with a 1 us maximum step, skips the breakpoint at the end of the
   edge at some periods (a deck with the clock source alone misses it at 130, 550, 630 us, 2.19 ms,
   4.35 ms, ...), so the solver steps across the edge and then stalls at it. Fix: the benches' clocks
   are explicit PWL sources, one corner per edge, written by benches/clock_pwl.tcl; the lone-source
   deck then resolves all 600 edge ends of a 6 ms run. With the PWL clock, 1 of 31 offset runs at tt
   (mismatch sample 21) still stopped, in the middle of an edge at 589.9 us; reltol 1e-4, a 0.5 us
   maximum step or `gmin=1e-10` each let it through. gmin=1e-10 moved the period means of a 0.2 ms
   step run by 2e-9 of their value, so `[spice] options` carries it as a convergence aid:
   "method=gear reltol=1e-3 gmin=1e-10".
3. **Noise estimate counted bias noise at the wrong frequency.** The first composition took every
   front-end device at fck from the 50 kHz point, where the closed loop's gain is small, and
   classed all of odelia_bias as front end: the buffers' bias mirrors then read 85 nV/rtHz each
   and the floor 136 nV/rtHz. Cause: the back end's devices, and the divider's current into the
   buffers' output impedance, reach the output without the signal's gain at 50 kHz. Fix: both parts
   are read at 100 Hz, where every transfer is the baseband one; a chopped device counts with its
   thermal part times (1 + its flicker-to-thermal ratio at fck), and the bias outputs of Gm2 and
   the buffers count with the back end (meas/noise.tcl).
4. **Output buffer phase margin at the top of its range.** A first nulling resistor of about
   1/gm of the output device (33 kOhm) gave 77 deg at vcm but 49 deg with the output at 2.1 V, where
   the output device carries only 0.3 uA and the zero moves into the right half plane. Fix: RZ about
   150 kOhm, a left-half-plane zero near the unity-gain frequency: 80-85 deg at 2.1 V, 111 deg at
   vcm (bufpm at tt; scratch decks at ss, 3.0 V).
5. **Gm1 common mode 10 mV off.** The chopped sinks ran at 0.50 V Vds against 0.95 V on the CMFB's
   diode. Fix: a replica bias sets the fold nodes and the CMFB diode has a cascode; the error is
   now 2.3 mV (gm1 bench, tt).
6. **Gm1 output resistance unreadable by DC.** A +-10 mV step changed the output current by 0.2 pA,
   below abstol, and the CMFB's even-order common current looked like a negative Rout beyond
   0.33 V. Fix: AC at 1 mHz, and Rout from (i(c1p) - i(c1n))/2.
7. **Dead time too short.** Two dlygate cells per feedback path of the non-overlapping gates gave
   0.87 ns at tt, since the schematic cells carry no wiring load; 14 or more would break the
   few-stage rule. Fix: an rppd-cmim RC (about 30 kOhm, 150 fF) between the two dlygates of each
   path: 4.1-7.5 ns at ph1/ph2 over the corners (clock bench).
8. **Level-shifter skew ate dead time.** The usual taps (one inverter off each core node) turned
   the switches on early and off late. Fix: out and outb both come from one core node (two and
   three inversions), so each switch turns on late and off early; the shifters add about 0.4 ns
   of dead time (clock bench).
9. **Gate ends without a contact broke the implant rules.** With the gate contact on one side
   only, so that drains and sources can leave on the other, the kit's generator put the guard ring
   0.25 um from the bare gate end: pSD.i/i1 (PMOS) and pSD.j/j1 (NMOS) failed, 32 times each, in
   the first odelia_inmod. Fix: every such device takes `set_y_to_guard 0.52`, which moves its ring
   0.3 um further out (signoff drc on odelia_core).
10. **Multi-finger devices with joined gates failed M2.b.** `conn_gates 1` draws a metal 2 gate strap
   0.105 um from the ends of the drain and source strips (12 errors on a 20/2 um, five-finger
   half). Fix: gates stay apart in the generator and a metal 3 strap over the gate contacts joins
   them.
11. **The rppd loads were no devices.** Magic writes rppd without EXTBlock (111/0), and LVS found
   no rppd in odelia_preamp. Fix: layout/extblock.py adds EXTBlock to the built GDS over the
   resistor poly, 0.18 um around it and with gaps under 0.31 um closed, as the kit's PCell draws it.
   Magic draws the resistor body on PolyRes alone, so the body counts as poly there.
12. **The preamp bench could not read an extracted netlist.** It took gm/ID from the device probe
   `@n.xpre.xma1...`, and extracted devices are renumbered, so ngspice stopped. Fix: gm/ID from the
   ports, gm = A/rout with rout from +-10 nA into the outputs and ID a quarter of the tails'
   current; on the schematic at tt it equals the probe's 20.812 /V to the last digit.
13. **The inmod bench found no operating point at ss_cold.** The phase chain's latches left the
   operating point to a transient one, which stopped with "timestep too small". Fix: the clock
   starts high and `.nodeset` parks the phases in p1, as the whole-circuit benches do.
14. **Unequal gate tracks in odelia_preamp.** Each gate track first ran only between its own two
   halves: ap 54 um, an 12 um, and the extracted ap carried 1.5 fF more than an (72.9 against
   71.3 fF). Fix: all four tracks run the same length, ap and an outside and bp and bn inside, so
   that each port's two inputs see the same neighbours: 75.46 against 75.40 fF.
15. **Small metal 2 at the load heads.** The via stacks onto the first unit of each load side left
   0.09 um2 of metal 2 (M2.d asks 0.144). Fix: a 0.4 um pad there.

16. **The offset bench read a transient, not the offset.** Means over 0.6-0.8 ms and 0.8-1.2 ms
   differed by up to 28 uV over the 30 samples of the first landing's CI run. Cause: Gm2 is not
   chopped, so chopping holds C1 at Gm2's offset to the output (26 mV sigma a side with the first
   Gm2), and the preset of C1 at vcm left the loop to slew there. Fix: the bench first solves the
   parked operating point, then starts C1 and C2 where that point holds them, each side moved by
   half the parked output so that the outputs start at zero (`alterparam`, `reset`, `.ic`), and
   prints offset_drift_uv, the mean over 1.0-1.2 ms less that over 0.8-1.0 ms; the rows
   offset_settled and offset_settled_mc hold it within 1 uV at every corner and sample. Mismatch
   sample 14 at tt, which had moved from +13.3 to -2.3 uV, now reads -7.0 uV with a drift of 0.22 uV
   (scratch run of the sign-off deck, schematic). The 30.4 uV of offset_mc in the first landing came
   from the unsettled bench and is withdrawn.
17. **Gm2's offset and back-end noise.** Gm2's NMOS mirrors (2/8 um at 0.25 uA, moderate inversion)
   gave 26 mV sigma of offset a side and most of the back end's noise. Fix: wide-swing cascoded
   mirrors with 4/200 um bottoms in strong inversion (gm about 0.55 uS), 4/8 um cascodes on a long
   1/200 um bias diode, and 24/48 um tails. Offset a side 2.09 mV sigma (gm2 bench, 30 samples,
   tt), back end at 100 Hz 4.1 nV/rtHz at ss_hot against 20.2 (noise bench, schematic). A first
   1/100 um cascode-bias diode left the mirror bottoms 15 mV into triode; 200 um gives about
   0.1 V of margin at every corner. The mirrors' 8 pF of gate capacitance adds a pole near 12 kHz:
   gm2_pm loses about 2 deg and f3dB rises 2-3%.
18. **The simulator stopped at clock edges, "trouble with node inp" or "ibias".** The first
   landing's tran deck at ff_cold with a 10 mV step stopped at 2.81 ms (reproduced on that netlist
   in a scratch run), mismatch samples 21 and 25 of the offset bench stopped at 0.31 ms and 9.9 us,
   and the first CI run of this round stopped tran at ff_cold (70 us), offset sample 1 (9.9 us) and
   fullscale at ff_cold and ss_cold, each at a falling clk edge, while the clock chain's first
   inverter switches. With `set ngdebug` ngspice reports that every node has gone NaN: a device
   model returns NaN, and the node it names is only the first in the deck's order (inp while the
   source came first in the decks, ibias once the supplies and bias came first). Each tolerance
   tried (reltol 1e-4, trtol 1, first-order integration, chgtol, abstol, gmin, rshunt) moved the
   stop of one case and left another. The nets of the clock chain's own cells (odelia_nonov,
   odelia_ls) carried no wire load, against the rule that schematics are simulated with estimated
   wire loads, so their thin-oxide gates switched nodes of gate capacitance alone. Fix: the kit's
   cparasitic on each of those nets, 2 fF (5 fF on ph1 and ph2, which run to the shifters); the
   offset sample 1, the tran ff_cold and the fullscale ff_cold cases then pass (scratch runs of the
   CI decks to 30 us, 100 us and 0.8 ms), at the same cost, with 3.9-7.9 ns of dead time (clock
   bench). The benches also take 2 pF at each input pin for the sensor's lead and the bond pad
   (bench convention); this first looked like the fix, since inp was the named node, and it does
   not hide the source-RC gain error, because the average current that recharges a port through
   50 kOhm is the same with a reservoir at the pin. The stops came back in the next CI run; failure 22 traces
   their cause.
19. **Operating points and power-up.** At ss_cold the offset bench's operating point failed in every
   method, and tran, ac and noise reached theirs only by the transient fallback, which can leave
   C1 near ground (the ac bench read 0.034 V/V at the crossing ss_cold_bcs). `option noopiter`,
   which goes straight to gmin stepping, solves all four at ss_cold without the fallback (scratch
   runs of the CI decks); every whole-circuit bench sets it, and ac and noise solve twice. The
   fullscale bench's power-up met a NaN at 1.2 us during the vdd ramp while vddc sat at exactly
   0 V; with the core rail waiting at 1 mV until its ramp the same run passes its first 0.4 ms.
20. **The extracted core doubled the cost of a period.** Magic extracts every finger as its own MOS,
   so the whole circuit carried 262 instances instead of 178 and a period cost 3.8 s instead of
   2.2 s (0.2 ms runs at tt, the same machine load). Fix: layout/merge_fingers.tcl merges parallel
   fingers (same nets, model, width and length) into one device with ng fingers and the summed
   junction areas and drops dummies whose terminals are all on one net; signoff checks that the
   result matches the schematic and keeps Magic's capacitance. offset_sys at tt reads 0.0504 uV
   merged against 0.0474 uV unmerged, and the cost falls back to the schematic's.

21. **The ac bench read 0.034 V/V at the crossing ss_cold_bcs.** Dynamic gmin and source stepping
   failed, and the transient operating point left C1 near ground and the outputs at 0.09 V, so
   AC saw a dead loop (f3db 14 Hz). A second solve from that point finds the loop's own
   (ac_gain_vv 99.998, f3db_khz 1.198). Fix: the ac and noise benches solve the operating point
   twice.
22. **The stops came back after failure 18's fix: their cause.** The first full CI run of this round
   (2026-12-23, 2878 s) stopped tran at ss_cold (2.68 ms, a rising clk edge), mismatch sample 7 of
   the offset bench (0.99 ms, a falling edge) and fullscale at ff_cold (1.2 us, in the vdd ramp) and
   ss_cold (0.44 ms, a rising edge). Each stop repeats exactly on a copy of its CI deck, so it was
   traced there: ngspice 45 run under gdb with floating-point traps on invalid operations. In the
   fullscale ff_cold case the first invalid operation is a log of a negative number inside the
   PSP103 model (the kit's compiled psp103.osdi) for Gm1's CMFB device XMCR2 at the step to
   1.78 us; at that Newton iterate Gm1's nodes stand at hundreds to ten thousand volts (dc0
   1.1e4 V, s1r and s2r -537 V), read from the iterate that the model was given. With Gm1's fold
   and CMFB nodes only weakly held (a stack of long devices, and fold nodes that float while both
   phases are off), a Newton step taken from a point far from the new solution runs away; the
   PSP103 source in the kit has no voltage limiting ($limit), so nothing brings it back, and every
   smaller step then fails too (the state is lost, not the step). In the offset sample 7 case the
   stop comes in the middle of a 5 ns clk edge (ck at 0.84 V) while the clock chain's first gates
   switch, without an invalid operation: Newton does not converge there at any step, with itl4 at
   10, 40 or 100 alike. Fix, in the benches: every clk edge is written as five straight pieces of
   the same 5 ns line, and the fullscale bench's supply ramps carry a corner every 100 ns
   (benches/clock_pwl.tcl writes them). Each corner is a breakpoint, after which ngspice takes its
   next step no longer than a tenth of the distance to the following one, so no Newton step starts
   far from its solution where the inputs move. On copies of the CI decks: offset sample 7 then
   gives 3.067 uV (3.063 uV with a 0.5 us maximum step, which also runs), tran at ss_cold runs to
   its end with gain 100.0253 V/V, fullscale at ss_cold runs to its end, and in the next CI run
   (2026-12-23, commit "Benches robust at clock edges and power-up") every tran and offset run,
   the 30 mismatch samples included, ran to its end. The fullscale bench still stopped where the
   loop runs far from its state: at 73 us (ff_cold) and 92 us (tt) after vddc came up, both in
   Gm1 (the trap named its input device XMINB at 73 us), and, in that CI run, at tt 34 us after
   the overload's release. A 0.2 us or 0.1 us maximum step over the whole run passes the start but
   costs 24-26 min a run, and 5 fF more on Gm1's fold nodes only moved the stop to 0.33 ms. So the
   fullscale bench carries Vhold, a 0 V source on a node of its own with a corner every 0.2 us
   through 0.4 ms after the clock starts, after the overload begins and after its release; corners
   every 0.2 us through 67-400 us carried the tt and ff_cold start-up past 0.6 ms. Also tried and dropped: trapezoidal integration (twice as fast, but it
   moves offset figures by 0.25-0.5 uV against gear and stopped fullscale at 0.34 and 0.38 ms) and
   the KLU solver (same cost as Sparse here). At power-up, before vddc, both level shifters hold
   their phase lines at vdd, so every switch conducts (review D6); the loop starts from there.
23. **The fullscale plateaus had not settled at ss_cold and ss_hot.** With 2.5 ms for each plateau,
   the +10 mV plateau still moved by 0.109% between its last two 0.2 ms windows at ss_cold (a
   start-up that slews, overshoots by 5.9% at 1.1 ms and rings with a period near 1.3 ms), and
   with the overload moved to 3.0 ms the -10 mV plateau moved by 0.078% (ss_hot) and 0.096%
   (ss_cold), against the 0.05% of fullscale_settled. Fix: 3.0 ms for each plateau (overload at
   3.0-3.5 ms, bench 6.5 ms long).
24. **The tran bench spent 2.5 ms reaching its zero.** It started with C1 and C2 at vcm and let the
   loop slew to Gm2's offset before the zero reading. Fix: it solves the parked operating point
   first and presets C1 and C2 there, as the offset bench does (failure 16), takes its zero over
   0.5-1.0 ms and steps at 1.0 ms; the run is 4.5 ms instead of 6 ms, with the same 3.5 ms plateau.
   gain_vv 100.0222 V/V and settle_ms 1.12 at tt against 100.0225 V/V and 1.12 ms from the 6 ms
   bench of the first CI run (`signoff sim ... tran --corner tt`, schematic with the extracted core).
25. **CI took 56 minutes, not 30.** The sign-off's runs came to about 290 core-minutes (34 offset
   runs of 1.2 ms, 4 tran runs of 4.5 ms and 4 fullscale runs of 6.5 ms made nearly all of it), and
   signoff starts runs in the order of the rows, so the fullscale runs, 20-28 min each, began only
   after the offset runs, at 26.8 min. Each offset run needed its 1.2 ms because the loop, preset
   at the parked operating point with the outputs moved to zero, still had to travel to the
   chopped offset (raw x (2D - 1), up to 16 uV at the input) and rang on the way: mismatch sample
   20 read -9.8, -16.1, -10.6, -1.8, 6.2, 11.8, 15.1, 16.6, 16.9, 16.8, 16.4, 16.1 uV over
   successive 0.1 ms windows. Fix, in the benches (benches/preset.inc): the loop is solved parked
   in p2 and then in p1, and C1 and C2 start with the outputs at d vod_1 + (1 - d) vod_2, where
   the chopped loop's mean error current vanishes (d the share of p1); the clock starts in the
   middle of p1, where C1's triangular ripple crosses its mean. The same sample then read 15.74,
   15.89, 15.90, 15.86, 15.81, 15.76, 15.73, 15.72, 15.71, 15.71, 15.71, 15.71 uV (scratch copies of
   the CI decks, trtol 15); neither change alone was enough (the estimate with the clock starting
   at p1 read 5.9, -4.1, -3.2, 2.0, ... 16.1 uV). Over the 30 samples at tt (`signoff sim ...
   offset --corner tt --samples 30`, the windows taken from each run's record), the two windows'
   difference is at most 0.21 uV over 0.4-0.6/0.6-0.8 ms, 0.47 uV over 0.3-0.5/0.5-0.7 ms and
   0.84 uV over 0.2-0.4/0.4-0.6 ms, and |mean| + 3 sigma moves by under 0.06 uV between them; the
   offset bench takes 0.3-0.5/0.5-0.7 ms and is 0.7 ms long. The tran bench uses the same preset,
   reads its zero over 0.1-0.3 ms (its halves within 0.01 uV at tt) and steps at 0.3 ms (3.8 ms).
   The fullscale bench became two: fullscale starts from the preset at +10 mV, overloads at
   0.5 ms and returns to -10 mV at 1.0 ms for 3 ms (4.0 ms); powerup keeps the power-up and the
   +10 mV plateau (3.0 ms), with its own settled row, startup_settled. The preset misses the
   chopped loop's gain (0.025% above the parked one), so the +10 mV plateau still moves by
   0.010% (tt) and 0.012% (ss_cold) between its two windows, under fullscale_settled's 0.05%.
   Last, trtol 15 in place of ngspice's 7: a 0.2 ms run at tt took 2001 time points and 8301
   iterations against 3034 and 12875 (19.7 s against 35.3 s), and full runs on copies of the CI
   decks moved offset_uv from 0.0439 to 0.0411 uV (tt) and from 16.5645 to 16.6015 uV (sample 20),
   gain_vv from 100.02219 to 100.02211 V/V (tt). Also measured and left: the KLU solver (37.4 s
   against 35.3 s), itl4 20 or 40 (the same points and iterations), one PWL piece a clock edge
   instead of five (12% fewer points at trtol 7; the five pieces stay, as failure 22's fix for the
   stop in the middle of an edge), a 2 or 5 us maximum step (4-6% fewer points) and trtol 30 (a
   further 17% on the 0.2 ms run; not taken, its figures not compared on full runs). The first CI
   run with these changes (commit 2430922) took 1329 s, and every row held, but trtol 15 stood in
   the sign-off's options for every bench: the clock bench's dead times then read 3.49-7.10 ns at
   ph1/ph2 against 3.92-7.51 ns at the default (ff_cold: 3.485 against 3.92 ns), because its
   crossings are interpolated between coarser points. trtol 15 now stands only in the four long
   decks (tran, offset, fullscale, powerup), and the clock bench reads 3.92-7.51 ns again (CI run
of commit 6bf4739, which took 1877 s while three other jobs shared the 8 cores; every figure of
the long benches equal to the run of 2430922).

26. **The kit's cell models did not compile with path delays.** Icarus 13 with -gspecify stops at
   "sorry: ifnone with an edge-sensitive path is not supported" in other cells of the kit's model
   file, so the logic bench could not read the file whole and annotate an SDF. Fix:
   benches/logic/run.tcl takes the modules of the three cells that the RTL uses (inv_1, nor2_1,
   dlygate4sd3_1, none with such a path) out of the kit's file into the run's folder.
27. **The logic bench counted 602 unknown phases that were 0 or 1.** Icarus 13 returns 1 for
   $isunknown of a concatenation of wires ({ph1, ph2}) whatever their values; single bits read
   right. Fix: the bench tests each phase alone. The runner also fails on any SDF error or warning
   of vvp, since an instance the SDF misses only shortens a delay (3.53 instead of 3.91 ns of dead
   time in a trial) and would still pass.
28. **The stock flow took out two of the four delay cells.** Global placement's remove_buffers
   removed 2 buffers in a run without protection (placement of the RTL alone): to the resizer a
   dlygate is a buffer. Fix: flow/keep.tcl makes the four dont_touch. Set before the power grid,
   it left them out of the grid's global_connect (ODB-0383, their supply pins unconnected), so it
   is set after the grid; set through CTS, the hold repair stopped (RSZ-3009, insert_buffer failed
   on drvr_pin xn2/Y, where its only load on the path was a dont_touch cell), so flow/unkeep.tcl
   lifts it before CTS. flow/report.tcl fails if any of the four is missing or changed in the
   routed block.
29. **The power grid failed on the smallest core.** The cells fit a 45 um core, where the stock
   grid's TopMetal1 straps (pitch 75.6 um, offset 13.6 um) stop it (PDN-0185). Fix: an 85 um core
   in a 120 um die.
30. **The routed block had no setup path at all.** The first constraints started the dead-time
   paths at the nor2 outputs; an internal startpoint ends every path that passes it, so no path
   from clk reached a port, and the worst setup slack read 1e39 (no constrained path). Fix: the
   dead-time paths start at the inputs of the first delay cells, on their own branch, and
   flow/report.tcl fails where a corner has no constrained path or a dead-time path is missing.
31. **The loop was cut twice.** OpenSTA breaks a combinational loop by itself while it levels the
   graph and does not count set_disable_timing there: with the cut declared at xn2/B, it also cut
   xn1 B to Y, and the rising-edge dead-time path was gone (standalone OpenSTA on a netlist of the
   same gates). Fix: the SDC cuts at xn1/B, the arc that its loop breaking takes in this netlist and
   where the rising-edge path ends anyway; flow/report.tcl fails if any other arc is disabled.
32. **The model's classic chopping lost 1.12% of gain, not the 1.35% of its equation.** The first
   model stepped every 100 ns and gave the preamplifier each port's voltage at the end of its step.
   A port that joins the sensor relaxes with rs (C_pin + C_in) = 177 ns, so the end-of-step samples
   miss about a quarter of the area under the recharge (1.12% at 100 ns, on a scratch parameter
   file of tt figures). Fix: the preamplifier sees each port's mean over the step,
   exact for the RC; the loss is then 1.355% at 100 ns and at 20 ns alike, and the model bench prints
   chop_error_pct within 0.002% of chop_error_eq_pct at every corner.
33. **Gm1's output resistance at full swing read -28.7 GOhm.** benches/blocks/model.sp first took it
   from c1p's current alone; at 0.5 V of swing Gm1's CMFB adds a common current that the
   differential drive does not cancel (as in failure 6). Fix: the differential current
   (i(c1p) - i(c1n))/2, for C1 too: 278.1 GOhm at 0.5 V against 387.3 GOhm at vcm (tt). The same deck
   then read 387.3 GOhm at vcm where the gm1 bench printed 382.439 GOhm, and the gm1 bench printed
   382.439 at tt, ss_hot and ss_cold alike: its outputs were held through 1 mOhm beside 1e15 Ohm, and
   rout's 2.6e-12 S sat at the solver's precision (without C1 the same bench read 418.9). With 1 Ohm
   (and with 1 kOhm) it reads 388.8 GOhm at tt and 350.8 at tt and 70 C, within 0.4% of model.sp at
   every corner; gm1_us moves by 3e-5 of its value. The model takes both resistances from model.sp.
34. **A 3.8 ms model run took 17 s in Icarus.** At a 10 ns step each step cost 44 us: tasks with real
   arguments cost about 3 us a call in vvp, and every step took eight exponentials. Fix: the port
   connection is a macro, the exponentials are computed once, and the step is 100 ns, which the exact
   RC nodes allow (gain 99.998512 at 10 ns against 99.998516 at 100 ns before failure 32's fix):
   1.2 s a run. Icarus 13 also matched a `case` on strings to the wrong item, so the parameter names
   are compared with `==`, and it has no unpacked array parameters.

35. **An off preamplifier unit still conducted.** A unit was first turned off at its tail and its
   load shares alone. Its gates stay on the ports, so with the outputs above the ports its channels
   joined the outputs to its floating sources: A spread over the four settings by 3.6% at ss_hot
   with an ideal bias, and by up to 24% (ff, 70 C, low power) with the output common mode at the
   1.72 V that the PTAT bias gives at 70 C (preamp block bench, schematic). Fix: a drain switch per
   unit and side in series with the drains, and a hold that ties an off unit's sources to vdd, so
   that every node of an off unit is driven and no operating point falls back to a transient one.
   The spread is then at most 0.008% (schematic) and 0.03-0.24% on the extracted cell at
   reltol 1e-3, 0.0006% at reltol 1e-6 (scratch runs of the block bench): solver noise. An off
   unit's channel is formed, so the port capacitance depends on the setting: 1.41 pF (k = 4),
   1.61 pF (k = 2) and 1.71 pF (k = 1) differential at tt; port swapping leaves the source-RC term
   at 2 rs Cin fck / (1 + T), a few thousandths of a percent.
36. **An NMOS drain switch cost A at ss_hot.** The first drain switches were NMOS with their gates at
   vdd. At ss, 70 C and 3.0 V the output common mode is 1.81 V, and the switch, its body at vss,
   barely conducts there: A read 15.44 at ss_hot against 15.80 at tt (extracted). Fix: PMOS drain
   switches, their gates at vss, en1b or en2b: 15.68 at ss_hot against 15.96 at tt (schematic);
   the rest of the difference is the bias cell's own temperature behaviour in moderate inversion.
37. **The settings cell lost its state without vddc.** With vddc off and the pins low both pull-downs
   of a shifter are off, and the low node floated: at ff, 0 C PMOS leakage lifted it to 1.09 V in
   2 s, and the drivers then drew about 134 uA from vdd (pwr block bench, a 10 s hold). Fix: a weak
   NMOS keeper (0.3/2 um) on each latch node; the flip point at ss_cold and 3.6 V moved from 0.81 to
   0.87 V of vddc. Row pwr_hold.
38. **The bias cell's bench reported a start time for a cell that never started.** It compared each
   start-up with its own final value, and on a copy without ibias printed 0.17 us. Fix: the bench
   compares against the operating point and fails when a run ends outside 5% of it.
39. **The fullscale bench stopped again after the release.** With the settings' preamplifier,
   fullscale at ss_cold stopped at 1.105 ms ("trouble with node ibias"), 5 us after Vhold's short
   steps ended, and at ff_cold at 1.315-1.325 ms. Short steps over 0.3 ms after the release let
   ss_cold run to its end (recovery 1.64 ms, on a copy of the sign-off deck), over 0.5 ms ff_cold
   too (recovery 1.22 ms); the bench takes 0.5 ms. Gm1 with 1.5 times longer sinks (a noise attempt) stopped ss_cold at 0.525 ms, 25 us
   into the overload, at the same time with corners every 0.2 us or 0.1 us; with the sinks as
   before the same deck runs to its end, so that attempt was taken back. The Vhold windows now live
   in benches/timing.tcl (hold_over, hold_release, hold_end).
40. **The powerup bench stopped in the vddc ramp.** With ibias arriving 50 us after vdd and vddc at
   62-67 us, ss_cold stopped at 65.9 us: the blocks were still coming up from their bias when the
   clock chain started. Fix: vddc 50 us after ibias (112-117 us); ss_hot then stopped at 115.7 us,
   in the ramp itself, and Vhold's short steps now start with the vddc ramp instead of after it:
   ss_hot runs to its end (start-up 1.79 ms, on a copy of the sign-off deck).

41. **The fullscale and powerup benches stopped with every step refused.** After the preamplifier's
   PMOS drain switches (failure 36), fullscale at ss_cold stopped 0.3 us after a p2-to-p1 edge in
   the recovery (1.0553 ms on the schematic netlists, 1.0753 ms with the extracted core), and
   powerup at tt, ff_cold and ss_hot stopped at 115.2-115.7 us, as the settings cell's latches flip
   in the vddc ramp, each time with the step cut to 1.25e-18 s and "trouble with node ibias"
   (ibias is only the first node that ngspice tests). The extraction is not the cause: the
   fullscale deck on the schematic netlists stops the same way, and so do copies with the
   extracted core stripped of all wiring capacitance, of its junction areas, or with its 66 load
   strips joined into their 8 chains. On copies of the stopping decks (from 1.0545 ms and from
   115.1 us, a few microseconds each) steps held short ran the failing windows through: a 50 ns
   maximum step in the fullscale window, 20 ns in the powerup one. There trtol 7, itl4 50,
   gmin 1e-12, rshunt 1e14, reltol 5e-4 and 2e-4 and trapezoidal integration did not help.
   Backward Euler (maxord 1) passed both windows, but then stopped fullscale at ff_cold on a clock
   edge (1.225 ms) and doubled the run time (1375-1449 s a fullscale run); reltol 1e-4 ran powerup
   through at three corners in 762-1077 s and did not finish ss_cold within signoff's 30 minutes.
   Fix: Vhold's corners every 20 ns for 1 us after each clock edge of the fullscale bench's
   release window, and through the powerup bench's ibias and vddc ramps and 5 us beyond each
   (benches/timing.tcl, fine_edge and fine_after): every corner of both benches then runs to its
   end at reltol 1e-3 (fullscale 513-566 s, powerup 357-920 s a run, eight started at once).

42. **The first CI run of the settings missed four project rows and failed two faults** (clean
   clone of 9e7ddc5, 2071 s). (a) The settings bench stopped 0.25 us after the first change of
   the pins (0.300246 ms), as the settings cell's latches flipped, like failure 41: 20 ns corners
   for 5 us after each change (fine_after) let it run through at tt (506 s). (b) In low power one
   of the 30 offset samples read -1.25 uV between the offset bench's two windows against +-1
   (offset_settled_mc_lp): the pairs' larger raw offset (1.8 mV parked, against 1.2 mV in the
   default) leaves more of the preset's error to settle, with the loop's time constant of about
   0.3 ms. The windows moved to 0.42-0.56 and 0.56-0.70 ms (seven whole periods each, the same
   run length): the same sample then reads -0.51 uV (a copy of its run). (c) cmfb_pm_k3 found
   no crossing at ff_cold: ngspice's own operating-point steps failed and its transient start
   left C1 at 0.06 V; and at ss_cold the loop gain above 100 Hz was numerical noise (phase
   margins of 68-91 degrees between settings that give the same loop), from the 1 F injection
   capacitor. Fix: 1 uF there, and a .nodeset for C1, the CMFB line and the preamplifier's
   outputs: all 16 runs converge without stepping and read 89.55-89.68 degrees in every setting.
   (d) fault_plain_chopping's layout put inp and inn on one channel track whose spans then
   overlapped, so the patched copy's extraction failed LVS (inp shorted to inn) and both of its
   faults counted as errors; the patch now gives inp a track of its own. The patched copy then
   builds (CI run of 9cd4de2), but its operating point parked in p2 does not converge at tt and
   ff_cold in low power (gain bench) and at ff_cold in low noise (model bench): gmin stepping,
   source stepping and the transient start all fail, with NaN on pop. Where it runs, gain_lp
   reads 94.14 (ss_hot) and 99.62 (ss_cold) and model_gain_ln -13.6 to +3.3%, far outside, but a
   run without a value is no catch: both faults stand in signoff/pending. (e) The run was over
   30 minutes: layout/merge_fingers.tcl now drops the rppd body nodes (above, "Drawn core and
   its extraction"), which took a quarter of each clock period's cost for nothing: the same
   offset run (lp, sample 10) read -20.1329 against -20.1359 uV in 63.5 s against 83.4 s.

## Clock-phase logic in the stock flow

Figures of `tclsh flow/run.tcl` (commit d1186fc), the routed block on OpenRCX parasitics:

| corner | dead time at the pins, rising / falling edge | worst setup slack | worst hold slack |
|---|---|---|---|
| slow (1.08 V, 125 C) | 7.61-8.86 / 7.63-8.87 ns | 0.628 ns | 0.711 ns |
| fast (1.32 V, -40 C) | 3.28-3.71 / 3.29-3.71 ns | 1.591 ns | 0.284 ns |

Without the rc, the 3 ns come from 24 dlygate4sd3_1 that the hold repair adds, 12 a path, 7 of
them between the two delay cells, where the drawn cell has its rc; the block has 34 cells in
499 um2, and detailed routing ends with no violation. The gates' spread between the corners (a
factor of about 2.3) leaves 0.63 ns of the 9.5 ns at the slow corner; the drawn cell, whose dead
time the rc sets, spans 3.9-7.5 ns over the analog corners (clock bench). The flow and its report
take about a minute on two threads (58-70 s over four runs, niced beside a CI run).

The SDC bounds the dead time itself, as a path from the first delay cell to the released gate,
and the lag of the phase that turns off separately (2 ns from clk), because a dead time counted
from clk does not fit both corners: its minimum would be 3 ns plus that lag, and the gates'
delays span a factor of about 2.35 between the fast and the slow Liberty (2.6 with the derate),
so any lag over 0.65 ns at the fast corner would push the slow corner past 9.5 ns.

## Sensitivity of the systematic offset to one-sided coupling

Offset bench at tt, no mismatch, schematic netlists with the first Gm2, with one capacitor from p1 to one preamp input
(scratch runs of the sign-off deck, outside CI):

| node | +1 fF | -1 fF |
|---|---|---|
| ap | +10.09 uV | -10.08 uV |
| an | -10.09 uV | +10.08 uV |
| bp | +10.31 uV | -10.31 uV |
| bn | -10.31 uV | +10.31 uV |

About 10 uV per fF sets the layout's budget: against the 5 uV given to the inmod's injection,
each phase line's coupling to ap and to an (and to bp and to bn) must match within 0.3 fF, and the
drawn inmod holds it within 0.0001 fF.

## Noise floor: attempts at 48 nV/rtHz

The floor was 54.6 nV/rtHz at ss_hot (first landing's CI run), 9% from the 60 limit; the target here
was 48 or less at every corner with idd at most 30 uA at tt. Noise bench, schematic unless noted:

| attempt | change | floor at ss_hot | other figures |
|---|---|---|---|
| 1 | preamp at 3 uA a device (tails 6:1), loads 8 x 122 um so that A stays 15.5 at tt | 49.8 nV/rtHz (front 45.5, back 20.2) | idd 24.2 uA at tt (tran, extracted core); bw 0.764 kHz at ss_hot |
| 2 | with 1: Gm2's mirrors 4/200 um cascoded, tails 24/48 um (failure 17) | 45.7 nV/rtHz (back 4.1) | density at 1 kHz 59.4 nV/rtHz against 91; 1.35 uV over 10 Hz to 773 Hz |
| - | with 2, on the branch before 1: 2/200 um mirrors, or tails at 68 nA | 50.85, 50.81 (with the old preamp) | rejected: less headroom, or 13% less linear Gm2 |

Attempt 2 meets the target at ss_hot, the worst corner; the floor at every corner is in the README.

## Noise floor in low noise: attempts at 35 and 30 nV/rtHz

The plan holds the low-noise setting (k = 4) to 35 nV/rtHz at every corner and 30 at tt, and the
setting between (k = 3) to 40. Noise bench, every figure an estimate from .noise with the
modulators parked; scratch copies of the sign-off configuration with the schematic preamplifier
(A 15.76 at tt) unless a line says otherwise:

| attempt | change | ln at tt | ln at ss_hot | k3 at ss_hot | kept |
|---|---|---|---|---|---|
| - | the first circuit with settings | 32.34 | 37.45 | 40.06 | |
| 1 | Gm1's sinks and CMFB diode stacks 1.5 times longer (less current noise at the same current) | 32.02 | 37.06 | 39.70 | no: the fullscale bench at ss_cold then stops at 0.525 ms (failure 39) |
| 2 | with 1, the divider unit halved to 22.5 kOhm, the plan's named way | 30.72 | 35.64 | 38.37 | no: misses both, and the 2.5 uA class-A pull-up of each buffer can then drive the divider only to full scale, not through the overload, unless each buffer takes 2 uA more (ln at 42 uA against 40) |
| 3 | with 1, every PMOS current source of Gm1 at L = 16 um (gm/ID down by about 1.4) | 31.41 | 36.36 | 39.04 | no: fullscale_settled read 0.033% at ss_hot (0.010-0.019% before) and ss_cold stopped at 1.035 ms |
| kept | A centred (load strips 127.5 um) and PMOS drain switches (failure 36), extracted preamp | 32.17 | 37.20 | 39.82 | yes: noise_k3 met |

In low noise at tt the preamplifier's sixteen input units give 21.3 nV/rtHz, its loads 4.1, the
divider's taps 12.8, Gm1 19.0 (its degeneration 9.4, the two tails 6.1 each, the two top sources 5.7
each, the sink stacks 7.8 a side), the inmod and the fbmod 4.2 each and the back end 2.8. The plan's
budget gives Gm1 11; its measured input noise, 0.30 uV/rtHz against the 0.25 of its first budget,
is the gap, and with attempts 1 to 3 together the estimate reaches 30.1 at tt and 35.1 at ss_hot,
still short. noise_ln and noise_ln_tt stay in signoff/pending; the specification's 60 nV/rtHz holds
in every setting.

## Preamplifier gain over corners: attempts at 15-18 V/V

The plan asks A = 15-18 at every corner. With a constant bias current the weak-inversion gm of
the pairs follows 1/T, and A spans a ratio near 1.22 over the corners against the 1.2 of the window
(preamp block bench, schematic; the extracted cell gives the same figures):

| attempt | sizes | A at tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|---|
| 1 (first landing) | 2 uA a device, loads 8 x 173 um | 15.50 | 14.77 | - | 18.24 |
| 2 | 3 uA a device, loads 8 x 115 um | 14.62 | 14.00 | 14.53 | 17.12 |
| 3 (kept) | 3 uA a device, loads 8 x 122 um | 15.48 | 14.79 | 15.39 | 18.11 |

No load length fits both ends with a constant bias. The constant-gm cell (odelia_gmbias) removes
the cause: the tails run at n UT ln(K) / Rb, so A becomes a ratio of rppd values, and the drawn
preamplifier reads A = 15.7-16.1 at the four corners (preamp_gain, every setting).

## Crossings

`make crossings` ran each block bench, the loop-gain benches and the closed-loop ac bench once, on
the schematic netlists, at the crossings beyond the locked corners (benches/crossings.toml):
fast and hot at 3.0 V (ff_hot_low), and each process against the opposite passive corner. Every
project and specification row that these benches carry is met there, except the plan's
preamplifier budget (stretch rows, listed with preamp_budget in signoff/pending) and the ac bench
at ss_cold_bcs, whose operating point failed (failure 21, mended; 1.198 kHz after the fix).

| figure | ff_hot_low | ss_cold_bcs | ss_hot_bcs | ff_cold_wcs | ff_hot_wcs |
|---|---|---|---|---|---|
| preamp A, V/V | 12.55 | 14.93 | 12.22 | 18.63 | 15.14 |
| preamp gm/ID, 1/V | 18.6 | 22.4 | 18.1 | 23.0 | 18.6 |
| divider ratio | 100 | 100 | 100 | 100 | 100 |
| Gm1, uS | 0.590 | 0.631 | 0.587 | 0.543 | 0.510 |
| Gm1 a1 | 3.6e5 | 4.5e5 | 4.5e5 | 4.0e5 | 3.1e5 |
| Gm1 range (rout >= 50 GOhm), +-V | 0.77 | 0.65 | 0.69 | 0.74 | 0.76 |
| Gm2, nS | 96.8 | 99.6 | 96.6 | 82.8 | 80.6 |
| Gm2 range, V | 0.45-2.65 | 0.37-2.42 | 0.47-2.55 | 0.36-3.13 | 0.45-3.26 |
| buffer GBW, kHz | 165 | 228 | 159 | 289 | 158 |
| buffer output range, V | 0.16-2.63 | 0.10-2.61 | 0.16-2.63 | 0.10-2.86 | 0.15-2.88 |
| dead time at the switch gates (both copies), ns | 5.01 | 5.92 | 6.02 | 5.86 | 6.20 |
| every phase line rail to rail | yes | yes | yes | yes | yes |
| buf_pm, deg | 111.2 | 117.8 | 110.2 | 133.7 | 122.4 |
| cmfb_pm, deg | 89.5 | 89.5 | 89.5 | 89.7 | 89.6 |
| gm2_pm, deg | 88.9 | 89.3 | 88.9 | 89.9 | 89.5 |
| -3 dB corner, kHz | 0.931 | 1.198 | 0.895 | 1.043 | 0.805 |

## Drawn core and its extraction

All figures in this section come from `signoff extract` and `signoff sim` on signoff/odelia_core.toml
(Magic extraction, capacitance only), except where a line names the schematic.

Wiring capacitance from each phase line of odelia_inmod, in fF:

| line | ap | an | bp | bn | inp | inn | fbp | fbn |
|---|---|---|---|---|---|---|---|---|
| p1 | 0.7674 | 0.7674 | 0.7670 | 0.7670 | 0.7963 | 0.7963 | 1.5436 | 1.5034 |
| p1b | 0.7153 | 0.7153 | 0.7152 | 0.7152 | 0.7229 | 0.7229 | 0.7807 | 0.7513 |
| p2 | 0.7161 | 0.7161 | 0.7160 | 0.7160 | 0.7311 | 0.7311 | 0.7825 | 0.7422 |
| p2b | 0.7149 | 0.7149 | 0.7148 | 0.7148 | 0.7224 | 0.7224 | 0.7797 | 0.7503 |

The mirror layout holds each phase line's coupling to ap and to an, to bp and to bn, and to inp
and to inn equal to within 0.0001 fF, against the 0.3 fF that 5 uV of systematic offset allows
(1 fF one-sided moves it by about 10 uV). fbp and fbn differ by up to 0.04 fF, since they cross
the axis on two tracks at different heights; charge there reaches the input through the taps'
5 kOhm, a tenth of the sensor's.

The extraction gives each net's junction area and perimeter to one or a few of its devices, and
not by device type: in odelia_inmod inn carries 45.5 um2 of NMOS and 20.4 um2 of PMOS junction and
its mirror partner inp 10.2 and 55.7 um2, with the same total. The mirror nets therefore get
unequal junction capacitance, which the layout does not have. That is most of inmod_charge: at
ff_cold it reads -0.108 fC per edge; with every junction area of the extracted odelia_inmod set
to 0 (the model then takes them from w), the same run gives 0.0015 fC (a separate run of the sign-off
deck, build/signoff). The schematic gives 1e-7 fC or less at every corner. -0.108 fC is about
0.5 uV of input offset (5 uV per fC).

The preamplifier drawn in four switched units (extraction of the current layout): its input nets
carry 189.3 fF of wiring each on port A (ap 189.33, an 189.31 fF) and 205.0 fF on port B (bp
205.05, bn 205.04 fF), most of it to the units' common sources through the gate poly over the
n-wells, which are twice as many as in the first drawing; pop and pon carry 53.96 and 53.83 fF, the
enable lines 71-85 fF each. The first drawing (one unit a side) gave the schematic's operating
points to every printed digit at all four corners; the extraction adds capacitance only.

Magic gives the body of each rppd strip a node of its own, joined to no device, which signoff ties
down through 1e15 Ohm: in the preamplifier drawn in four units that is 66 nodes holding 928.5 fF
of the cell's 2880.5 fF of wiring capacitance, 712.4 fF of it to vss and 211.2 fF between
neighbouring strips (read from the extraction of the current layout). The kit's rppd model
carries the body's capacitance to the substrate itself, so layout/merge_fingers.tcl drops these
nodes with their capacitors; only the coupling between strips, whose ends carry neighbouring
voltages of one load chain, is left out. The nodes cost the solver a quarter of each clock
period (failure 42).

## Cost of a clock period

Measured on a 0.2 ms run of the whole circuit at tt (10 clock periods, a step at 0.1 ms), one
ngspice thread, by the difference of two run lengths (about 9.5 s of each run is start-up):

| integration | maxstep | points per period | cost per period |
|---|---|---|---|
| gear, reltol 1e-4 | 200 ns | 560 | 4.0 s |
| gear, reltol 1e-4 | 1 us | 480 | 3.5 s |
| gear, reltol 1e-3 | 1 us | 195 | 1.4 s |

Most points fall within 300 ns of the clock edges (4649 of 5619 at 1e-4 and 200 ns). The period
means of the two ends of this table differ by 4 uV in 25 mV (0.016%) of output, 0.04 uV at the
input. The benches use gear, reltol 1e-3, maxstep 1 us.

## Random offset and the clock's duty

The phases follow clk's high and low times, so the front end's raw offset cancels only to
raw x (2D - 1). The accepted duty range is 49.5% to 50.5% high, and the random-offset budget
(3 sigma) takes a line for it:

| source | 3 sigma |
|---|---|
| inmod | 25 uV |
| Gm1 demodulators | 20 uV |
| rest | 10 uV |
| duty at the range limit: raw offset 3 sigma x 0.01 | 16 uV (raw offset 536 uV sigma over 30 samples, offset bench at tt) |
| rss | 37 uV, against 50 uV |

The offset bench runs at 49.5% high, so offset_mc carries the term, and its samples show it: the
sample with raw offset -1437 uV leaves +15.8 uV, one with +796 uV leaves -7.8 uV. CI's run of
2026-12-23 (commit 2430922, extracted core in the whole circuit, the bench started at the chopped
state as in failure 25) gives |mean| + 3 sigma = 17.1 uV over 30 samples (mean -0.33 uV, sigma
5.60 uV, samples -9.2 to +15.8 uV), each settled to within 0.47 uV between its two windows
(offset_settled_mc). The 18.1 uV of the run before (commit f8a7339, the bench preset at the parked
point and 1.2 ms long) still held a slice of the loop's ringing towards the chopped offset: sample
20 read 16.6 uV there and settles to 15.7 uV. The 30.4 uV of the first landing, and the 30.9 uV
over 29 samples once given here, came from an offset bench whose C1 still slewed to Gm2's offset
during its windows (failure 16); they are withdrawn.

## Length of each bench

| bench | simulated | runs in a sign-off | wall time of one run (CI, 8 cores shared) |
|---|---|---|---|
| tran | 3.8 ms (190 periods: preset, zero over 0.1-0.3 ms, a 2 mV step at 0.3 ms, 3.5 ms plateau) | 4 corners | 6.8-8.5 min |
| offset | 0.7 ms (35 periods: preset, windows 0.3-0.5 and 0.5-0.7 ms) | 4 corners + 30 mismatch samples at tt | 1.1-2.0 min |
| fullscale | 4.0 ms (200 periods: preset at +10 mV, 20 mV over 0.5-1.0 ms, -10 mV for 3 ms), short steps over 0.2 ms of it | 4 corners | 8.8-9.5 min (0.8 ms of short steps) |
| powerup | 3.0 ms (150 periods: power-up at +10 mV), short steps over 0.33 ms of it | 4 corners | 6.0-8.7 min |
| ac, noise | operating point and small signal | 4 corners each | seconds |
| bufpm, cmfbpm, gm2pm | operating point and AC | 4 corners each | seconds |
| clock | 62 us (3 periods) of the phase chain, two copies | 4 corners | about 10 s |
| preamp, div, gm1, gm1mm, gm2, buf | operating points and AC of one block; gm1mm and gm2 also 30 mismatch samples at tt | 4 corners each | seconds |
| model | the block benches preamp, gm1, gm2, div, buf and blocks/model.sp; the model in Icarus (3.8 ms twice, 50 ms of levels); the whole circuit from the preset at 0 and 2 mV, 0.3 ms each (30 periods in all) | 4 corners | 130-160 s, of it 77-91 s on transistors (niced, one run at a time, outside CI) |

The four long benches run at trtol 15 (failure 25). The fullscale bench's short steps (Vhold's
corners every 0.2 us, failure 22) first covered 0.4 ms after the overload began and 0.4 ms after
its release; from the preset start, 0.1 ms of each is enough: the four corners then run to their
end with the same figures (gain_fs_vv, recovery_ms and drift_pct equal to the fifth digit;
`signoff sim ... fullscale` at each corner, four at once, 470-533 s each).

`.ci/run` on a clean clone with an empty HOME took 1329 s (2026-12-23, commit 2430922): 1265 s for `signoff run signoff/odelia.toml`, 52 s for
odelia_core, the rest building. signoff starts the runs in the order of the rows, the
specification's first: the tran runs and the first offset samples start at once, the offset runs
are done at 10.3 min, and the fullscale and powerup runs, placed first among the project's rows,
start at 11.0-11.8 min and end by 20.5 min. The run before (commit f8a7339, 1.2 ms offset runs,
4.5 ms tran and 6.5 ms fullscale runs at trtol 7) took 3385 s. With the model bench (3.8-4.9 min
a corner), the logic bench (seconds) and the flow (1.5 min), all queued by the specification's
rows ahead of the project's, CI took 2332 s at commit 7a50668 and 1768 s at commit 4ecfd63
(2026-12-24, the fullscale bench's short steps cut to 0.2 ms): the same tran deck ran 12.1-18.8 min
in the first of these and 8.4-9.7 min in the second, against 6.8-8.5 min at 2430922, so the
machine's speed, not the benches, made most of the difference. At 4ecfd63 the fullscale and
powerup runs start at 13.8-17.0 min and the spec check ends at 27.9 min.


With the settings (CI run of 9cd4de2 on a clean clone, 2026-12-24, 8 cores, the rppd body nodes
dropped): .ci/run took 2226 s, of it the spec check 1544 s, the faults 578 s and odelia_core 86 s.
The spec check's runs took 199.6 CPU-minutes, read from each run folder's file times:

| bench | runs | CPU-minutes | one run |
|---|---|---|---|
| offset | 64 (4 corners, 30 samples in the default and 30 in low power) | 69.3 | 56-82 s |
| fullscale | 4 | 30.7 | 429-497 s |
| model | 8 (4 default, 4 in low noise) | 26.4 | 107-290 s |
| powerup | 4 | 21.1 | 283-364 s |
| tran | 4 | 20.0 | 286-312 s |
| gain | 12 (lp, ln, k3 at 4 corners) | 15.4 | 68-87 s |
| settings | 1 | 7.2 | 434 s |
| the rest (ac, noise, loop gains, block benches) | 200 or so | 9.5 | seconds |

200 CPU-minutes on 8 cores cannot end before 25 minutes, and the faults ran after the spec
check: fault_plain_chopping and fault_plain_chopping_model rebuild the extraction and run the gain
and model benches at four corners each (578 s). The first run of the settings (9e7ddc5) took
2071 s with the body nodes still in, the settings bench stopping early and the faults failing to
build. Not done yet: runs shortened further (the offset bench is the largest share and already
as short as its settling allows), and the faults' corners.
## Numerical check of the offset's tolerance

Offset bench of the first landing (C1 preset at vcm, before failure 16), mismatch sample 2 at tt
(seed 2), gear, gmin=1e-10, 1 us maximum step:
reltol 1e-3 gives offset_uv = 14.430 uV, reltol 1e-4 14.478 uV and reltol 1e-5 14.470 uV (813 s and
1802 s, niced beside other runs). 1e-4 and 1e-5 agree within 0.01 uV, and the benches' 1e-3 is
0.04 uV from 1e-5, inside the 1 uV of the settled-offset rows. These three runs were made on copies
of the sign-off run's deck (build/scratch), outside CI.
