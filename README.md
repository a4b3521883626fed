# ODELIA

ODELIA is a chopper-stabilised, port-swapping instrumentation amplifier with a closed-loop gain of
100, for the flow channel of a wearable spirometry chip. It reads a thermopile flow sensor of
50 kOhm per side with at most 50 uV of input-referred offset and no trim, in IHP SG13G2 sg13_hv MOS
at 3.0-3.6 V and 0-70 C. A two-port preamplifier feeds a second-order Gm-C loop, with chopping on the
first integrator only; the feedback trades input and feedback ports every phase, so the gain error
that the source resistance and the port capacitance make under plain chopping cancels. The gain is
set by equal rppd units, the integrators use cap_cmim, and the non-overlapping clock phases come
from a few sg13g2 standard cells inside the transistor netlist. Its reference manual, with the
interface, every row of the specification and the curves, is [doc/datasheet.md](doc/datasheet.md).

```
 inp -50k-+---------+ ap,an +--------+ pop,pon +-----------+ c1p,c1n +----------+ c2p,c2n +-----+ outp,outn
 inn -50k-| inmod   |------>| preamp |-------->| Gm1 + C1  |-------->| Gm2 + C2 |-------->| buf |--+--> 5 pF each
          | port    | bp,bn | two    |         | 2 chopped |  port A | per side |         | x 2 |  |
 fbp,fbn->| swapping|------>| ports  |         | matrices, |         | port B <-+---------+-----+--+
          +---------+       +--------+         | CMFB->vcm |         +----------+  (straight)     |
      ^                                        +-----------+                                      |
      +-- fbmod (swaps tp, tn) <-- tp,tn -- div (static): outp -R2- tp -R1/2- vcm -R1/2- tn -R2- outn
 clk (vddc) -> nonov (sg13g2 gates) -> ph1, ph2 -> 2 level shifters -> p1, p1b, p2, p2b (vdd swing)
 ibias (1 uA) -> bias -> every block's current
```

| phase (clk) | inmod ap, an | inmod bp, bn | fbmod fbp, fbn | Gm1 matrices | preamp sum |
|---|---|---|---|---|---|
| p1 (high) | inp, inn | fbn, fbp | tp, tn | straight | +A(vin - beta vout) |
| p2 (low) | fbn, fbp | inn, inp | tn, tp | crossed | -A(vin - beta vout) |

Interface: vdd 3.0-3.6 V; vddc 1.08-1.32 V (the standard cells); vcm 1.5 V, the sensor's midpoint and
the divider's middle node (high impedance); ibias 1 uA into the ibias pin; clk 50 kHz at vddc swing,
**duty 49.5% to 50.5% high** (the front end's raw offset cancels only to raw x (2D - 1)); clk held
high parks every modulator in p1. Top subcircuit: `spice/odelia.spice`, ports
`inp inn outp outn vcm ibias clk vdd vddc vss`. At power-up vdd comes first; until vddc arrives
both level shifters hold their phase lines at vdd, so every switch conducts, and the loop starts
from there when the clock runs.

Bench conventions: the source is 50 kOhm per side with 2 pF at each input pin (the sensor's lead
and the bond pad); the clock comes through 1 kOhm with 5 ns edges; each output carries 5 pF; the
schematic netlists carry estimated wire loads. The benches run ngspice with gear integration,
reltol 1e-3, trtol 15, gmin 1e-10 and a 1 us maximum step, and write every clock edge and supply
ramp as an explicit PWL with corners inside it; the fullscale and powerup benches add breakpoints
every 0.2 us where the loop runs far from its state (start, overload, release): the kit's PSP103
model has no Newton voltage limiting, and a step taken far across a moving input let Newton run
away (doc/design-notes.md, failure 22). The tran, offset and fullscale benches start at the chopped
loop's state (benches/preset.inc): the loop is solved parked in each phase, C1 and C2 start with
the outputs at the two phases' mean weighted by the clock's duty, and the clock starts in the
middle of p1. Each transient bench's timing (steps, windows, length, the clock's duty) lives in
benches/timing.tcl, which both the decks (through the includes that benches/clock_pwl.tcl writes
into build/clk) and the scripts in meas/ read.

## Results

