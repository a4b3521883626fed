# Timing of the whole-circuit transient benches, one source for both sides: benches/clock_pwl.tcl
# writes it into each bench's include in build/clk (.param for the netlist, .csparam for the
# control section), and the scripts in meas/ and tests/ source this file.
namespace eval timing {
    # the chopping clock: 50 kHz, high (p1) for `thigh` of each period, 5 ns edges
    variable period 20e-6
    variable edge 5e-9

    # tstart: how far into its first p1 the clock begins. The preset benches (benches/preset.inc)
    # start in the middle of p1, where C1's triangular ripple crosses its mean.
    variable bench [dict create]

    # tran: zero over tzero-tstep, the 2 mV step at tstep, the plateau over the last 1 ms
    # (2.5-3.5 ms after the step, past the slowest corner's ringing)
    dict set bench tran {thigh 10.0e-6 tstart 5.0e-6 tzero 0.1e-3 tstep 0.3e-3 tend 3.8e-3}

    # offset: 49.5% high, the low end of the accepted duty range; two windows of seven whole
    # periods, as late as the run allows (doc/design-notes.md, failure 42)
    dict set bench offset {thigh 9.9e-6 tstart 4.95e-6 tw1 0.42e-3 tw2 0.56e-3 tend 0.7e-3}

    # fullscale: +10 mV from the preset, the 20 mV overload over tover-trelease, then -10 mV for
    # 3 ms, the ringing of the slowest corner's recovery; short steps (Vhold's corners) for hold_over
    # after tover and hold_release after trelease, and 20 ns steps for fine_edge after each clock
    # edge of the latter
    dict set bench fullscale {thigh 10.0e-6 tstart 5.0e-6 tover 0.5e-3 trelease 1.0e-3 tend 4.0e-3
        hold_over 0.1e-3 hold_release 0.5e-3 fine_edge 1.0e-6}

    # model: the model bench's transistor step, zero over tzero-tstep, the 2 mV step at tstep, the
    # record to 0.5 ms past the slowest corner's settling (the final value comes from a level run);
    # the model itself runs on to tend_model for its own final value
    dict set bench model {thigh 10.0e-6 tstart 5.0e-6 tzero 0.1e-3 tstep 0.2e-3 tend 2.2e-3 tend_model 4.2e-3}

    # level: one DC input from the preset (gain bench, the model bench's other settings); the
    # output's mean over tw2-tend, and its move from the window tw1-tw2 before
    dict set bench level {thigh 10.0e-6 tstart 5.0e-6 tw1 0.1e-3 tw2 0.2e-3 tend 0.3e-3}

    # settings: a 2 mV input from the preset in the default setting, then ln at tln, lp at tlp and
    # the default again at tdefault; 20 ns steps for fine_after after each change
    dict set bench settings {thigh 10.0e-6 tstart 5.0e-6 tln 0.3e-3 tlp 1.8e-3 tdefault 3.3e-3 tend 4.8e-3
        fine_after 5e-6}

    # powerup: vdd and vcm rise over 0-10 us, ibias over tibias-tibias_full, 50 us after vdd, and
    # vddc over tvddc-tvddc_full, 50 us after ibias; the clock follows vddc; +10 mV throughout;
    # short steps from tvddc to hold_end, 20 ns steps through each ramp and fine_after beyond it
    dict set bench powerup {thigh 10.0e-6 tstart 0 tibias 50e-6 tibias_full 60e-6 tvddc 112e-6 tvddc_full 117e-6
        tend 3.0e-3 hold_end 0.45e-3 fine_after 5e-6}

    # the share of each period in p1, which the preset weighs the two phases with
    proc p1_share {name} {
        variable period
        expr {[dict get $timing::bench $name thigh] / $period}
    }
    proc get {name key} {
        variable bench
        dict get $bench $name $key
    }
}
