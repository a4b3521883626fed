# ODELIA datasheet

ODELIA is a chopper-stabilised, port-swapping instrumentation amplifier with a closed-loop gain of
100. It amplifies the flow channel of a wearable spirometry chip, read from a thermopile flow
sensor, and holds its input offset without trim. It is built from IHP SG13G2 sg13_hv MOS devices,
rppd resistors, cap_cmim capacitors and a few sg13g2 standard cells for the clock phases.

## Design

A two-port preamplifier feeds a second-order Gm-C loop. Only the first integrator is chopped. The
input modulator ahead of the preamplifier and the two switch matrices of Gm1 enclose the input
modulator's switches, the preamplifier and Gm1, whose offset and flicker noise therefore leave at
the clock frequency and average out on C1. Gm2 and the output buffers are not chopped, and their
errors reach the input divided by the gain ahead of them.

The feedback does not return to a fixed input port. In each phase the input modulator trades the
preamplifier's two ports between the input and the feedback, so that both ports carry the input
and the feedback equally over a period. The gain error that the source resistance and the
port capacitance would give under plain chopping then cancels. The feedback divider is static, and
its taps are modulated after it. The loop follows "Design of a CMOS instrumentation amplifier with
programmable power consumption and noise" (master's thesis, University of Pisa, 2010/2011),
chapter 3, with the loop in section 3.2, the noise budget in section 3.3 and port swapping in
section 3.4.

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

The top level is the subcircuit `odelia` in spice/odelia.spice. Its cells are listed below with
the figures of their block benches at tt (CI run of 2026-12-24, commit 4ecfd63). Supply currents
are each cell's own, without the 1 uA reference it sinks from the bias cell.

| cell | function | at tt |
|---|---|---|
| odelia_inmod | input modulator with port swapping, eight CMOS pass gates S1 to S8 | worst switch 263 Ohm (extracted) |
| odelia_preamp | two-port preamplifier, PMOS pairs of 200/2 um at 3 uA a device in weak inversion, outputs summed on rppd loads | A = 15.5 V/V, 13.0 uA (extracted) |
| odelia_gm1 | first integrator, Gm1 between two switch matrices, common-mode feedback to vcm, C1 = 40 pF cap_cmim per side | 0.57 uS, DC gain a1 = 4.4e5, 1.20 uA |
| odelia_gm2 | second integrator, port A from C1 and port B from the outputs, C2 = 20 pF per side | 89.5 nS, 0.44 uA |
| odelia_buf (two) | two-stage Miller amplifier as a unity-gain follower | 198 kHz gain-bandwidth, 3.0 uA each |
| odelia_div | static feedback divider of equal rppd units, R2 = 11 units in series and R1/2 = 9 units in parallel per side, G = 1 + 2 R2/R1 | ratio 100.00, 497 kOhm per side |
| odelia_fbmod | feedback modulator on the divider's taps, four pass gates F1 to F4 | |
| odelia_nonov | non-overlapping two-phase generator on vddc, sg13g2 inv_1, nor2_1 and dlygate4sd3_1 | 5.2-5.3 ns dead time at ph1/ph2 |
| odelia_ls (two) | level shifters from vddc to vdd for the switch gates | 5.9 ns dead time at the switch gates |
| odelia_bias | ibias into an NMOS diode, copied 1:1 to each block | |

## Interface

The figures in this section come from the same CI run as the specification below, each with the
bench and netlist named beside it.

### Ports

| port | direction | domain | function |
|---|---|---|---|
| inp, inn | input | vdd | sensor input, common mode at vcm |
| outp, outn | output | vdd | differential output, 100 x (inp - inn), common mode at vcm |
| vcm | input | vdd | reference voltage, the sensor's midpoint and the middle node of the feedback divider (high impedance) |
| ibias | input | vdd | bias current into the pin |
| clk | input | vddc | chopping clock; high selects phase p1 |
| vdd | supply | | analog supply |
| vddc | supply | | core supply of the clock-phase gates |
| vss | ground | | common ground |

### Operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| vdd | 3.0 | 3.3 | 3.6 | V |
| vddc | 1.08 | 1.2 | 1.32 | V |
| temperature | 0 | 27 | 70 | C |
| vcm | | 1.5 | | V |
| ibias | | 1 | | uA |
| clk frequency | | 50 | | kHz |
| clk swing | | vddc | | |
| clk duty, share of the period high | 49.5 | 50 | 50.5 | % |
| source resistance, each side | | 50 | | kOhm |
| load capacitance, each output | | 5 | | pF |
| input, differential | -10 | | +10 | mV |