Every figure below comes from one run of `.ci/run` on a clean clone (`signoff run
signoff/odelia.toml`, 2026-12-24, commit 4ecfd63; its table: build/signoff/odelia/spec/table.md),
which ends SIGNOFF PASS for odelia.
The whole circuit is spice/odelia.spice over the **extracted** odelia_inmod and odelia_preamp (Magic,
capacitance only, fingers merged: build/extracted/merged) and the **schematic** netlists of every
other cell (build/xschem, with estimated wire loads). Corners: tt (3.3 V, 27 C), ss_hot (3.0 V,
70 C), ff_cold (3.6 V, 0 C) and ss_cold (3.0 V, 0 C), each with its vddc and its passive corner.
"Worst" is the figure nearest its limit, at the corner named.

| row | limit | worst | corner | range over corners | status |
|---|---|---|---|---|---|
| function_tt: main function at typical | 95-105 V/V | 100.023 V/V | tt | - | met |
| function: main function, every corner | 95-105 V/V | 100.026 V/V | ss_hot | 100.023-100.026 | met |
| gain: closed-loop gain, 50 kOhm per side | 99.7-100.3 V/V | 100.026 V/V | ss_hot | 100.023-100.026 | met |
| offset_mc: \|mean\| + 3 sigma, 30 samples at tt, clk 49.5% high | +-50 uV | 17.1 uV | tt | samples -9.2 to +15.8 uV | met |
| offset_sys: systematic offset, extracted core | +-15 uV | 0.111 uV | ff_cold | 0.0028-0.111 | met |
| noise: input floor, estimate from .noise, modulators parked | <= 60 nV/rtHz | 45.7 nV/rtHz | ss_hot | 34.8-45.7 | met (an estimate) |
| bw: -3 dB corner, modulators parked | 0.7-1.4 kHz | 0.777 kHz | ss_hot | 0.777-1.253 | met |
| settle: 2 mV step to 0.5%, period-averaged | <= 3 ms | 1.44 ms | ss_hot | 0.90-1.44 | met |
| limit_cycle: peak-to-peak of period means, last 1 ms | <= 0.1 % | 0.0092 % | ss_cold | 0.0001-0.0092 | met |
| idd: vdd current, whole periods (ibias included) | <= 40 uA | 26.2 uA | tt | - | met |
| buf_pm: output buffer, divider + 5 pF | >= 60 deg | 119.3 deg | ff_cold | 119.3-131.9 | met |
| gm2_pm: Gm2's local loop through both buffers | >= 60 deg | 89.3 deg | ff_cold | 89.3-89.9 | met |
| cmfb_pm: Gm1's common-mode loop, C1 | >= 45 deg | 89.6 deg | ff_cold | 89.6-89.7 | met |
| ripple (stretch): chopper ripple at the output, peak | <= 1 mV | 0.0017 mV | ss_hot | 0.0010-0.0017 | met |
| nonlin (stretch): +-10 mV, from the model | <= 0.05 % | 3.95e-5 % | ss_hot | 2.77e-5 to 3.95e-5 | met |
| model_gain: model against transistors | +-0.2 % | -0.0164 % | ff_cold | -0.0164 to -0.0099 | met |
| logic_bench: the RTL's Icarus bench, failed checks | 0 | 0 | - | - | met |
| logic_reset: outputs unknown after power-up and with clk held | 0 | 0 | - | - | met |
| flow_setup: worst setup slack, stock OpenROAD flow, slow and fast, 5% derate | >= 0 ns | 0.628 ns | slow | 0.628 (slow), 1.591 (fast) | met |
| flow_hold: worst hold slack, the same | >= 0 ns | 0.284 ns | fast | 0.711 (slow), 0.284 (fast) | met |
| flow_drc: routing violations after detailed routing | 0 | 0 | - | - | met |
| fullscale_gain (project): (out at +10 mV - out at -10 mV) / 20 mV | 99.7-100.3 V/V | 100.026 V/V | ss_cold | 100.020-100.026 | met |
| overload_recovery (project): 20 mV held 0.5 ms, to 0.5% of the -10 mV output | <= 3 ms | 1.92 ms | ss_cold | 1.22-1.92 | met |
| startup (project): from vddc (50 us after vdd) to 0.5% of the +10 mV output | <= 3 ms | 1.78 ms | ss_hot | 1.22-1.78 | met |
| fullscale_settled (project): last two 0.2 ms windows of each plateau agree | <= 0.05 % | 0.019 % | ss_cold | 0.010-0.019 | met |
| startup_settled (project): the same, the powerup bench's plateau | <= 0.05 % | 0.021 % | ss_hot | 0.0001-0.021 | met |
| ls_cross_dead (project): dead time, vdd 3.6 V with the corner's vddc | >= 2 ns | 4.52 ns | ff_cold | 4.52-7.87 | met |
| clock_dead (project): dead time at the switch gates | >= 2 ns | 4.52 ns | ff_cold | 4.52-7.87 | met |
| nonov_dead_min / max (project): dead time at ph1/ph2 | 3-10 ns | 3.92 / 7.51 ns | ff_cold / ss_cold | 3.92-7.51 | met |
| clock_switching (project): every phase line swings rail to rail | 1 | 1 | all | - | met |
| offset_settled (project): the offset bench's two windows agree | +-1 uV | 0.011 uV | ff_cold | every corner within 0.012 uV | met |
| offset_settled_mc (project): the same, every mismatch sample | +-1 uV | -0.47 uV | tt | -0.47 to +0.43 uV | met |
| tran_zero_settled (project): the tran bench's zero reading, its two halves agree | +-1 uV | 0.037 uV | ff_cold | -0.009 to +0.037 uV | met |
| div_ratio (project): divider ratio 1/beta | 99.9-100.1 V/V | 100.00 V/V | all | 100.00 | met |

