# ODELIA

ODELIA is a chopper-stabilised, port-swapping instrumentation amplifier with a closed-loop gain of
100, for the flow channel of a wearable spirometry chip. It reads a thermopile flow sensor of
50 kOhm per side with at most 50 uV of input-referred offset and no trim, in IHP SG13G2 sg13_hv MOS
at 3.0-3.6 V and 0-70 C. A two-port preamplifier feeds a second-order Gm-C loop, with chopping on
the first integrator only; the feedback trades input and feedback ports every phase, so the gain
error that the source resistance and the port capacitance make under plain chopping cancels. Two
static pins choose one of four power and noise settings of the preamplifier, whose gain is a ratio
of rppd values set by a constant-gm bias. The top subcircuit is `odelia` in spice/odelia.spice,
ports `inp inn outp outn vcm ibias clk pwr0 pwr1 vdd vddc vss`; the reference manual, with the
interface, every figure and its conditions, is [doc/datasheet.md](doc/datasheet.md).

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

| pwr1 | pwr0 | preamplifier units on, k | setting |
|---|---|---|---|
| 0 | 0 | 2 | default |
| 0 | 1 | 1 | low power (lp) |
| 1 | 0 | 4 | low noise (ln) |
| 1 | 1 | 3 | k3 |

## Results

Figures of one run of `.ci/run` on a clean clone (commit 9cd4de2, 2026-12-24): the whole circuit is
spice/odelia.spice over the **extracted** odelia_inmod and odelia_preamp and the schematic
netlists of the other cells, at tt (3.3 V, 27 C), ss_hot (3.0 V, 70 C), ff_cold (3.6 V, 0 C) and
ss_cold (3.0 V, 0 C); buf_pm and gm2_pm run on the schematic netlists of their cells, cmfb_pm on
Gm1's schematic with the extracted preamplifier, nonlin on the model, model_gain on the model
against the whole circuit, and the logic and flow rows on the RTL and its routed layout. "Worst"
is the figure nearest its limit. That run's odelia verdict was FAIL, on the two plain-chopping
faults only, which now stand in signoff/pending with the noise targets of low noise; the next run
(commit 1bfde9e, the same circuit and benches) ended **SIGNOFF OPEN**, every failure listed, with
the same figures, and odelia_core SIGNOFF PASS. CI took 2205 s, over its 30 minutes (pending,
ci_wall_time). Every row of the specification below is met in every setting. Conditions and every
other figure: doc/datasheet.md.

| row | limit | worst | corner | status |
|---|---|---|---|---|
| function_tt: gain at typical, chopping | 95-105 V/V | 100.025 V/V | tt | met |
| function: gain at every corner | 95-105 V/V | 100.028 V/V | ff_cold | met |
| gain: 2 mV step, 50 kOhm per side | 99.7-100.3 V/V | 100.028 V/V | ff_cold | met |
| offset_mc: mean +- 3 sigma, 30 samples, clk 49.5% high | +-50 uV | -18.2 to +17.1 uV | tt | met |
| offset_sys: systematic offset | +-15 uV | 0.058 uV | ff_cold | met |
| noise: input floor, estimate from .noise | <= 60 nV/rtHz | 44.6 nV/rtHz | ss_hot | met |
| bw: -3 dB corner | 0.7-1.4 kHz | 1.294 kHz | ff_cold (0.821 at ss_hot) | met |
| settle: 2 mV step to 0.5% | <= 3 ms | 1.42 ms | ss_hot | met |
| limit_cycle: period means, last 1 ms | <= 0.1 % | 0.0093 % | ss_cold | met |
| idd: vdd current, whole periods | <= 40 uA | 26.2 uA | tt | met |
| buf_pm: output buffer | >= 60 deg | 119.3 deg | ff_cold | met |
| gm2_pm: Gm2's local loop | >= 60 deg | 89.3 deg | ff_cold | met |
| cmfb_pm: Gm1's common-mode loop | >= 45 deg | 89.55 deg | ff_cold | met |
| model_gain: model against transistors | +-0.2 % | -0.020 % | ff_cold | met |
| logic_bench: failed checks of the clock-phase RTL | 0 | 0 | - | met |
| logic_reset: unknown outputs after reset | 0 | 0 | - | met |
| flow_setup: worst setup slack, stock flow | >= 0 ns | 0.628 ns | slow | met |
| flow_hold: worst hold slack | >= 0 ns | 0.284 ns | fast | met |
| flow_drc: routing violations | 0 | 0 | - | met |
| nonlin (stretch): +-10 mV, model | <= 0.05 % | 4.0e-5 % | ss_hot | met |
| ripple (stretch): chopper ripple at the output | <= 1 mV | 0.0015 mV | ss_hot | met |