The duty range is part of the offset budget. The front end's raw offset cancels only to
raw x (2D - 1), where D is the share of the period spent high, and the offset bench runs at 49.5 %
high. Held high, clk parks every modulator in p1.

The feedback divider is inside the block and loads each output with about 497 kOhm to vcm
(445-551 kOhm over the passive corners, divider block bench, schematic) besides the external 5 pF.
At +-10 mV of input each output swings +-0.5 V about 1.5 V, and the output common mode is
1.502-1.503 V (tran bench, whole circuit). Each buffer follows its input to within 10 mV from
0.15 V to 2.61 V at every corner (buffer block bench, schematic).

The benches feed each input through its 50 kOhm with 2 pF at the pin for the sensor's lead and the
bond pad, and drive the clock through 1 kOhm with 5 ns edges. Every figure below holds for this
setting.

### Supply current

| supply | figure | condition | source |
|---|---|---|---|
| vdd | 26.05-26.34 uA | every corner, -10 mV input, whole clock periods, ibias included | fullscale bench, whole circuit |
| vddc | 0.035-0.052 uA | every corner, the clock chain with 0.4 pF on each phase line | clock bench, schematic |

The vdd current at tt, against its limit, is the idd row of the specification.

### Power-up

vdd comes first. Until vddc arrives, both level shifters hold their phase lines at vdd, so every
switch conducts, and the loop starts from there once the clock runs. The powerup bench (whole
circuit) raises vdd, ibias and vcm from 0 V over 10 us and vddc 50 us later, with +10 mV at the
input. The startup row gives the time from vddc until the output has settled to 0.5 % of its
final value.

### Overload

The fullscale bench (whole circuit) holds 20 mV, twice the full scale, for 0.5 ms. By the end of it
the outputs reach 2.44-2.52 V and 0.51-0.63 V. The overload_recovery row gives the time from the
release to -10 mV until the output is back within 0.5 % of its final value.

## Specification

Every figure in this section comes from the CI run of 2026-12-24 at commit 4ecfd63, one run of
`.ci/run` on a clean clone with `signoff run signoff/odelia.toml` (1698 s) and
`signoff run signoff/odelia_core.toml` (56 s). Its tables are build/signoff/odelia/spec/table.md
and values.csv, and build/signoff/odelia_core/spec/ for the drawn core. The first ends in
SIGNOFF PASS; the second in SIGNOFF OPEN, with preamp_gain, out of reach, in signoff/pending.

The four corners, each with its passive corner, are these.

| corner | process | vdd | vddc | temp | res, cap, hbt |
|---|---|---|---|---|---|
| tt | tt | 3.3 V | 1.2 V | 27 C | typical |
| ss_hot | ss | 3.0 V | 1.08 V | 70 C | wcs |
| ff_cold | ff | 3.6 V | 1.32 V | 0 C | bcs |
| ss_cold | ss | 3.0 V | 1.08 V | 0 C | wcs |

The netlist column names what was simulated.

| netlist | what |
|---|---|
| whole circuit | spice/odelia.spice over the extracted odelia_inmod and odelia_preamp (Magic, capacitance only, parallel fingers merged) and the schematic netlists of every other cell, with estimated wire loads |
| schematic | the schematic netlists of the cells in the bench |
| extracted | the cell's extracted netlist alone |
| model | the real-number model of the whole circuit |
| RTL, routed logic | the clock-phase logic in SystemVerilog, and its routed layout |

signoff's own table labels the rows of signoff/odelia.toml "on the schematic", after the
configuration's `schematic` key. The cell netlists written into each run (cells.spice) show
odelia_inmod and odelia_preamp taken from their extraction wherever a bench uses them.

"Worst" is the figure nearest its limit, at the corner named. Rows with 30 samples are mismatch
runs with fixed seeds at tt. A stretch row is printed and gates nothing.

### Locked rows (signoff/odelia.limits.toml)