At tt the tran bench also prints the output common mode, vocm_v = 1.502 V, and the divider taps,
tap_uv = 2000.05 uV with tap_step_uv = 0.044 uV between the halves of a period: the divider is
static across the swaps (a divider flipping with the phases would step by 4000 uV). The noise bench
prints the composed input density at 1 kHz, 46.7 nV/rtHz at tt and 59.4 at ss_hot, and its
integral from 10 Hz to f3dB, 1.24-1.34 uV over the corners. In the overload the outputs reach
2.44-2.52 V and 0.51-0.63 V (fullscale bench). The block benches (benches/blocks/, stretch rows
that gate nothing) print over the corners: preamp A 14.79-18.11 V/V and gm/ID 18.1-23.0 /V, outside
the plan's 15-18 and 20 at ss_hot and ss_cold (listed in signoff/pending); Gm1's a1 3.9e5-4.5e5
against 3e4 and its chopped offset 11.7 uV (|mean| + 3 sigma, 30 samples, against 300 uV); Gm2
80.5-99.8 nS with 6.5 mV of offset a side (3 sigma); buffer GBW 149-258 kHz against 100 kHz;
divider ratio 100.00, now a gating row (div_ratio). The logic and flow benches have no analog
corner and run once, under tt. The model's rows compare the model (model/odelia.sv) with a short run
of the whole circuit on transistors at each corner (below).

## Real-number model

model/odelia.sv is the loop in real-number SystemVerilog for Icarus, with the IP's ports (inp inn
outp outn vcm ibias clk vdd vddc vss; clk is logic, the others real). inp and inn carry the sensor's
open-circuit voltages, and the sensor's resistance and the pins' capacitance are parameters, so
that the source RC is in the model. Each block is one equation, stepped every 100 ns: the input and
feedback modulators join each port to a pin or a tap by the phase table above, sharing charge as a
switch closes and recharging the port through rs or the tap's resistance (exactly at any step); the
preamplifier's A for each port; Gm1 and its demodulator onto C1, with an output conductance that
grows with the swing; Gm2 onto C2; the buffers' pole and swing; the divider's beta. With SWAP = 0
the same model chops classically (port A on the sensor, port B on the taps, both turned over).
model/loop.tcl holds the loop's equations (w0, Q, f3dB, loop gain, static output, source-RC terms)
and reads and writes the parameter file; tests/model.test checks them with known answers, pins
f3dB = sqrt(2) beta A Gm1 / (pi C1) against the ac bench at tt, and makes the model and the reader
fail on a missing or garbled file.

