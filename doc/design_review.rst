Design review
=============

The plan was reviewed before any circuit existed (findings R1-R7, and the cases C1-C3 of a second
reading of the plan), the first whole circuit was reviewed again (D1-D7), the drawn core, the model
and the logic a third time (E1-E5), and the settings change before its design work (S1-S4). Each
line gives the failing case, its severity, the fix or the reason for none, and the test or run that
covers it. "CI" is ``signoff run`` on signoff/odelia.toml and signoff/odelia_core.toml in
``.ci/run``; its figures stand in doc/datasheet.md. "tt run" is
``signoff sim signoff/odelia.toml BENCH --corner tt``; "make long" is the settings' longer runs
outside CI (benches/long.toml).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - fbmod ahead of the divider flips the rppd string every half period; its capacitance and
       fbmod's r_on raise the gain by 0.25-1.6%
     - high
     - fbmod sits on the divider's taps; the divider is static
     - gain row at every corner (CI); div_ratio gates at every corner, and fault_circuit_model
       (a divider unit left out) fails it; tran prints tap_step_uv (0.04 uV at tt against
       4000 uV for a flipping divider)
   * - R2
     - Gm1's current sources after one demodulator are not chopped: offset_mc 170-300 uV
     - high
     - two switch matrices, so every current-carrying device of Gm1 but its cascodes is chopped
     - offset_mc (CI); benches/blocks/gm1mm.sp: 30 samples at tt, 1.66 mV sigma at Gm1's input
       unchopped against 3.6 uV chopped; gm1_chopped_offset now gates, and fault_gm1_unchopped
       (the top sources wired ahead of matrix B) fails it (CI)
   * - R3
     - the first preamp pair sat in moderate inversion: A about 11, noise 55-63 nV/rtHz at ss_hot
     - high
     - 200/2 um pairs in weak inversion at 3 uA a device, now four units of 100/2 um at 1.5 uA
     - preamp block bench (A, gm/ID) at every corner; noise row (CI)
   * - R4
     - the plan's -3 dB formula was off by 2
     - high
     - f3dB ~ sqrt(2) beta A Gm1 / (pi C1)
     - bw row at every corner (CI); tests/model.test pins the formula against the ac bench's
       1.00957 kHz at tt and fails it off by 2 either way (loop-tt-f3db, loop-f3db-not-half)
   * - R5
     - Gm2 built as a summing stage has no output common-mode control
     - high
     - Gm2 compares C1 with its own output on each side
     - gm2_pm at every corner; function_tt; tran prints vocm_v (1.502 V at tt)
   * - R6
     - full-scale swing and overload had no headroom and no bench
     - medium
     - the fullscale and powerup benches; the buffer's pull-up raised to 2.5 uA
     - rows fullscale_gain, overload_recovery, fullscale_settled, startup, startup_settled (CI)
   * - R7
     - the verification would not fit CI's 30 minutes
     - medium
     - a short gate chain, explicit PWL clocks, fixed tolerances, parallel fingers of the extracted
       core merged, the long benches started at the chopped loop's state and run at trtol 15
     - .ci/run prints the wall time of each configuration; doc/design-notes.md records the cost
       of a period and the offset at reltol 1e-3, 1e-4 and 1e-5
   * - C1
     - a level shifter sized for 3.0 V / 1.08 V sticks or loses its dead time at 3.6 V / 1.08 V,
       slow and cold
     - high
     - odelia_ls sized for that crossing; out and outb from one core node
     - ls_cross_dead and clock_switching at every corner (CI); fault_circuit plants a strong PMOS
       load, which clock_switching catches
   * - C2
     - a gain read 0.5 ms after chopping starts includes the settling offset
     - medium
     - tran presets C1 and C2 at the parked operating point and holds 0 V for 1 ms; gain from
       whole-period means of two settled windows (0.5-1.0 ms and the last 1 ms)
     - gain row (CI); tcltest tran-known
   * - C3
     - the raw offset cancels only to raw x (2D - 1), and no duty limit was stated
     - medium
     - the accepted duty is 49.5-50.5% high; the offset bench runs at 49.5%
     - offset_mc (CI)
   * - D1
     - the offset bench reported a transient: two windows of one sample differed by 28 uV
     - high
     - C1 and C2 start where the parked loop holds them; two late windows are compared
     - rows offset_settled (every corner) and offset_settled_mc (30 samples), within 1 uV (CI)
   * - D2
     - offset_sys cannot fail on a mirror-symmetric schematic
     - medium-high
     - offset_sys judged on the extracted core; +-1 fF from p1 to ap, an, bp and bn moves it by
       about 10 uV per fF, so the inmod layout holds each phase line's coupling to each pair equal
       within 0.0001 fF
     - offset_sys at every corner on the extracted core (CI); the +-1 fF runs, once, outside CI
       (doc/design-notes.md)
   * - D3
     - the back end's noise rises in band: 91 nV/rtHz at 1 kHz, ss_hot
     - medium
     - Gm2's mirrors long and in strong inversion, cascoded
     - noise bench prints the density from 10 Hz to f3dB and its integral (CI)
   * - D4
     - Gm2's offset was 26 mV sigma a side
     - medium-low
     - as D3: 2.09 mV sigma
     - gm2 block bench with 30 samples, stretch row gm2_offset (CI)
   * - D5
     - overload clipped one-sided at ss_cold (2.33 V against 0.61 V)
     - low
     - the buffer's class-A pull-up from 1.5 to 2.5 uA
     - fullscale bench prints the outputs at the end of the overload; overload_recovery (CI)
   * - D6
     - with vddc after vdd the level shifters start undefined and both phases may be on
     - low
     - none in the circuit: at power-up both phase lines sit at vdd until vddc comes, which
       shorts the modulators' sides together but harms nothing; the loop then starts from there
     - powerup bench powers vdd up first and vddc 50 us later; startup row (CI)
   * - D7
     - the repository read less well than its circuits
     - low
     - one review table and one doc/ folder; clocks generated into build/; files open with their
       title; nonov_dead_max carries its real reason; the gm2 bench feeds rows; ``make`` says
       what it runs
     - reading the repository
   * - E1
     - model_gain cannot fail unless beta or port swapping is wrong: A x0.5, A x2, Gm2 x3 and
       buffer GBW x0.1 all keep it within 0.025%; the model's C1 clamp was the sweep's end
     - medium
     - the model bench compares the model's 2 mV settling with its own transistor step, and
       its overload recovery with the fullscale bench's; the C1 clamp is where Gm1's output
       resistance falls to 50 GOhm (gm1_rswing_v)
     - model_settle (within 15%) and model_settled at every corner (CI); model_recovery (within
       15%) at every corner in make long
   * - E2
     - tap_step_uv cannot see a divider that flips with the phases: its windows held half of p1
       and half of p2
     - medium-low
     - the windows are the last whole period's p1 and p2 of the bench's own clock (tstart, thigh)
     - tcltest tran-known, its square wave in the bench's phases: -19.75 uV against -20; the old
       windows read -0.25 uV on the same record
   * - E3
     - the planted faults test nothing that the architecture depends on: crossed_phases is caught
       by LVS alone, div_unit_missing moves the model and the transistors alike
     - medium-low
     - two faults that only a simulation catches: Gm1's top sources wired ahead of matrix B
       (fault_gm1_unchopped) and the input modulator's p2 switches wired for plain chopping in
       schematic and layout alike (fault_plain_chopping, fault_plain_chopping_model)
     - faults in CI: gm1_chopped_offset, gain_lp and model_gain_ln must fail on the patched copy;
       the layout riser that only a simulation catches comes with the drawn signal path (open)
   * - E4
     - the extraction gives mirrored nets their junction area on opposite device types, so
       inmod_charge and offset_sys measure the assignment
     - low
     - open: layout/merge_fingers.tcl does not yet spread each net's area over its devices by
       type and width; it comes with the drawn signal path
     - none yet (signoff/pending, e4_junction_area)
   * - E5
     - the repository read less well than its circuits: labelled symbols without wires, headers,
       rulers, a README that repeated the datasheet, one 175-line model bench body
     - low
     - odelia_bias, odelia_gmbias, odelia_pwr and odelia_preamp are wired schematics drawn by
       signal flow; the README holds the design, the diagram, one results table and the
       commands, every other figure the datasheet; benches/model.tcl is named procedures; one
       layout script a cell over layout/draw.tcl
     - reading the repository; the other schematics are wired as their cells are drawn (open)
   * - S1
     - A, and the bandwidth with it, would change with the setting if the current were scaled
       through fixed devices (A(k=1)/A(k=4) = 1.18-1.23)
     - high
     - input devices, tails and load shares in equal units switched together; an off unit's
       drains are switched off too and its sources held at vdd, since its channel otherwise
       conducted between the outputs and its floating source (3.6-24% spread)
     - preamp_spread (A over the four settings within 2%) at every corner on the schematic (CI)
       and on the drawn preamp (odelia_core, CI); bw in every setting at every corner (CI)
   * - S2
     - the added runs would take CI 13-15 minutes past 30
     - high
     - each setting's gain from the preset at two levels over 0.3 ms (gain bench); ac and noise
       per setting; offset samples in low power only; the bias cell's start-up inside the
       powerup run; settling, limit cycle and systematic offset of the other settings in make long
     - .ci/run prints its wall time; the cost of each bench in doc/design-notes.md
   * - S3
     - the low-noise setting would miss the targets first written for it: the parts that do not
       scale add 20 nV/rtHz
     - medium-high
     - targets from the budget: at most 35 nV/rtHz at every corner and 30 at tt; rows noise_ln
       and noise_ln_tt
     - noise_ln and noise_ln_tt (CI): missed after three recorded attempts, in signoff/pending
       with their best figures (Gm1's noise is above its budget)
   * - S4
     - the first per-setting table eased two binding rows (70 nV/rtHz, 45 uA)
     - medium
     - every setting held to every row of the specification; the cell's branches at most 1.8 uA
     - gain, function, bw, noise, idd and offset_mc_lp per setting (CI); settle, limit_cycle and
       offset_sys per setting (make long); gmbias_branches (CI)