| row | quantity | limit | worst | at | over corners | netlist | run |
|---|---|---|---|---|---|---|---|
| function_tt | closed-loop gain at typical, chopping | 95-105 V/V | 100.023 V/V | tt | | whole circuit | 4ecfd63 |
| function | closed-loop gain at every corner, chopping | 95-105 V/V | 100.026 V/V | ss_hot | 100.023-100.026 | whole circuit | 4ecfd63 |
| gain | closed-loop gain, 2 mV step, 50 kOhm per side | 99.7-100.3 V/V | 100.026 V/V | ss_hot | 100.023-100.026 | whole circuit | 4ecfd63 |
| offset_mc | residual input offset, \|mean\| + 3 sigma, 30 samples, clk 49.5 % high | +-50 uV | 17.1 uV | tt | samples -9.2 to +15.8 uV | whole circuit | 4ecfd63 |
| offset_sys | systematic residual input offset | +-15 uV | 0.111 uV | ff_cold | 0.003-0.111 | whole circuit | 4ecfd63 |
| noise | input noise floor, source excluded, estimate from .noise with the modulators parked | <= 60 nV/rtHz | 45.7 nV/rtHz | ss_hot | 34.8-45.7 | whole circuit | 4ecfd63 |
| bw | -3 dB corner, modulators parked | 0.7-1.4 kHz | 0.777 kHz | ss_hot | 0.777-1.253 | whole circuit | 4ecfd63 |
| settle | 2 mV step to 0.5 %, period-averaged output | <= 3 ms | 1.44 ms | ss_hot | 0.90-1.44 | whole circuit | 4ecfd63 |
| limit_cycle | peak-to-peak of the period means over the last 1 ms, share of the step | <= 0.1 % | 0.0092 % | ss_cold | 0.0001-0.0092 | whole circuit | 4ecfd63 |
| idd | vdd current, whole periods, 3.3 V | <= 40 uA | 26.2 uA | tt | | whole circuit | 4ecfd63 |
| buf_pm | phase margin of each output buffer, divider and 5 pF | >= 60 deg | 119.3 deg | ff_cold | 119.3-131.9 | schematic | 4ecfd63 |
| gm2_pm | phase margin of Gm2's local loop through both buffers | >= 60 deg | 89.3 deg | ff_cold | 89.3-89.9 | schematic | 4ecfd63 |
| cmfb_pm | phase margin of Gm1's common-mode loop, loaded by C1 | >= 45 deg | 89.6 deg | ff_cold | 89.6-89.7 | schematic of Gm1, extracted preamplifier | 4ecfd63 |
| model_gain | model against transistors on closed-loop gain | +-0.2 % | -0.016 % | ff_cold | -0.016 to -0.010 | model and whole circuit | 4ecfd63 |
| logic_bench | failed checks of the clock-phase logic's self-checking bench | 0 | 0 | | 2108 checks | RTL on the kit's cell models | 4ecfd63 |
| logic_reset | outputs unknown after reset | 0 | 0 | | 24 samples | RTL on the kit's cell models | 4ecfd63 |
| flow_setup | worst setup slack, slow and fast corners, 5 % derate | >= 0 ns | 0.628 ns | slow | 0.628 (slow), 1.591 (fast) | routed logic | 4ecfd63 |
| flow_hold | worst hold slack, slow and fast corners, 5 % derate | >= 0 ns | 0.284 ns | fast | 0.711 (slow), 0.284 (fast) | routed logic | 4ecfd63 |
| flow_drc | routing violations | 0 | 0 | | | routed logic | 4ecfd63 |
| nonlin (stretch) | nonlinearity over +-10 mV, share of full scale | <= 0.05 % | 4.0e-5 % | ss_hot | 2.8e-5 to 4.0e-5 | model | 4ecfd63 |
| ripple (stretch) | chopper ripple at the output, peak | <= 1 mV | 0.0017 mV | ss_hot | 0.0010-0.0017 | whole circuit | 4ecfd63 |

### Project rows (signoff/odelia.toml)