The model bench (bench model, `make model CORNER=tt`, benches/model.tcl) runs at its corner the block
benches preamp, gm1, gm2, div and buf and benches/blocks/model.sp (C1 and C2 with their loads, Gm1's
output resistance at vcm and at 0.5 V of swing, the port capacitance, the taps' resistance), writes
odelia_params.txt, runs the model on the tran bench's stimulus (gain_vv) and over +-10 mV in 2 mV
levels (nonlin_pct), and runs the whole circuit on transistors (benches/model.sp) from the preset
at 0 and 2 mV for 0.3 ms each, the mean over 0.2-0.3 ms (tr_gain_vv); agree_pct is the model's gain
against that. It also writes model_gain.csv, the gain between neighbouring levels with the
transistor check, for the datasheet. Parameters at tt:

| parameter | tt | from |
|---|---|---|
| A, ports A and B | 15.475 V/V | preamp.sp (extracted preamp) |
| Gm1, range | 0.5691 uS, +-1.2 V (the sweep's end) | gm1.sp |
| Rout1 at vcm, at 0.5 V of swing | 387.3, 278.1 GOhm | model.sp |
| C1, C2 per side | 40.05, 20.03 pF | model.sp |
| Gm2, Rout2, range | 89.48 nS, 21.47 GOhm, 0.40-2.82 V | gm2.sp |
| beta | 0.0100 | div.sp |
| buffer GBW, swing | 198 kHz, 0.12-2.74 V | buf.sp |
| port capacitance per pin, A and B | 1.324, 1.332 pF | model.sp (extracted inmod and preamp) |
| tap resistance | 4.92 kOhm | model.sp |
| rs, pin capacitance | 50 kOhm, 2.05 pF | benches/tran.sp with the pin's wire |

Figures of the CI run of commit 4ecfd63, equal to those of the model bench's first runs outside CI
(commit 5d54779), which the cost column comes from (model: model/odelia.sv; transistors:
spice/odelia.spice over the extracted inmod and preamp and the schematic netlists):

| corner | gain_vv, model | tr_gain_vv, transistors | agree_pct | nonlin_pct, model | classic chopping, model / equation | cost of the bench |
|---|---|---|---|---|---|---|
| tt | 99.99854 | 100.01272 | -0.0142 % | 2.79e-5 % | -1.194 / -1.193 % | 137 s (transistors 77 s) |
| ss_hot | 99.99980 | 100.00965 | -0.0099 % | 3.95e-5 % | -1.144 / -1.143 % | 132 s (78 s) |
| ff_cold | 99.99853 | 100.01490 | -0.0164 % | 2.77e-5 % | -1.233 / -1.231 % | 156 s (91 s) |
| ss_cold | 99.99849 | 100.01119 | -0.0127 % | 3.24e-5 % | -1.223 / -1.221 % | 154 s (80 s) |

The model's gain is 1/beta less the static error 1/(1 + T), T = A 2 Gm1 Rout1 beta = 5.8e4-7.8e4;
at ss_hot its reading on the tran stimulus still carries 1.5e-5 of ringing, the slowest corner's.
The transistors read 0.010-0.016% higher: they start from the parked loop's point and move towards
the chopped loop's gain (the tran bench's 100.023-100.026 V/V after 3.5 ms) by 0.006-0.008% between
their two windows. Port swapping leaves 2 rs Cin fck / (1 + T), about 1e-7, of the source RC's
error; classic chopping in the same model loses 1.14-1.23%, as 4 fck (rs Cin_A - r_tap Cin_B) gives.
The model's only curvature within +-10 mV is Gm1's output conductance rising with the swing; the
equation of it gives the same nonlinearity (2.7e-5 to 3.2e-5%). The model settles a 2 mV step to
0.5% in 0.92-1.44 ms, against the tran bench's 0.90-1.44 ms. The model holds no charge injection,
dead time, offset or noise.

fault_circuit_model (tests/faults/div_unit_missing.patch) leaves out one of the nine parallel units of
R1/2 on the p side of odelia_div: div_ratio reads 94.18 at every corner (`signoff run ... --only
=spec` limited to div_ratio on the patched copy, against 100.00 on the clean tree), and the model
bench on the patched copy at tt gives gain_vv 94.178 against 94.194 on transistors.

## Drawn core

The input modulator and the preamplifier are drawn by layout/core.tcl, a Magic script that places
the kit's device generators and draws the wires between them (`make layout`; the GDS goes into
build/layout, and EXTBlock is added over the rppd loads, which Magic leaves out).

odelia_inmod puts its eight pass gates in eight columns mirrored about the differential axis, in the
order S6 S2 S7 S3 | S4 S8 S1 S5, so that ap, an, bp, bn, inp and inn each stay on one side and each
maps onto its partner. Each column holds a PMOS row (dummy, switch, dummy) over an NMOS row. The
phase lines run across the whole width above and below the rows and are joined at both ends; the
port nets run in the channel between the rows. Only fbp and fbn cross the axis, on two tracks of
full width. odelia_preamp splits each input device into two halves in two rows,
A1 B1 A2 B2 over B2 A2 B1 A1, so that each pair is a cross-coupled quad and all four devices share
one centroid, with a dummy at each row end and each half in its own n-well at its pair's common
source. The tails alternate A and B about the bias diode (6:6:1, dummies at the ends), and the
sixteen load units lie side by side in the order P N N P repeated, between two dummy units.

