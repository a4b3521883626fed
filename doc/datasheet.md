# ODELIA datasheet

ODELIA is a chopper-stabilised, port-swapping instrumentation amplifier with a closed-loop gain of
100. It amplifies the flow channel of a wearable spirometry chip, read from a thermopile flow
sensor, and holds its input offset without trim. Two static pins choose one of four power and
noise settings. It is built from IHP SG13G2 sg13_hv MOS devices, rppd resistors, cap_cmim
capacitors and a few sg13g2 standard cells for the clock phases.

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
          | port    | bp,bn | k of 4 |         | 2 chopped |  port A | per side |         | x 2 |  |
 fbp,fbn->| swapping|------>| units  |         | matrices, |         | port B <-+---------+-----+--+
          +---------+       +--------+         | CMFB->vcm |         +----------+  (straight)     |
      ^                       ^    ^           +-----------+                                      |
      |                       |    +-- en1, en1b, en2, en2b <- pwr (level shifters) <- pwr0, pwr1 (vddc)
      |                       +------- ib_pre <- gmbias (constant gm, rppd Rb) <- started from ibias
      +-- fbmod (swaps tp, tn) <-- tp,tn -- div (static): outp -R2- tp -R1/2- vcm -R1/2- tn -R2- outn
 clk (vddc) -> nonov (sg13g2 gates) -> ph1, ph2 -> 2 level shifters -> p1, p1b, p2, p2b (vdd swing)
 ibias (1 uA) -> bias -> Gm1, Gm2, buffers