| row | quantity | limit | worst | at | over corners | netlist | run |
|---|---|---|---|---|---|---|---|
| fullscale_gain | (output at +10 mV - output at -10 mV) / 20 mV | 99.7-100.3 V/V | 100.026 V/V | ss_cold | 100.020-100.026 | whole circuit | 4ecfd63 |
| overload_recovery | from the release of 20 mV held 0.5 ms to 0.5 % of the -10 mV output | <= 3 ms | 1.92 ms | ss_cold | 1.22-1.92 | whole circuit | 4ecfd63 |
| startup | from vddc to 0.5 % of the +10 mV output | <= 3 ms | 1.78 ms | ss_hot | 1.22-1.78 | whole circuit | 4ecfd63 |
| fullscale_settled | last two 0.2 ms windows of each plateau agree | <= 0.05 % | 0.019 % | ss_cold | 0.010-0.019 | whole circuit | 4ecfd63 |
| startup_settled | the same on the powerup bench's plateau | <= 0.05 % | 0.021 % | ss_hot | 0.0001-0.021 | whole circuit | 4ecfd63 |
| ls_cross_dead | dead time at the switch gates, vdd 3.6 V with the corner's vddc | >= 2 ns | 4.52 ns | ff_cold | 4.52-7.87 | schematic | 4ecfd63 |
| clock_switching | every phase line swings rail to rail (1 = yes) | 1 | 1 | every corner | | schematic | 4ecfd63 |
| clock_dead | dead time at the switch gates, both edges | >= 2 ns | 4.52 ns | ff_cold | 4.52-7.87 | schematic | 4ecfd63 |
| nonov_dead_min | dead time at ph1/ph2, least | >= 3 ns | 3.92 ns | ff_cold | 3.92-7.35 | schematic | 4ecfd63 |
| nonov_dead_max | dead time at ph1/ph2, most | <= 10 ns | 7.51 ns | ss_cold | 4.04-7.51 | schematic | 4ecfd63 |
| offset_settled | the offset bench's two windows agree | +-1 uV | 0.011 uV | ff_cold | -0.009 to +0.011 | whole circuit | 4ecfd63 |
| offset_settled_mc | the same for every mismatch sample | +-1 uV | -0.47 uV | tt, sample 12 | -0.47 to +0.43 | whole circuit | 4ecfd63 |
| tran_zero_settled | the tran bench's zero reading, its two halves agree | +-1 uV | 0.037 uV | ff_cold | -0.009 to +0.037 | whole circuit | 4ecfd63 |
| preamp_gain (stretch) | preamplifier gain A | 15-18 V/V | 14.79 V/V, missed | ss_hot | 14.79-18.11 | extracted | 4ecfd63 |
| preamp_gmid (stretch) | gm/ID of a preamplifier input device | >= 20 /V | 18.1 /V, missed | ss_hot | 18.1-23.0 | extracted | 4ecfd63 |
| div_ratio | divider ratio 1/beta, the model's beta | 99.9-100.1 V/V | 100.00 V/V | every corner | | schematic | 4ecfd63 |
| gm1_loop_gain (stretch) | Gm1's DC gain a1 = 2 Gm1 Rout1 | >= 3e4 | 3.9e5 | ss_hot | 3.9e5-4.5e5 | schematic | 4ecfd63 |
| gm1_chopped_offset (stretch) | Gm1's offset after its two matrices, \|mean\| + 3 sigma, 30 samples | +-300 uV | 11.7 uV | tt | | schematic | 4ecfd63 |
| buf_gbw (stretch) | output buffer gain-bandwidth | >= 100 kHz | 149 kHz | ss_hot | 149-258 | schematic | 4ecfd63 |
| gm2_offset (stretch) | Gm2's input offset a side, mean +- 3 sigma, 30 samples | +-10 mV | -6.5 to +6.0 mV | tt | | schematic | 4ecfd63 |
| gm2_gm (stretch) | Gm2 | 76-102 nS | 99.8 nS | ff_cold | 80.5-99.8 | schematic | 4ecfd63 |
| gm2_out_lo (stretch) | lowest common level with gmd within 10 % | <= 0.9 V | 0.47 V | ss_hot | 0.36-0.47 | schematic | 4ecfd63 |
| gm2_out_hi (stretch) | highest common level with gmd within 10 % | >= 2.1 V | 2.43 V | ss_cold | 2.43-3.12 | schematic | 4ecfd63 |

The preamplifier's gain and gm/ID miss the plan's window at ss_hot and ss_cold. With a constant
bias current the weak-inversion gm follows 1/T, and no load length fits both ends (three attempts
in doc/design-notes.md). Every specification row that depends on A is met.

### Drawn core (signoff/odelia_core.toml)

Each drawn cell is judged alone on its extracted netlist (Magic, capacitance only). The inmod bench
takes its phases from the schematic netlists of odelia_nonov and odelia_ls.

| row | quantity | limit | worst | at | over corners | netlist | run |
|---|---|---|---|---|---|---|---|
| drc | design rules, odelia_inmod and odelia_preamp | 0 errors | 0 | | | layout | 4ecfd63 |
| lvs | layout against schematic, both cells | match | match | | | layout | 4ecfd63 |
| preamp_gain | preamplifier gain A, ports at vcm, 0.5 pF per output | 15-18 V/V | 14.79 V/V, missed | ss_hot | 14.79-18.11 | extracted | 4ecfd63 |
| inmod_ron | worst on-resistance of the eight switches, nodes at 1.5 V | <= 500 Ohm | 475 Ohm | ss_hot | 177-475 | extracted | 4ecfd63 |
| inmod_charge | net differential charge into the 50 kOhm sources per clock edge | +-1 fC | -0.109 fC | ff_cold | -0.109 to +0.021 | extracted | 4ecfd63 |