Per setting (every row above binds every setting; the default is the rows above; the other
settings' gain comes from the gain bench's 2 mV level runs):

| setting | gain, 2 mV, every corner | bw | noise floor | idd at tt | status |
|---|---|---|---|---|---|
| default (k = 2) | 100.025-100.028 V/V | 0.821-1.294 kHz | 34.6-44.6 nV/rtHz | 26.2 uA | met |
| lp (k = 1) | 100.010-100.017 V/V | 0.821-1.295 kHz | 44.2-56.6 nV/rtHz | 20.2 uA | met |
| ln (k = 4) | 100.010-100.017 V/V | 0.821-1.293 kHz | 28.6-37.2 nV/rtHz | 38.2 uA | met; the plan's own 35 (30 at tt) missed, pending |
| k3 (k = 3) | 100.010-100.017 V/V | 0.821-1.293 kHz | 30.7-39.8 nV/rtHz | 32.2 uA | met |

## Commands

    make            # netlists and the extracted core, then the whole circuit at typical: gain,
                    # settling, supply current (tran) and the residual offset (offset)
    make test       # what CI runs before sign-off: every netlist from its schematic, the tcltest suite
    make sim BENCH=tran CORNER=tt    # one bench at one corner
    make model CORNER=tt             # the model against the transistors at one corner
    make layout     # the drawn core, build/layout/odelia_inmod.gds and odelia_preamp.gds
    make extracted  # Magic's extraction of the drawn core, fingers merged, for the whole circuit
    make pictures   # doc/odelia_inmod.png and doc/odelia_preamp.png from the built layout
    make long       # the settings' longer runs at every corner (benches/long.toml), outside CI
    make crossings  # block and loop-gain benches at the crossings beyond the corners, outside CI
    make logic      # the clock-phase RTL's Icarus benches
    make flow       # the stock OpenROAD flow on the clock-phase RTL
    make plots RUN=build/signoff/odelia  # the datasheet's plots in doc/ from a sign-off run's tables

`.ci/run` builds everything from source, runs `make test`, then `signoff run` on each configuration
in signoff/, and prints signoff/pending and the wall times.

The project needs **signoff**, the machine's sign-off command, with ngspice, xschem, tclsh, Magic,
KLayout (its Python module in `$PYTHON_EXE`) and the IHP SG13G2 kit under `$PDK_ROOT`; the logic
bench needs Icarus Verilog (iverilog, vvp), the flow bench Yosys, OpenROAD and the OpenROAD flow
scripts under `$FLOW_HOME`, and `make plots` gnuplot. signoff judges every row of the specification
(signoff/odelia.limits.toml, a locked copy) on the benches in signoff/odelia.toml. Its last line is
the verdict: only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that every item that failed is
listed, with its reason, in signoff/pending.

## Repository

| path | what |
|---|---|
| xschem/ | the leaf cells, one xschem schematic and symbol each |
| spice/odelia.spice | the hand-written top level and the estimated wire loads between blocks |
| benches/ | whole-circuit ngspice decks, the model bench (model.tcl), the gain bench (gain.tcl), the shared runner (deck.tcl), timing.tcl and clock_pwl.tcl for each transient bench's timing and sources, settings.inc (the settings pins), long.toml and crossings.toml (runs outside CI); blocks/ the block benches; logic/ the RTL's benches |
| model/ | odelia.sv (the real-number model), odelia_tb.sv (its bench), loop.tcl (the loop's equations and the parameter file) |
| meas/ | Tcl measurement of the transient benches and the noise composition |
| layout/ | draw.tcl (shared drawing procedures), one Magic script a drawn cell, extblock.py, merge_fingers.tcl, png.py |
| rtl/, flow/ | the clock-phase logic in SystemVerilog; the stock OpenROAD flow on it |
| tests/ | tcltest cases (`tclsh tests/all.tcl`), inputs in tests/cases/, listed misses in misses.txt; faults/ the planted faults |
| signoff/ | odelia.toml (the sign-off configuration), odelia.limits.toml (locked), odelia_core.toml (the drawn core), pending |
| doc/ | datasheet.md, design-notes.md (failures with causes and fixes, recorded attempts, costs), design_review.rst, plots/ and the plots and pictures |

The reference for the loop, the noise budget, port swapping, the settings and the blocks is "Design
of a CMOS instrumentation amplifier with programmable power consumption and noise" (M. Bertini,
master's thesis, University of Pisa, 2010/2011, in Italian), chapter 3.