```

| phase (clk) | inmod ap, an | inmod bp, bn | fbmod fbp, fbn | Gm1 matrices | preamp sum |
|---|---|---|---|---|---|
| p1 (high) | inp, inn | fbn, fbp | tp, tn | straight | +A(vin - beta vout) |
| p2 (low) | fbn, fbp | inn, inp | tn, tp | crossed | -A(vin - beta vout) |

The top level is the subcircuit `odelia` in spice/odelia.spice. Its cells are listed below with
the figures of their block benches at tt, default setting (the lines of the preamplifier,
odelia_gmbias and odelia_pwr from the CI run of commit 9cd4de2, the others from that of commit
4ecfd63, cells that the settings did not change). Supply currents
are each cell's own, without the 1 uA reference it sinks from the bias cell.

| cell | function | at tt |
|---|---|---|
| odelia_inmod | input modulator with port swapping, eight CMOS pass gates S1 to S8 | worst switch 263 Ohm (extracted) |
| odelia_preamp | two-port preamplifier in four switched units (k on), each unit's PMOS devices 100/2 um at 1.5 uA in weak inversion, outputs summed on rppd loads, tails mirrored from odelia_gmbias | A = 16.0 V/V, 12.4 uA (extracted) |
| odelia_gm1 | first integrator, Gm1 between two switch matrices, common-mode feedback to vcm, C1 = 40 pF cap_cmim per side | 0.57 uS, DC gain a1 = 4.4e5, 1.20 uA |
| odelia_gm2 | second integrator, port A from C1 and port B from the outputs, C2 = 20 pF per side | 89.5 nS, 0.44 uA |
| odelia_buf (two) | two-stage Miller amplifier as a unity-gain follower | 198 kHz gain-bandwidth, 3.0 uA each |
| odelia_div | static feedback divider of equal rppd units, R2 = 11 units in series and R1/2 = 9 units in parallel per side, G = 1 + 2 R2/R1 | ratio 100.00, 497 kOhm per side |
| odelia_fbmod | feedback modulator on the divider's taps, four pass gates F1 to F4 | |
| odelia_nonov | non-overlapping two-phase generator on vddc, sg13g2 inv_1, nor2_1 and dlygate4sd3_1 | 5.2-5.3 ns dead time at ph1/ph2 |
| odelia_ls (two) | level shifters from vddc to vdd for the switch gates | 5.9 ns dead time at the switch gates |
| odelia_bias | ibias into an NMOS diode, copied 1:1 to Gm1, Gm2 and the buffers | |
| odelia_gmbias | constant-gm cell (weak-inversion pair of area ratio K, rppd Rb), started from the ibias mirror, the preamplifier's unit current | 0.375 uA, its branches 1.22 uA |
| odelia_pwr | static level shifters of pwr0 and pwr1 from vddc to vdd, with keepers, both polarities of each enable | at most 0.016 nA when still (every corner) |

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
| pwr0, pwr1 | input | vddc | static setting pins, k = 2 - pwr0 + 2 pwr1 preamplifier units on (Settings) |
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
| vdd | 23.86-26.80 uA | every corner, default setting, -10 mV input, whole clock periods, ibias included (CI run of 9cd4de2) | fullscale bench, whole circuit |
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
the outputs reach 2.44-2.52 V and 0.50-0.65 V (CI run of 9cd4de2). The overload_recovery row gives the time from the
release to -10 mV until the output is back within 0.5 % of its final value.

## Settings

Two static pins at vddc level, pwr1 and pwr0, choose one of four power and noise settings. They act
on the preamplifier alone, which carries about half of the supply current and most of the noise.
Its input devices, tails and loads are built from four equal units, and k of them are on:

| pwr1 | pwr0 | k | setting | current per input device | load per side |
|---|---|---|---|---|---|
| 0 | 0 | 2 | default | 2 Iu' | RL0 |
| 0 | 1 | 1 | low power (lp) | Iu' | 2 RL0 |
| 1 | 0 | 4 | low noise (ln) | 4 Iu' | RL0/2 |
| 1 | 1 | 3 | k3 | 3 Iu' | 2 RL0/3 |

Iu' is the current of one unit's input device, half of a unit's tail, which mirrors 8 times the
bias cell's unit current; RL0 is two units' load shares in parallel.

k = 2 - pwr0 + 2 pwr1, so the pins need no decoding: pwr0 turns unit 2 off, pwr1 turns units 3
and 4 on. odelia_pwr shifts each pin to vdd (a static latch with keepers, no current when still)
and gives both polarities of each enable. A unit that is off has its tail open, its sources held
at vdd, its drain switches open and its load share opened at the vss end, so that each active
device keeps one current density and A, the output common mode and the loop's bandwidth are the
same in every setting. An off unit's input gates stay on the ports, so the port capacitance
depends a little on the setting; port swapping cancels the source-RC term that this would move.
The pins may change while the amplifier runs (settings_recovery) and while vddc is absent: each
latch holds a known state without vddc and takes the pins' setting when vddc comes (pwr_known,
pwr_hold).

The preamplifier's tail units are mirrored from odelia_gmbias, a constant-gm cell whose unit
current is n UT ln(K) / Rb: a device at the same current density has gm = ln(K)/Rb, so A is a ratio
of rppd values, flat over process and temperature. The cell starts from the ibias mirror and its
start-up path is off once it runs (gmbias rows).

Per setting, from the CI run of commit 9cd4de2 (whole circuit: the noise bench's floor, the ac
bench's -3 dB corner and the gain bench's supply current; the noise figure is
10 log10(1 + floor^2 / (4 k T 100 kOhm)) for the sensor's 100 kOhm, computed here from each
corner's floor at its temperature):

| setting | floor tt / ss_hot / ff_cold / ss_cold, nV/rtHz | noise figure, 100 kOhm source, dB | density at 1 kHz, tt | idd at tt | -3 dB corner, kHz |
|---|---|---|---|---|---|
| default | 38.8 / 44.6 / 34.6 / 39.0 | 2.80 / 3.12 / 2.54 / 3.03 | 46.2 nV/rtHz | 26.23 uA | 1.034 / 0.821 / 1.294 / 0.896 |
| lp | 49.4 / 56.6 / 44.2 / 49.6 | 3.93 / 4.30 / 3.61 / 4.20 | 55.5 nV/rtHz | 20.23 uA | 1.035 / 0.821 / 1.295 / 0.896 |
| ln | 32.2 / 37.2 / 28.6 / 32.5 | 2.11 / 2.38 / 1.88 / 2.30 | 40.8 nV/rtHz | 38.22 uA | 1.034 / 0.821 / 1.293 / 0.895 |
| k3 | 34.5 / 39.8 / 30.7 / 34.8 | 2.35 / 2.64 / 2.11 / 2.56 | 42.7 nV/rtHz | 32.23 uA | 1.034 / 0.821 / 1.293 / 0.895 |

The gain is 100.010-100.017 V/V in lp, ln and k3 at every corner (gain bench, 2 mV from the preset)
and 100.025-100.028 V/V in the default (tran bench); the preamplifier's A differs between settings
by at most 0.027% (preamp_spread). Low power keeps the specification's 60 nV/rtHz at 56.6 (ss_hot);
low noise misses the plan's own 35 nV/rtHz at ss_hot (37.2) and 30 at tt (32.2), with Gm1's
current sources above their budget (doc/design-notes.md, "Noise floor in low noise"; listed in
signoff/pending). A change of setting while chopping at tt (default, ln, lp, default) leaves the
output within 0.5% throughout (settings_recovery 0 ms, largest deviation 0.0085%), with no limit
cycle (0.00027%). In lp the 30 offset samples give mean +- 3 sigma of -28.0 to +25.7 uV
(offset_mc_lp, against +-50).

![input noise in each setting at tt](noise_settings.png)

Input noise density at tt in each setting, composed as the Input noise curve below (CI run of
9cd4de2, whole circuit, noise bench), with each setting's floor and rms integral in the key.

## Specification

Every figure in this section comes from the CI run of 2026-12-24 at commit 9cd4de2, one run of
`.ci/run` on a clean clone with `signoff run signoff/odelia.toml` (2123 s, of it the spec check
1544 s and the faults 578 s) and `signoff run signoff/odelia_core.toml` (86 s). Its tables are
build/signoff/odelia/spec/table.md and values.csv, and build/signoff/odelia_core/spec/ for the
drawn core. odelia_core ended in SIGNOFF PASS. odelia's spec check ended OPEN on noise_ln and
noise_ln_tt alone, and its verdict was FAIL on the two plain-chopping faults, whose patched copy
does not run at every corner; they now stand in signoff/pending.

The four corners, each with its passive corner, are these.

| corner | process | vdd | vddc | temp | res, cap, hbt |
|---|---|---|---|---|---|
| tt | tt | 3.3 V | 1.2 V | 27 C | typical |
| ss_hot | ss | 3.0 V | 1.08 V | 70 C | wcs |
| ff_cold | ff | 3.6 V | 1.32 V | 0 C | bcs |
| ss_cold | ss | 3.0 V | 1.08 V | 0 C | wcs |

The benches simulate these netlists.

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

| row | quantity | limit | worst | at | over corners | run |
|---|---|---|---|---|---|---|
| function_tt | Main function at typical, transistors, chopping | 95-105 V/V | 100.025 V/V | tt | | 9cd4de2 |
| function | Main function at every corner, transistors, chopping | 95-105 V/V | 100.028 V/V | ff_cold | 100.025 to 100.028 | 9cd4de2 |
| gain | Closed-loop gain 100 V/V within 0.3%, 50 kOhm source per side, transistors | 99.7-100.3 V/V | 100.028 V/V | ff_cold | 100.025 to 100.028 | 9cd4de2 |
| offset_mc | Residual input offset, no trim, /mean/ + 3 sigma, fixed-seed mismatch run at typical | +-50 uV | -18.2271 uV | tt, 3sigma of 30 samples | -18.2271 to 17.0506 | 9cd4de2 |
| offset_sys | Systematic residual input offset, no trim, extracted core in the whole circuit | +-15 uV | 0.0575145 uV | ff_cold | 0.0026941 to 0.0575145 | 9cd4de2 |
| noise | Input noise floor, amplifier alone, source noise excluded; an estimate from .noise with the modulators parked | <= 60 nV/rtHz | 44.608 nV/rtHz | ss_hot | 34.596 to 44.608 | 9cd4de2 |
| bw | -3 dB corner, transistors, modulators parked | 0.7-1.4 kHz | 1.29371 kHz | ff_cold | 0.820715 to 1.29371 | 9cd4de2 |
| settle | 2 mV input step settles within 0.5% of its final value, period-averaged output, transistors | <= 3 ms | 1.42 ms | ss_hot | 0.9 to 1.42 | 9cd4de2 |
| limit_cycle | No limit cycle: peak-to-peak of the period-averaged output over the last 1 ms of the step's plateau, share of the step's final value | <= 0.1 % | 0.00932 % | ss_cold | 0.00012 to 0.00932 | 9cd4de2 |
| idd | Supply current from vdd, averaged over whole clock periods, typical, 3.3 V | <= 40 uA | 26.2312 uA | tt | | 9cd4de2 |
| buf_pm | Phase margin of each unity-gain output buffer, loaded by the feedback divider and 5 pF | >= 60 deg | 119.275 deg | ff_cold | 119.275 to 131.851 | 9cd4de2 |
| gm2_pm | Phase margin of Gm2's local loop through both output buffers, which holds the output common mode | >= 60 deg | 89.2978 deg | ff_cold | 89.2978 to 89.8732 | 9cd4de2 |
| cmfb_pm | Phase margin of the common-mode feedback loop of Gm1, loaded by C1 | >= 45 deg | 89.5505 deg | ff_cold | 89.5505 to 89.6843 | 9cd4de2 |
| model_gain | Model against transistors on closed-loop gain, parameters from block benches at the same corner | +-0.2 % | -0.01966 % | ff_cold | -0.01966 to -0.011 | 9cd4de2 |
| logic_bench | Self-checking bench of the clock-phase logic: failed checks | <= 0 | 0 | tt | | 9cd4de2 |
| logic_reset | Reset test of the clock-phase logic: outputs unknown after reset | <= 0 | 0 | tt | | 9cd4de2 |
| flow_setup | Worst setup slack of the routed clock-phase logic, slow and fast corners, 5% derate | >= 0 ns | 0.628 ns | tt | | 9cd4de2 |
| flow_hold | Worst hold slack of the routed clock-phase logic, slow and fast corners, 5% derate | >= 0 ns | 0.284 ns | tt | | 9cd4de2 |
| flow_drc | Routing violations of the clock-phase logic | <= 0 | 0 | tt | | 9cd4de2 |
| nonlin (stretch) | Nonlinearity over +-10 mV input, share of full scale, from the model | <= 0.05 % | 4e-05 % | ss_hot | 2.688e-05 to 4e-05 | 9cd4de2 |
| ripple (stretch) | Chopper ripple at the output, peak, transistors | <= 1 mV | 0.00151 mV | ss_hot | 0.00089 to 0.00151 | 9cd4de2 |

offset_mc gives the two ends of mean +- 3 sigma over the 30 samples (mean -0.59 uV). The rows of
the logic and the flow have no analog corner and run once (listed under tt).

### Project rows (signoff/odelia.toml)

Rows with a setting's suffix (lp, ln, k3) run in that setting; the others in the default.

| row | quantity | limit | worst | at | over corners | run |
|---|---|---|---|---|---|---|
| startup | From vddc, 50 us after vdd, ibias and vcm rise from 0 V, to within 0.5% of the +10 mV output | <= 3 ms | 1.768 ms | ss_hot | 1.208 to 1.768 | 9cd4de2 |
| settings_recovery | After each change of setting while chopping, back within 0.5% of the segment's settled output, period means | <= 3 ms | 0 ms | tt | | 9cd4de2 |
| settings_cycle | No limit cycle after a change of setting: peak-to-peak of the period means over each segment's last 0.5 ms | <= 0.1 % | 0.00027 % | tt | | 9cd4de2 |
| settings_settled | Each segment of the settings bench settled: its last two 0.2 ms windows agree | <= 0.05 % | 0.0001 % | tt | | 9cd4de2 |
| fullscale_gain | Gain at full scale, (output at +10 mV - output at -10 mV) / 20 mV, period means | 99.7-100.3 V/V | 100.028 V/V | ss_cold | 100.022 to 100.028 | 9cd4de2 |
| overload_recovery | From the release of a 20 mV overload held 0.5 ms to within 0.5% of the -10 mV output | <= 3 ms | 1.74 ms | ss_hot | 1.2 to 1.74 | 9cd4de2 |
| fullscale_settled | Both plateaus of the fullscale bench settled: means over their last two 0.2 ms windows agree | <= 0.05 % | 0.01691 % | ss_hot | 0.01107 to 0.01691 | 9cd4de2 |
| startup_settled | The powerup bench's +10 mV plateau settled: means over its last two 0.2 ms windows agree | <= 0.05 % | 0.02595 % | ss_hot | 8e-05 to 0.02595 | 9cd4de2 |
| gmbias_startup | From the start of the ibias ramp, 50 us after vdd, until the constant-gm cell's unit current stays within 5% of its final value | <= 50 us | 8.189 us | ss_cold | 7.377 to 8.189 | 9cd4de2 |
| gain_lp | Closed-loop gain in low power (k = 1), 50 kOhm per side, from the preset at 0 and 2 mV | 99.7-100.3 V/V | 100.017 V/V | ff_cold | 100.01 to 100.017 | 9cd4de2 |
| gain_ln | Closed-loop gain in low noise (k = 4) | 99.7-100.3 V/V | 100.017 V/V | ff_cold | 100.01 to 100.017 | 9cd4de2 |
| gain_k3 | Closed-loop gain in the setting between (k = 3) | 99.7-100.3 V/V | 100.017 V/V | ff_cold | 100.01 to 100.017 | 9cd4de2 |
| function_lp | Main function in low power | 95-105 V/V | 100.017 V/V | ff_cold | 100.01 to 100.017 | 9cd4de2 |
| function_ln | Main function in low noise | 95-105 V/V | 100.017 V/V | ff_cold | 100.01 to 100.017 | 9cd4de2 |
| function_k3 | Main function in the setting between | 95-105 V/V | 100.017 V/V | ff_cold | 100.01 to 100.017 | 9cd4de2 |
| gain_settled_lp | The gain bench settled in low power: the gain over 0.2-0.3 ms less that over 0.1-0.2 ms | +-0.05 % | 0.00907 % | ff_cold | 0.0072 to 0.00907 | 9cd4de2 |
| gain_settled_ln | The gain bench settled in low noise | +-0.05 % | 0.00905 % | ff_cold | 0.0072 to 0.00905 | 9cd4de2 |
| gain_settled_k3 | The gain bench settled in the setting between | +-0.05 % | 0.00901 % | ff_cold | 0.00721 to 0.00901 | 9cd4de2 |
| idd_lp | Supply current in low power, whole periods, typical, 3.3 V (the specification's 40 uA and the plan's 22) | <= 22 uA | 20.2349 uA | tt | | 9cd4de2 |
| idd_ln | Supply current in low noise | <= 40 uA | 38.2236 uA | tt | | 9cd4de2 |
| idd_k3 | Supply current in the setting between (the specification's 40 uA and the plan's 36) | <= 36 uA | 32.2275 uA | tt | | 9cd4de2 |
| idd_budget | Supply current in the default setting, the plan's 30 uA under the specification's 40 | <= 30 uA | 26.2312 uA | tt | | 9cd4de2 |
| offset_mc_lp | Residual input offset in low power, the least active area, /mean/ + 3 sigma, 30 samples at typical, clk 49.5% high | +-50 uV | -27.9526 uV | tt, 3sigma of 30 samples | -27.9526 to 25.71 | 9cd4de2 |
| offset_settled_mc_lp | Offset bench settled in low power, every mismatch sample | +-1 uV | -0.51473 uV | tt sample 10 | -0.51473 to 0.27597 | 9cd4de2 |
| bw_lp | -3 dB corner in low power, modulators parked | 0.7-1.4 kHz | 1.29467 kHz | ff_cold | 0.821185 to 1.29467 | 9cd4de2 |
| bw_ln | -3 dB corner in low noise | 0.7-1.4 kHz | 1.29327 kHz | ff_cold | 0.820513 to 1.29327 | 9cd4de2 |
| bw_k3 | -3 dB corner in the setting between | 0.7-1.4 kHz | 1.29341 kHz | ff_cold | 0.820576 to 1.29341 | 9cd4de2 |
| noise_budget | Input noise floor in the default setting, an estimate from .noise, the plan's 48 under the specification's 60 | <= 48 nV/rtHz | 44.608 nV/rtHz | ss_hot | 34.596 to 44.608 | 9cd4de2 |
| noise_lp | Input noise floor in low power, an estimate from .noise, modulators parked | <= 60 nV/rtHz | 56.593 nV/rtHz | ss_hot | 44.201 to 56.593 | 9cd4de2 |
| noise_ln | Input noise floor in low noise, an estimate, the plan's 35 under the specification's 60 | <= 35 nV/rtHz | 37.195 nV/rtHz, missed | ss_hot | 28.609 to 37.195 | 9cd4de2 |
| noise_ln_tt | Input noise floor in low noise at typical, an estimate | <= 30 nV/rtHz | 32.168 nV/rtHz, missed | tt | | 9cd4de2 |
| noise_k3 | Input noise floor in the setting between, an estimate, the plan's 40 under the specification's 60 | <= 40 nV/rtHz | 39.82 nV/rtHz | ss_hot | 30.735 to 39.82 | 9cd4de2 |
| cmfb_pm_lp | Gm1's common-mode loop in low power, with the preamplifier's output as its input | >= 45 deg | 89.5505 deg | ff_cold | 89.5505 to 89.6843 | 9cd4de2 |
| cmfb_pm_ln | Gm1's common-mode loop in low noise | >= 45 deg | 89.5505 deg | ff_cold | 89.5505 to 89.6843 | 9cd4de2 |
| cmfb_pm_k3 | Gm1's common-mode loop in the setting between | >= 45 deg | 89.5505 deg | ff_cold | 89.5505 to 89.6843 | 9cd4de2 |
| model_gain_ln | Model against transistors on closed-loop gain in low noise, from the preset at 0 and 2 mV | +-0.2 % | -0.01883 % | ff_cold | -0.01883 to -0.01165 | 9cd4de2 |
| model_settle | The model's 2 mV settling time to 0.5% against its own transistor run's, period means | +-15 % | -3.509 % | tt | -3.509 to 0 | 9cd4de2 |
| model_settled | The model bench's transistor final value settled: its two windows agree | +-0.05 % | 0.00998 % | ff_cold | 0.00678 to 0.00998 | 9cd4de2 |
| pwr_settings | odelia_pwr gives the enables of all four settings, also at vdd 3.6 V with the corner's vddc (1 = yes) | >= 1 | 1 | tt | 1 to 1 | 9cd4de2 |
| pwr_known | Settings pins that change while vddc is absent leave the enables in the pins' setting once vddc comes (1 = yes) | >= 1 | 1 | tt | 1 to 1 | 9cd4de2 |
| pwr_hold | With vddc absent for 10 s and the pins low, odelia_pwr keeps its state and draws leakage only (1 = yes) | >= 1 | 1 | tt | 1 to 1 | 9cd4de2 |
| pwr_idle | odelia_pwr's static current from vdd and vddc, worst setting | <= 10 nA | 0.0157777 nA | ff_cold | 6.06298e-05 to 0.0157777 | 9cd4de2 |
| gmbias_unit | Unit current of the constant-gm cell | <= 0.5 uA | 0.393123 uA | ss_hot | 0.309361 to 0.393123 | 9cd4de2 |
| gmbias_branches | The constant-gm cell's own branches, its output copy included | <= 1.8 uA | 1.21609 uA | tt | | 9cd4de2 |
| gmbias_kick_off | The start-up path's current once the cell runs | <= 1 nA | 0.00308784 nA | ff_cold | 2.46655e-06 to 0.00308784 | 9cd4de2 |
| gmbias_kick_zero | The start-up path's current with the cell held at zero: a zero state cannot hold | >= 0.5 uA | 1.01788 uA | ss_hot | 1.01788 to 1.04466 | 9cd4de2 |
| gmbias_equilibria | Operating points of the cell with the start-up path, over its gate line from vdd - 1.5 V to vdd: one | 1-1 | 1 | tt | 1 to 1 | 9cd4de2 |
| ls_cross_dead | Dead time at the switch gates with vdd = 3.6 V and the corner's vddc (ss_cold: 1.08 V, 0 C) | >= 2 ns | 4.52 ns | ff_cold | 4.52 to 7.87 | 9cd4de2 |
| clock_switching | Every phase line of both copies swings rail to rail each period (1 = yes) | >= 1 | 1 | tt | 1 to 1 | 9cd4de2 |
| clock_dead | Dead time at the switch gates, both edges, p1/p2 and p1b/p2b | >= 2 ns | 4.52 ns | ff_cold | 4.52 to 7.87 | 9cd4de2 |
| nonov_dead_min | Dead time of the non-overlapping gates at ph1/ph2, least | >= 3 ns | 3.92 ns | ff_cold | 3.92 to 7.35 | 9cd4de2 |
| nonov_dead_max | Dead time of the non-overlapping gates at ph1/ph2, most: while both phases are off, Gm1's chopped branch currents have no path and charge its fold nodes | <= 10 ns | 7.51 ns | ss_cold | 4.04 to 7.51 | 9cd4de2 |
| offset_settled | Offset bench settled: mean input offset over 0.5-0.7 ms less that over 0.3-0.5 ms, every corner | +-1 uV | -0.00545942 uV | ss_hot | -0.00545942 to 0.00188365 | 9cd4de2 |
| offset_settled_mc | Offset bench settled: the same difference for every mismatch sample | +-1 uV | 0.195043 uV | tt sample 23 | -0.183156 to 0.195043 | 9cd4de2 |
| tran_zero_settled | Tran bench's zero settled: mean input offset over 0.2-0.3 ms less that over 0.1-0.2 ms, every corner | +-1 uV | 0.01891 uV | ff_cold | -0.01041 to 0.01891 | 9cd4de2 |
| div_ratio | Divider ratio 1/beta from equal rppd units, the model's beta (finding R1) | 99.9-100.1 V/V | 100 V/V | tt | 100 to 100 | 9cd4de2 |
| preamp_gain | Preamplifier gain A of port A, the plan's 15-18 (finding R3), a ratio of rppd values with the constant-gm cell | 15-18 V/V | 15.7013 V/V | ss_hot | 15.7013 to 16.1255 | 9cd4de2 |
| preamp_spread | Preamplifier gain A across the four settings, (max - min) / mean (finding S1) | <= 2 % | 0.0267488 % | ss_hot | 0.000620135 to 0.0267488 | 9cd4de2 |
| preamp_gmid (stretch) | gm/ID of a preamplifier input device, weak inversion as the noise budget takes it (finding R3) | >= 20 1/V | 17.9304 1/V, missed | ss_hot | 17.9304 to 23.0539 | 9cd4de2 |
| gm1_loop_gain (stretch) | Gm1's DC gain a1 = 2 Gm1 Rout1, parked, for a static gain error under 0.02% | >= 3e+04 V/V | 392277 V/V | ss_hot | 392277 to 453322 | 9cd4de2 |
| gm1_chopped_offset | Gm1's offset at its input after its two matrices, /mean/ + 3 sigma; 300 uV is 20 uV at the amplifier's input (finding R2) | +-300 uV | -11.6875 uV | tt, 3sigma of 30 samples | -11.6875 to 11.2837 | 9cd4de2 |
| buf_gbw (stretch) | Output buffer gain-bandwidth | >= 100 kHz | 149.424 kHz | ss_hot | 149.424 to 257.753 | 9cd4de2 |
| gm2_offset (stretch) | Gm2's input offset a side, mean +- 3 sigma at typical; C1 settles at it (findings D1, D4) | +-10 mV | -6.54598 mV | tt, 3sigma of 30 samples | -6.54598 to 5.97228 | 9cd4de2 |
| gm2_gm (stretch) | Gm2, the plan's 89 nS within 15%, which holds the loop's Q within 0.66-0.77 | 76-102 nS | 99.7533 nS | ff_cold | 80.4649 to 99.7533 | 9cd4de2 |
| gm2_out_lo (stretch) | Lowest common level of Gm2's ports and outputs with gmd within 10% of its value at vcm (vcm - 0.6 V) | <= 0.9 V | 0.467771 V | ss_hot | 0.356151 to 0.467771 | 9cd4de2 |
| gm2_out_hi (stretch) | Highest common level of Gm2's ports and outputs with gmd within 10% of its value at vcm (vcm + 0.6 V) | >= 2.1 V | 2.43144 V | ss_cold | 2.43144 to 3.12234 | 9cd4de2 |

noise_ln and noise_ln_tt, the plan's own targets for low noise, are missed after three recorded
attempts (doc/design-notes.md) and stand in signoff/pending; the specification's 60 nV/rtHz holds
in every setting. preamp_gmid is a stretch row: the plan's gm/ID of 20 /V falls to 17.9 /V at
ss_hot, and every row that depends on the preamplifier is met.

### Drawn core (signoff/odelia_core.toml)

Each drawn cell is judged alone on its extracted netlist (Magic, capacitance only). The inmod bench
takes its phases from the schematic netlists of odelia_nonov and odelia_ls.

| row | quantity | limit | worst | at | over corners | run |
|---|---|---|---|---|---|---|
| drc | design rules, odelia_inmod and odelia_preamp | 0 errors | 0 | | | 9cd4de2 |
| lvs | layout against schematic, both cells | match | match | | | 9cd4de2 |
| preamp_gain | preamplifier gain A of port A, ports at vcm, 0.5 pF per output, biased by the constant-gm cell | 15-18 V/V | 15.705 V/V | ss_hot | 15.705-16.126 | 9cd4de2 |
| preamp_spread | A across the four settings, (max - min) / mean | <= 2 % | 0.27 % | ss_hot | 0-0.27 | 9cd4de2 |
| inmod_ron | worst on-resistance of the eight switches, nodes at 1.5 V | <= 500 Ohm | 475 Ohm | ss_hot | 177-475 | 9cd4de2 |
| inmod_charge | net differential charge into the 50 kOhm sources per clock edge | +-1 fC | -0.099 fC | ff_cold | -0.099 to +0.017 | 9cd4de2 |

The cells' areas are 1810 um2 (odelia_inmod) and 50998 um2 (odelia_preamp in its four units).

## Curves

The plots are made by `make plots RUN=DIR` from the run folder of a `signoff run
signoff/odelia.toml` (by default build/signoff/odelia). doc/plots/prep.tcl reads the run's tables
and logs into build/plots, and the gnuplot scripts in doc/plots/ draw from those alone. A missing
table stops the target. The six plots below were made from the CI run of 2026-12-24, commit
9cd4de2, and are committed with their generator.

### Input noise

![input noise density against frequency](noise.png)

Input-referred noise density against frequency at each corner, up to the -3 dB corner of the
closed-loop gain in the same analysis (821-1294 Hz), with its rms integral from 10 Hz to that
corner in the key. Whole circuit, noise bench. ngspice has no periodic noise analysis, so this is
an estimate from .noise with the modulators parked in p1. meas/noise.tcl composes it as chopping
would. The chopped front end (inmod, preamplifier, Gm1, divider, fbmod and their bias) counts with
its density at 50 kHz, and the back end (Gm2, the buffers, their bias and Gm1's cascodes) counts
whole at each frequency, both divided by the closed-loop gain there. The source's own noise is
excluded. In the default setting the density at 1 kHz is 38.9-57.3 nV/rtHz, and the integral
1.24-1.35 uV rms. The rise towards the corner comes from the back end, whose noise at the input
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
the +-50 uV limit of offset_mc. The mean is -0.59 uV and the sigma 5.88 uV.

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

odelia_inmod, drawn by layout/odelia_inmod.tcl. The eight pass gates stand in eight columns mirrored about
the differential axis, in the order S6 S2 S7 S3 | S4 S8 S1 S5, so that ap, an, bp, bn, inp and inn
each stay on one side and map onto their partners. In the extraction of the CI run the wiring
couples each phase line to ap and to an, and to bp and to bn, equally to within 0.0001 fF
(0.71-0.77 fF each).

![odelia_preamp](odelia_preamp.png)

odelia_preamp in its four switched units, drawn by layout/odelia_preamp.tcl. Each unit's four
input devices are split into halves in two rows, A1 B1 B2 A2 over A2 B2 B1 A1, each half in its own
n-well at its pair's common source, so that the channel's axis maps ap, bp and the n-side drain
onto an, bn and the p-side drain, and each unit's quad shares one centroid; dummies close the rows.
The tail row above holds the units' tail segments in four rounds of A1 B1 ... A4 B4, mirrored about
the bias diode, with a dummy at each end. The loads below are 66 rppd strips of 127.5 um (the two
outer ones dummies): each unit's eight shares of a side lie in the order P N N P P N N P in the
upper half and in its mirror image in the lower half, so the array's axis maps each p share onto
its n share; the load and drain switches and the enable lines run down the left side.

Both pictures were made by `make pictures` from the layout that layout/odelia_inmod.tcl and
layout/odelia_preamp.tcl build (commit 9cd4de2), outside the CI run.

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
transistor check, for the datasheet. In the default setting it also runs the tran bench's 2 mV
step on transistors (2.2 ms) and compares the settling times (settle_agree_pct); in another setting
it runs the two level runs only. Parameters at tt, from the CI run of commit 9cd4de2
(odelia_params.txt):

| parameter | tt | from |
|---|---|---|
| A, ports A and B, every setting | 15.997 V/V (15.997-15.997) | preamp.sp (extracted preamp) |
| Gm1, range | 0.5691 uS, +-0.713 V (Rout1 down to 50 GOhm) | gm1.sp |
| Rout1 at vcm, at 0.5 V of swing | 388.9, 278.3 GOhm | model.sp |
| C1, C2 per side | 40.05, 20.03 pF | model.sp |
| Gm2, Rout2 | 89.48 nS, 21.47 GOhm | gm2.sp |
| beta | 0.0100 | div.sp |
| buffer GBW | 198 kHz | buf.sp |
| port capacitance per pin, A and B | 3.069, 3.104 pF | model.sp (extracted inmod and preamp, default setting) |
| tap resistance | 4.92 kOhm | model.sp |
| rs, pin capacitance | 50 kOhm, 2.05 pF | benches/tran.sp with the pin's wire |

Figures of the same CI run (model: model/odelia.sv; transistors: spice/odelia.spice over the
extracted inmod and preamp and the schematic netlists), default setting:

| corner | gain_vv, model | tr_gain_vv, transistors | agree_pct | 2 mV settling, model / transistors | nonlin_pct, model | classic chopping, model / equation | cost of the bench |
|---|---|---|---|---|---|---|---|
| tt | 99.99854 | 100.01186 | -0.0133 % | 1.10 / 1.14 ms | 2.75e-5 % | -2.772 / -2.763 % | 272 s (transistors 227 s) |
| ss_hot | 99.99850 | 100.00950 | -0.0110 % | 1.38 / 1.42 ms | 4.00e-5 % | -2.678 / -2.669 % | 269 s (224 s) |
| ff_cold | 99.99860 | 100.01827 | -0.0197 % | 0.90 / 0.90 ms | 2.69e-5 % | -2.789 / -2.782 % | 290 s (241 s) |
| ss_cold | 99.99830 | 100.01320 | -0.0149 % | 1.28 / 1.32 ms | 3.69e-5 % | -2.555 / -2.547 % | 283 s (232 s) |

In low noise the model agrees with its own transistor run within -0.012 to -0.019 %
(model_gain_ln), 123-157 s a corner. The model's gain is 1/beta less the static error 1/(1 + T),
T = A 2 Gm1 Rout1 beta = 6.2e4-7.3e4. The transistors read 0.011-0.020% higher: they start from
the parked loop's point and move towards the chopped loop's gain (the tran bench's
100.025-100.028 V/V after 3.5 ms). Port swapping leaves 2 rs Cin fck / (1 + T) of the source RC's
error; classic chopping in the same model loses 2.55-2.79%, as 4 fck (rs Cin_A - r_tap Cin_B)
gives, more than in the first landing since the off units' gates now stay on the ports. The
model's only curvature within +-10 mV is Gm1's output conductance rising with the swing. The model
settles the 2 mV step 0-3.5% sooner than the transistors (model_settle, within 15%). It holds no
charge injection, dead time, offset or noise.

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
signoff/odelia.toml --only faults`, d1186fc; CI's run of 9cd4de2 catches it too).