![odelia_inmod](doc/odelia_inmod.png)
![odelia_preamp](doc/odelia_preamp.png)

signoff/odelia_core.toml judges each cell alone on its extracted netlist (Magic, capacitance only)
at the four corners: DRC zero, LVS match, and the rows below, from the block benches
benches/blocks/preamp.sp and benches/blocks/inmod.sp.

| row | limit | tt | ss_hot | ff_cold | ss_cold | status |
|---|---|---|---|---|---|---|
| preamp_gain: preamplifier gain A | 15-18 V/V | 15.48 | 14.79 | 15.39 | 18.11 | missed at ss_hot and ss_cold (signoff/pending) |
| inmod_ron: worst switch on-resistance, nodes at 1.5 V | <= 500 Ohm | 263 | 475 | 177 | 388 | met |
| inmod_charge: net differential charge into the 50 kOhm sources, per clock edge | +-1 fC | -0.002 | 0.003 | -0.108 | 0.025 | met |

The extracted wiring couples each phase line to ap and to an, and to bp and to bn, equally to
within 0.0001 fF (0.72-0.77 fF each). The charge figure comes mostly from the extraction's junction
areas, which Magic assigns per net and not per device type (doc/design-notes.md). The fault
fault_layout (tests/faults/crossed_phases.patch) crosses one switch's phase pair in the script, and
LVS catches it.

## Clock-phase logic

rtl/odelia_nonov.sv is the cell odelia_nonov as synthesisable SystemVerilog, gate for gate and with
the schematic's instance names: an inv_1, two nor2_1 and, in each feedback path, two
dlygate4sd3_1. A phase rises only after the other phase has fallen and passed through its delay.
The rc between each pair of delay cells has no digital counterpart; the RTL leaves a plain net.

| port | direction | what |
|---|---|---|
| clk | in | 50 kHz clock at vddc swing, duty 49.5-50.5% high; held high it parks the block in ph1 |
| ph1 | out | high while clk is high, from a dead time after clk rises until clk falls |
| ph2 | out | high while clk is low, from a dead time after clk falls until clk rises |

The supplies (vddc, vss) are implicit. **Logic bench** (`make logic`, benches/logic/): Icarus runs
the RTL on the kit's own models of the three cells with an SDF of delays near the typical Liberty
and 3 ns for each rc, the least dead time of the specification. nonov_tb clocks 50 periods at each
of 50%, 49.5% and 50.5% high, then holds clk high and low for 1 ms each, and checks at every phase
edge that the phases never overlap and are never unknown, and in every half period that each
phase changed once, follows clk, and waited at least the 3 ns (at most 10 ns) after the other fell:
2108 checks, failures = 0, dead time 3.91 ns on both edges. nonov_reset_tb powers up three copies,
with clk low, high and unknown for the first 50 ns, and samples the outputs after 100 ns and after
1 ms with clk held at each level: unknowns = 0 of 24 samples. fault_logic
(tests/faults/ph2_skips_delay.patch) lets ph2's gate read ph1 instead of its delayed copy; the
bench then counts 150 failures, one dead time of 0.15 ns at each falling edge (`signoff run
signoff/odelia.toml --only faults`, d1186fc; CI's run of 4ecfd63 catches it too).

**Flow** (`make flow`, flow/): the kit's stock OpenROAD flow scripts ($FLOW_HOME, platform
ihp-sg13g2) take the RTL through detailed routing in build/flow, with CORNERS = slow fast
(1.08 V 125 C, 1.32 V -40 C) and a 5% derate; flow/report.tcl then times the routed block on
OpenRCX parasitics. flow/odelia_nonov.sdc times clk as data against a virtual clock, cuts the
latch's loop at xn1/B, lets the phase that turns off follow clk within 2 ns, and holds each
dead-time path, from a delay cell's input to the pin where it releases the other gate, within
3-9.5 ns. The flow's hold repair builds the missing rc from 24 more dlygate4sd3_1 (34 cells,
499 um2): dead time at the pins 3.28-3.71 ns at the fast corner and 7.61-8.87 ns at the slow one.
setup_ns = 0.628 (slow), hold_ns = 0.284 (fast), violations = 0; the flow and its report took 68 s
on two threads (d1186fc, niced beside a CI run); the CI run of 4ecfd63 gives the same figures.