The cells' areas are 1810 um2 (odelia_inmod) and 11363 um2 (odelia_preamp).

## Curves

The plots are made by `make plots RUN=DIR` from the run folder of a `signoff run
signoff/odelia.toml` (by default build/signoff/odelia). doc/plots/prep.tcl reads the run's tables
and logs into build/plots, and the gnuplot scripts in doc/plots/ draw from those alone. A missing
table stops the target. The five plots below were made from the CI run of 2026-12-24, commit
4ecfd63, and are committed with their generator.

### Input noise

![input noise density against frequency](noise.png)

Input-referred noise density against frequency at each corner, up to the -3 dB corner of the
closed-loop gain in the same analysis (772-1251 Hz), with its rms integral from 10 Hz to that
corner in the key. Whole circuit, noise bench. ngspice has no periodic noise analysis, so this is
an estimate from .noise with the modulators parked in p1. meas/noise.tcl composes it as chopping
would. The chopped front end (inmod, preamplifier, Gm1, divider, fbmod and their bias) counts with
its density at 50 kHz, and the back end (Gm2, the buffers, their bias and Gm1's cascodes) counts
whole at each frequency, both divided by the closed-loop gain there. The source's own noise is
excluded. The density at 1 kHz is 39.4-59.4 nV/rtHz, and the integral
1.24-1.34 uV rms. The rise towards the corner comes from the back end, whose noise at the input
grows with frequency as the first integrator's gain falls.

### Step response

![2 mV step, period-averaged output](step.png)

The tran bench's 2 mV input step at each corner, as means of v(outp, outn) over whole clock
periods, with each corner's settling time in the key. Whole circuit. The lower half shows the
same means against the 0.5 % band of the settle row, taken from the mean over the last 1 ms.

### Offset

![residual input offset of 30 mismatch samples at tt](offset.png)

Residual input offset of the 30 mismatch samples of the offset bench at tt, with the clock 49.5 %
high, in bins of 2 uV. Whole circuit. The dashed lines mark mean +- 3 sigma and the solid lines
the +-50 uV limit of offset_mc. The mean is -0.33 uV and the sigma 5.60 uV.

### Overload and recovery

![overload and recovery, period-averaged output](overload.png)

The fullscale bench at each corner, as period means of v(outp, outn). The input is +10 mV from the
chopped loop's state, 20 mV over 0.5-1.0 ms (shaded) and -10 mV after. Whole circuit. The key
gives each corner's recovery time, from the release to the 0.5 % band about the -10 mV output,
which the lower half shows. The gain between the two plateaus is the fullscale_gain row.

### Gain over the input range

![closed-loop gain over the +-10 mV range](gain.png)

Closed-loop gain between neighbouring input levels 2 mV apart over +-10 mV, from the real-number
model (model/odelia.sv) with the parameters that the model bench took from the block benches at
each corner, against the transistors' spot checks: the model bench's own check and the gain row's
2 mV step (both at 0-2 mV), and the fullscale_gain row over +-10 mV (drawn at 0). Within +-10 mV
the model bends only by Gm1's output resistance falling with the swing (nonlin 2.8e-5 to 4.0e-5 %
of full scale). The transistors read 0.01-0.03 % above the model, which holds no charge injection
or dead time, inside the +-0.2 % of model_gain.

### Drawn core

![odelia_inmod](odelia_inmod.png)

odelia_inmod, drawn by layout/core.tcl. The eight pass gates stand in eight columns mirrored about
the differential axis, in the order S6 S2 S7 S3 | S4 S8 S1 S5, so that ap, an, bp, bn, inp and inn
each stay on one side and map onto their partners. In the extraction of the CI run the wiring
couples each phase line to ap and to an, and to bp and to bn, equally to within 0.0001 fF
(0.71-0.77 fF each).

![odelia_preamp](odelia_preamp.png)

odelia_preamp, drawn by layout/core.tcl. Each input device is split into two halves in two rows,
A1 B1 A2 B2 over B2 A2 B1 A1, so that all four devices share one centroid, with dummies at the row
ends. The tails alternate about the bias diode, and the sixteen load units lie side by side in
the order P N N P between two dummy units.

Both pictures were made by `make pictures` from a layout built by layout/core.tcl, outside the CI
run.