**Flow** (`make flow`, flow/): the kit's stock OpenROAD flow scripts ($FLOW_HOME, platform
ihp-sg13g2) take the RTL through detailed routing in build/flow, with CORNERS = slow fast
(1.08 V 125 C, 1.32 V -40 C) and a 5% derate; flow/report.tcl then times the routed block on
OpenRCX parasitics. flow/odelia_nonov.sdc times clk as data against a virtual clock, cuts the
latch's loop at xn1/B, lets the phase that turns off follow clk within 2 ns, and holds each
dead-time path, from a delay cell's input to the pin where it releases the other gate, within
3-9.5 ns. The flow's hold repair builds the missing rc from 24 more dlygate4sd3_1 (34 cells,
499 um2): dead time at the pins 3.28-3.71 ns at the fast corner and 7.61-8.87 ns at the slow one.
setup_ns = 0.628 (slow), hold_ns = 0.284 (fast), violations = 0; the flow and its report took 68 s
on two threads (d1186fc, niced beside a CI run); the CI run of 9cd4de2 gives the same figures.

## Benches

The source is 50 kOhm per side with 2 pF at each input pin (the sensor's lead
and the bond pad); the clock comes through 1 kOhm with 5 ns edges; each output carries 5 pF; the
schematic netlists carry estimated wire loads. The benches run ngspice with gear integration,
reltol 1e-3, trtol 15, gmin 1e-10 and a 1 us maximum step, and write every clock edge and supply
ramp as an explicit PWL with corners inside it; the fullscale and powerup benches add breakpoints
every 0.2 us where the loop runs far from its state (start, overload, release): the kit's PSP103
model has no Newton voltage limiting, and a step taken far across a moving input let Newton run
away (doc/design-notes.md, failure 22); they and the settings bench also put corners every 20 ns
for 1 us after each clock edge of the release, through the ibias and vddc ramps, and after each
change of the settings pins, where second-order gear otherwise stopped with every step refused
(failures 41 and 42). The settings pins come through 1 kOhm at vddc level. The tran, offset and
fullscale benches start at the chopped
loop's state (benches/preset.inc): the loop is solved parked in each phase, C1 and C2 start with
the outputs at the two phases' mean weighted by the clock's duty, and the clock starts in the
middle of p1. Each transient bench's timing (steps, windows, length, the clock's duty) lives in
benches/timing.tcl, which both the decks (through the includes that benches/clock_pwl.tcl writes
into build/clk) and the scripts in meas/ read.