## Commands

    make            # netlists and the extracted core, then the whole circuit at typical: gain,
                    # settling, supply current (tran, about 7 minutes) and the residual offset (offset)
    make test       # what CI runs before sign-off: every netlist from its schematic, the tcltest suite
    make sim BENCH=tran CORNER=tt    # one bench at one corner
    make model CORNER=tt             # the model against the transistors at one corner (about 2.5 minutes)
    make layout     # the drawn core, build/layout/odelia_inmod.gds and odelia_preamp.gds
    make extracted  # Magic's extraction of the drawn core, fingers merged, for the whole circuit
    make pictures   # doc/odelia_inmod.png and doc/odelia_preamp.png from the built layout
    make crossings  # block and loop-gain benches at the crossings beyond the corners, outside CI
    make logic      # the clock-phase RTL's Icarus benches: failures, unknowns (seconds)
    make flow       # the stock OpenROAD flow on the clock-phase RTL: slacks, violations (about a minute)
    make plots RUN=build/signoff/odelia  # the datasheet's plots in doc/ from a sign-off run's tables

`make plots` draws the datasheet's plots outside CI with the gnuplot scripts in doc/plots/ from the
tables of the run folder RUN, and installs Debian's gnuplot-nox first if gnuplot is missing.

`.ci/run` builds everything from source (netlists, clocks, layout and its extraction), runs
`make test`, then `signoff run` on each configuration in signoff/, and prints signoff/pending and
each configuration's wall time: 1768 s in all on this machine's 8 cores (2026-12-24, commit
4ecfd63), most of it the transient runs of the whole circuit (doc/design-notes.md, "Length of each
bench").

The project needs **signoff**, the machine's sign-off command, with ngspice, xschem, tclsh, Magic,
KLayout (its Python module in `$PYTHON_EXE`) and the IHP SG13G2 kit under `$PDK_ROOT`; the logic
bench needs Icarus Verilog 13 (iverilog, vvp), and the flow bench Yosys, OpenROAD and the
OpenROAD flow scripts under `$FLOW_HOME`. signoff judges
every row of the specification (signoff/odelia.limits.toml, a locked copy) on the benches in
signoff/odelia.toml. Its last line is the verdict: only **SIGNOFF PASS** is signed off; SIGNOFF OPEN
means that every item that failed is listed, with its reason, in signoff/pending.

## Repository

| path | what |
|---|---|
| xschem/ | the leaf cells, one xschem schematic and symbol each, sizes with their reasons beside the devices |
| spice/odelia.spice | the hand-written top level and the estimated wire loads between blocks |
| benches/ | whole-circuit ngspice decks (tran, offset, fullscale, powerup, ac, noise, loop-gain benches; model.sp, the model bench's transistor check); model.tcl, the model bench; preset.inc, the start at the chopped loop's state; timing.tcl, each transient bench's timing; clock_pwl.tcl writes each bench's timing, clock and sources into build/clk; benches/blocks/ the block benches (model.sp: the model's figures that the others do not print); crossings.toml the corners of `make crossings` |
| model/ | odelia.sv (the real-number model), odelia_tb.sv (its stimulus bench), loop.tcl (the loop's equations and the parameter file) |
| meas/ | Tcl measurement: whole-period means, settling, limit cycle, ripple, full scale, power-up, noise composition |
| layout/ | core.tcl (the Magic script of the drawn core), extblock.py (EXTBlock over the rppd), merge_fingers.tcl (parallel fingers of the extraction merged), png.py (the pictures) |
| rtl/ | odelia_nonov.sv, the clock-phase logic |
| flow/ | run.tcl (the stock OpenROAD flow and its figures), config.mk, odelia_nonov.sdc, report.tcl (timing of the routed block), the flow's hooks |
| tests/ | tcltest cases of meas/, layout/merge_fingers.tcl, benches/logic/run.tcl, flow/run.tcl, doc/plots/prep.tcl and the model's equations and parameter file (`tclsh tests/all.tcl`; model.test and logic.test need Icarus), inputs in tests/cases/, listed misses in misses.txt; tests/faults/ the planted faults |
| signoff/ | odelia.toml (the sign-off configuration), odelia.limits.toml (locked), odelia_core.toml (the drawn core, kind analog), pending |
| doc/ | datasheet.md (the reference manual), design-notes.md (failures with causes and fixes, recorded attempts, simulation cost), design_review.rst (the review table), plots/ (the scripts of `make plots`), the plots and the pictures of the drawn cells |

The reference for the loop, the noise budget, port swapping and the blocks is "Design of a CMOS
instrumentation amplifier with programmable power consumption and noise" (M. Bertini, master's
thesis, University of Pisa, 2010/2011, in Italian), chapter 3.
