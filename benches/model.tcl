# The model bench, a command of signoff/odelia.toml, at the corner and setting that signoff gives:
# the block benches that the model's parameters come from, the model (model/odelia.sv in Icarus),
# and the whole circuit on transistors to hold it against. Every run must succeed; a failed one, or
# a figure that is not there, exits 1.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas odelia_meas.tcl]
source [file join $root model loop.tcl]
source [file join $root benches timing.tcl]
source [file join $root benches deck.tcl]

# the sensor and the pins' and taps' wires, from the tran bench and the top level
proc source_figures {} {
    global root
    set tran [deck::read_file [file join $root benches tran.sp]]
    set top [deck::read_file [file join $root spice odelia.spice]]
    set level [deck::read_file [file join $root benches level.sp]]
    foreach key {Rsp Cpp Vcm Iib} {
        if {![regexp -line "^$key .*" $tran line]} { error "benches/tran.sp has no $key" }
        if {[string first "\n$line\n" "\n$level\n"] < 0} { error "benches/level.sp differs from the tran bench: $line" }
    }
    dict create \
        rs    [deck::value $tran {^Rsp\s+\S+\s+\S+\s+(\S+)} "source resistance in benches/tran.sp"] \
        cpp   [deck::value $tran {^Cpp\s+\S+\s+\S+\s+(\S+)} "pin capacitor in benches/tran.sp"] \
        vcm   [deck::value $tran {^Vcm\s+vcm\s+0\s+dc\s+(\S+)} "vcm in benches/tran.sp"] \
        ibias [deck::value $tran {^Iib\s+vdd\s+ibias\s+dc\s+(\S+)} "ibias in benches/tran.sp"] \
        vstep [deck::value $tran {^\.param\s+vstep\s*=\s*(\S+)} "vstep in benches/tran.sp"] \
        inp   [deck::value $top {^Xwinp\s+inp\s+\S+\s+cparasitic\s+c=(\S+)} "wire load of inp"] \
        tp    [deck::value $top {^Xwtp\s+tp\s+\S+\s+cparasitic\s+c=(\S+)} "wire load of tp"] \
        fbp   [deck::value $top {^Xwfbp\s+fbp\s+\S+\s+cparasitic\s+c=(\S+)} "wire load of fbp"]
}

# the block benches at this corner, one ngspice run at a time
proc block_figures {} {
    set fig [dict create]
    foreach {bench names} {
        preamp {pre_a pre_b pre_a_lp pre_b_lp pre_a_ln pre_b_ln pre_a_k3 pre_b_k3}
        gm1    {gm1_us gm1_rswing_v}
        gm2    {gm2_gm_ns gm2_rout_gohm gm2_out_lo_v gm2_out_hi_v}
        div    {div_beta}
        buf    {buf_gbw_khz buf_out_lo_v buf_out_hi_v}
        model  {model_c1_pf model_c2_pf model_cin_a_pf model_cin_b_pf model_rtap_kohm model_rout1_gohm
                model_rout1_fs_gohm model_v1_fs_v}
    } {
        set deck benches/blocks/$bench.sp
        set got [deck::run block_$bench $deck]
        foreach n $names { dict set fig $n [deck::figure $got $n $deck] }
    }
    return $fig
}

# the parameter file from the source, the wires and the block figures; returns it as read back
proc write_parameters {file src fig corner} {
    set vdd [deck::env SIGNOFF_VDD]
    set p [dict create \
        rs        [dict get $src rs] \
        c_pin     [expr {[dict get $src cpp] + [dict get $src inp]}] \
        c_in_a    [expr {[dict get $fig model_cin_a_pf] * 1e-12}] \
        c_in_b    [expr {[dict get $fig model_cin_b_pf] * 1e-12}] \
        r_tap     [expr {[dict get $fig model_rtap_kohm] * 1e3}] \
        c_tap     [expr {[dict get $src tp] + [dict get $src fbp]}] \
        beta      [dict get $fig div_beta] \
        gm1       [expr {[dict get $fig gm1_us] * 1e-6}] \
        rout1     [expr {[dict get $fig model_rout1_gohm] * 1e9}] \
        rout1_fs  [expr {[dict get $fig model_rout1_fs_gohm] * 1e9}] \
        v1_fs     [dict get $fig model_v1_fs_v] \
        c1        [expr {[dict get $fig model_c1_pf] * 1e-12}] \
        v1_range  [dict get $fig gm1_rswing_v] \
        gm2       [expr {[dict get $fig gm2_gm_ns] * 1e-9}] \
        rout2     [expr {[dict get $fig gm2_rout_gohm] * 1e9}] \
        c2        [expr {[dict get $fig model_c2_pf] * 1e-12}] \
        v2_bottom [dict get $fig gm2_out_lo_v] \
        v2_top    [expr {$vdd - [dict get $fig gm2_out_hi_v]}] \
        gbw       [expr {[dict get $fig buf_gbw_khz] * 1e3}] \
        vo_bottom [dict get $fig buf_out_lo_v] \
        vo_top    [expr {$vdd - [dict get $fig buf_out_hi_v]}]]
    foreach {name figure} {a_a pre_a a_b pre_b a_a_lp pre_a_lp a_b_lp pre_b_lp a_a_ln pre_a_ln a_b_ln pre_b_ln
                           a_a_k3 pre_a_k3 a_b_k3 pre_b_k3} {
        dict set p $name [dict get $fig $figure]
    }
    odelia_model::write_params $file $p [list \
        "ODELIA model parameters at $corner (vdd $vdd V, $::env(SIGNOFF_TEMP) C), written by benches/model.tcl" \
        "from the block benches at this corner: preamp.sp (a_a, a_b and each setting's), gm1.sp (gm1," \
        "v1_range: where rout falls to 50 GOhm), gm2.sp (gm2, rout2, v2_bottom, v2_top), div.sp (beta)," \
        "buf.sp (gbw, vo_bottom, vo_top), model.sp (c1, c2, c_in_a, c_in_b, r_tap, rout1, rout1_fs, v1_fs);" \
        "from benches/tran.sp (rs, c_pin with the pin's wire) and spice/odelia.spice (c_tap). SI units."]
    odelia_model::read_params $file
}

# the model compiled with port swapping and with classic chopping
proc compile_model {dir} {
    global root
    set sources [list [file join $root model odelia.sv] [file join $root model odelia_tb.sv]]
    set out [dict create]
    foreach {mode swap} {swap 1 chop 0} {
        set vvp [file join $dir odelia_$mode.vvp]
        if {[catch {exec iverilog -g2012 -Podelia_tb.SWAP=$swap -o $vvp {*}$sources 2>@1} err]} {
            error "iverilog: $err"
        }
        dict set out $mode $vvp
    }
    return $out
}

# Icarus: the model on a piecewise-linear source (corners {t v ...}) in a setting {pwr0 pwr1}, the
# tran bench's clock; returns the record's columns
proc model_run {vvp name corners tend trec pins} {
    global dir params_file src
    set stim [file join $dir $name.stim]
    set fh [open $stim w]
    foreach {t v} $corners { puts $fh [format "%.9e %.9e" $t $v] }
    close $fh
    set rec [file join $dir $name.dat]
    lassign $pins pwr0 pwr1
    set args [list +odelia_params=$params_file +stim=$stim +record=$rec \
                  +period=$timing::period +thigh=[timing::get tran thigh] +tstart=[timing::get tran tstart] \
                  +tend=$tend +trec=$trec +vcm=[dict get $src vcm] +ibias=[dict get $src ibias] \
                  +vdd=[deck::env SIGNOFF_VDD] +vddc=[deck::env SIGNOFF_VDDC] +pwr0=$pwr0 +pwr1=$pwr1]
    if {[catch {exec vvp -n $vvp {*}$args >[file join $dir $name.log] 2>@1} err]} {
        error "the model failed on $name: $err (see $dir/$name.log)"
    }
    set log [deck::read_file [file join $dir $name.log]]
    if {[regexp -line {^(FATAL|ERROR|WARNING).*} $log line]} { error "the model on $name: $line" }
    set d [odelia_meas::read_columns $rec {time vod}]
    if {[lindex [dict get $d time] end] < $tend - 1e-9} { error "the model's record of $name ends early" }
    return $d
}

# The model on the step of the transistor run (benches/timing.tcl, model), run on to tend_model for
# its own final value over the last 1 ms: gain, and settling to 0.5% from period means
proc model_step {vvp name pins} {
    global src
    set tzero [timing::get model tzero]
    set tstep [timing::get model tstep]
    set tend [timing::get model tend_model]
    set vstep [dict get $src vstep]
    set d [model_run $vvp $name [list 0 0 $tstep 0 [expr {$tstep + 100e-9}] $vstep $tend $vstep] $tend 0.1e-6 $pins]
    set t [dict get $d time]; set vod [dict get $d vod]
    set zero [odelia_meas::window_mean $t $vod $tzero $tstep]
    set final [odelia_meas::window_mean $t $vod [expr {$tend - 1e-3}] $tend]
    set pm [odelia_meas::period_means $t $vod 0.0 $timing::period $tend]
    dict create gain [expr {($final - $zero) / $vstep}] \
        settle [odelia_meas::settle_time $pm $timing::period $tstep $zero $final 0.005]
}

# The model over +-10 mV: levels 2 mV apart, the first held 10 ms, the rest 4 ms; each level's
# output is the mean of its last 0.4 ms, which must agree with the 0.4 ms before it. Returns
# {levels outputs}.
proc model_levels {vvp pins} {
    set levels {}
    for {set k -5} {$k <= 5} {incr k} { lappend levels [expr {$k * 2e-3}] }
    set stim [list 0 [lindex $levels 0]]; set ends {}
    foreach v $levels {
        if {[llength $ends]} {
            set t [lindex $ends end]
            lappend stim $t [lindex $stim end] [expr {$t + 100e-9}] $v
        }
        lappend ends [expr {(10 + 4 * [llength $ends]) * 1e-3}]
    }
    set tend [expr {[lindex $ends end] + 10e-6}]
    lappend stim $tend [lindex $stim end]
    set d [model_run $vvp model_levels $stim $tend 1e-6 $pins]
    set t [dict get $d time]; set vod [dict get $d vod]
    set outs {}; set drift 0.0
    foreach b $ends {
        set m [odelia_meas::window_mean $t $vod [expr {$b - 0.4e-3}] $b]
        set before [odelia_meas::window_mean $t $vod [expr {$b - 0.8e-3}] [expr {$b - 0.4e-3}]]
        lappend outs $m
        set drift [expr {max($drift, abs($m - $before))}]
    }
    set drift_pct [expr {100.0 * $drift / abs([lindex $outs end] - [lindex $outs 0])}]
    if {$drift_pct > 0.005} { error [format "the model's levels have not settled: %.2g%% of full scale" $drift_pct] }
    list $levels $outs
}

# The whole circuit at one DC input from the preset (benches/level.sp): the output's mean over
# tw2-tend and over tw1-tw2
proc transistor_level {name vin} {
    global dir
    set tw1 [timing::get level tw1]
    set tw2 [timing::get level tw2]
    set tend [timing::get level tend]
    deck::run $name benches/level.sp [list {^\.param vin = .*$} ".param vin = $vin"]
    set d [odelia_meas::read_columns [file join $dir $name level.dat] {time vod}]
    set t [dict get $d time]; set vod [dict get $d vod]
    odelia_meas::record_until $t $tend
    list [odelia_meas::window_mean $t $vod $tw2 $tend] [odelia_meas::window_mean $t $vod $tw1 $tw2]
}

# The whole circuit's step (benches/tran.sp on the model bench's timing) and its final value from a
# level run at the step's input: gain, settling to 0.5%, and how far the final value moved
# between its two windows (% of the step)
proc transistor_step {} {
    global dir src
    set tzero [timing::get model tzero]
    set tstep [timing::get model tstep]
    set tend [timing::get model tend]
    set vstep [dict get $src vstep]
    deck::run tr_step benches/tran.sp [list {^\.include "\.\./build/clk/tran\.inc"$} ".include \"../build/clk/model.inc\""]
    set d [odelia_meas::read_columns [file join $dir tr_step tran.dat] {time vod}]
    set t [dict get $d time]; set vod [dict get $d vod]
    odelia_meas::record_until $t $tend
    lassign [transistor_level tr_final $vstep] final before
    set zero [odelia_meas::window_mean $t $vod $tzero $tstep]
    set pm [odelia_meas::period_means $t $vod 0.0 $timing::period $tend]
    set settle [odelia_meas::settle_time $pm $timing::period $tstep $zero $final 0.005]
    if {$tstep + $settle > $tend - 0.3e-3 + 1e-12} {
        error [format "the transistor step has not settled to 0.5%% by %.2f ms" [expr {($tend - 0.3e-3) * 1e3}]]
    }
    dict create gain [expr {($final - $zero) / $vstep}] settle $settle \
        drift [expr {100.0 * ($final - $before) / ($final - $zero)}] final $final zero $zero
}

# The whole circuit at 0 V and at the step's input, each from the preset: gain, and how far the
# difference moved between the two windows (% of it)
proc transistor_levels {} {
    global src
    set vstep [dict get $src vstep]
    lassign [transistor_level tr_zero 0] zero zero_before
    lassign [transistor_level tr_final $vstep] final before
    dict create gain [expr {($final - $zero) / $vstep}] \
        drift [expr {100.0 * (($final - $zero) - ($before - $zero_before)) / ($final - $zero)}] final $final zero $zero
}

# The model on the fullscale bench's stimulus (+10 mV, the 20 mV overload, -10 mV), after 10 ms at
# +10 mV in place of the transistors' preset: recovery from the release to 0.5% of the -10 mV
# plateau, as meas/fullscale.tcl reads it
proc model_overload {vvp pins} {
    set lead 10e-3
    set tover [expr {$lead + [timing::get fullscale tover]}]
    set trelease [expr {$lead + [timing::get fullscale trelease]}]
    set tend [expr {$lead + [timing::get fullscale tend]}]
    set vfs 10e-3
    set vover 20e-3
    set stim [list 0 $vfs $tover $vfs [expr {$tover + 100e-9}] $vover $trelease $vover \
                  [expr {$trelease + 100e-9}] -$vfs $tend -$vfs]
    set d [model_run $vvp model_overload $stim $tend 0.1e-6 $pins]
    set t [dict get $d time]; set vod [dict get $d vod]
    set window 0.2e-3
    lassign [odelia_meas::plateau_drift $t $vod $tend $window] neg drift
    odelia_meas::settled_before $t $vod $trelease $tend $trelease $neg $timing::period 0.005 $window
}

# the fullscale bench on transistors at this corner, read by its own script: recovery in s
proc transistor_overload {} {
    global root dir
    deck::run tr_fullscale benches/fullscale.sp
    set out [exec tclsh [file join $root meas fullscale.tcl] [file join $dir tr_fullscale fullscale.dat]]
    expr {[odelia_meas::printed $out recovery_ms "meas/fullscale.tcl"] * 1e-3}
}

# the loop's equations on the same parameters
proc equations {p levels setting} {
    set a [dict get $p [dict get {default a_a lp a_a_lp ln a_a_ln k3 a_a_k3} $setting]]
    set u [odelia_model::u $a [dict get $p gm1] [dict get $p c1]]
    set y [odelia_model::y [dict get $p gm2] [dict get $p c2]]
    set beta [dict get $p beta]
    set w0 [odelia_model::w0 $beta $u $y]
    set q [odelia_model::q $beta $u $y]
    set tl [odelia_model::loop_gain $a [dict get $p gm1] [dict get $p rout1] $beta]
    set k1 [expr {([dict get $p rout1] / [dict get $p rout1_fs] - 1) / [dict get $p v1_fs] ** 2}]
    set outs [lmap v $levels { odelia_model::static_out $v $beta $a [dict get $p gm1] [dict get $p rout1] $k1 }]
    set fck [expr {1.0 / $timing::period}]
    dict create gain [odelia_model::closed_gain $beta $tl] loop_gain $tl q $q f3db [odelia_model::f3db $w0 $q] \
        nonlin [odelia_model::nonlin_pct $levels $outs] \
        chop [expr {[odelia_model::source_rc_error chop [dict get $p rs] [dict get $p c_in_a] $fck]
                    - [odelia_model::source_rc_error chop [dict get $p r_tap] [dict get $p c_in_b] $fck]}]
}

# the table for the datasheet: incremental gain between neighbouring levels, and the transistors'
proc write_gain_table {file corner levels outs tr vstep} {
    set fh [open $file w]
    puts $fh "# ODELIA closed-loop gain over +-10 mV at $corner: model (model/odelia.sv, parameters from the block benches"
    puts $fh "# at this corner, odelia_params.txt) and transistors (the whole circuit, benches/level.sp from the preset)"
    puts $fh "source,vin_from_mv,vin_to_mv,vod_from_v,vod_to_v,gain_vv"
    for {set k 0} {$k + 1 < [llength $levels]} {incr k} {
        set a [lindex $levels $k]; set b [lindex $levels $k+1]
        set oa [lindex $outs $k]; set ob [lindex $outs $k+1]
        puts $fh [format "model,%g,%g,%.9f,%.9f,%.6f" [expr {$a * 1e3}] [expr {$b * 1e3}] $oa $ob [expr {($ob - $oa) / ($b - $a)}]]
    }
    puts $fh [format "transistors,0,%g,%.9f,%.9f,%.6f" [expr {$vstep * 1e3}] [dict get $tr zero] [dict get $tr final] [dict get $tr gain]]
    close $fh
}

# `overload` as the argument: the model's overload recovery against the fullscale bench's, a
# make target outside CI (make long)
set mode [expr {$argc ? [lindex $argv 0] : "step"}]
if {$mode ni {step overload}} { puts stderr "model bench: unknown mode $mode"; exit 2 }
set t_all [clock milliseconds]
if {[catch {
    set dir [deck::env SIGNOFF_DIR]
    set corner [deck::env SIGNOFF_CORNER]
    set setting [deck::setting]
    set pins [dict get {default {0 0} lp {1 0} ln {0 1} k3 {1 1}} $setting]
    set src [source_figures]

    set t0 [clock milliseconds]
    set fig [block_figures]
    set params_file [file join $dir odelia_params.txt]
    set p [write_parameters $params_file $src $fig $corner]
    set cost(blocks) [expr {([clock milliseconds] - $t0) / 1e3}]

    set t0 [clock milliseconds]
    set vvp [compile_model $dir]
    if {$mode eq "overload"} {
        set model_recovery [model_overload [dict get $vvp swap] $pins]
        set tr_recovery [transistor_overload]
        set cost(all) [expr {([clock milliseconds] - $t_all) / 1e3}]
    } else {
        set model [model_step [dict get $vvp swap] model_swap $pins]
        set chop [model_step [dict get $vvp chop] model_chop $pins]
        lassign [model_levels [dict get $vvp swap] $pins] levels outs
        set cost(model) [expr {([clock milliseconds] - $t0) / 1e3}]

        # the default setting against the transistors' step, the others against two levels
        set t0 [clock milliseconds]
        if {$setting eq "default"} { set tr [transistor_step] } else { set tr [transistor_levels] }
        set cost(tr) [expr {([clock milliseconds] - $t0) / 1e3}]

        set eq [equations $p $levels $setting]
        write_gain_table [file join $dir model_gain.csv] $corner $levels $outs $tr [dict get $src vstep]
    }
} err]} {
    puts stderr "model bench: $err"
    exit 1
}

foreach note $deck::notes { puts "note: $note" }
puts "setting: $setting"
if {$mode eq "overload"} {
    puts [format "model_recovery_ms = %.4f" [expr {$model_recovery * 1e3}]]
    puts [format "tr_recovery_ms = %.4f" [expr {$tr_recovery * 1e3}]]
    puts [format "recovery_agree_pct = %.3f" [expr {100.0 * ($model_recovery / $tr_recovery - 1)}]]
    puts [format "cost_all_s = %.1f" $cost(all)]
    exit 0
}
puts [format "gain_vv = %.6f" [dict get $model gain]]
puts [format "agree_pct = %.5f" [expr {100.0 * ([dict get $model gain] / [dict get $tr gain] - 1)}]]
puts [format "nonlin_pct = %.3e" [odelia_model::nonlin_pct $levels $outs]]
puts [format "tr_gain_vv = %.6f" [dict get $tr gain]]
puts [format "tr_drift_pct = %.5f" [dict get $tr drift]]
puts [format "model_settle_ms = %.4f" [expr {[dict get $model settle] * 1e3}]]
if {[dict exists $tr settle]} {
    puts [format "tr_settle_ms = %.4f" [expr {[dict get $tr settle] * 1e3}]]
    puts [format "settle_agree_pct = %.3f" [expr {100.0 * ([dict get $model settle] / [dict get $tr settle] - 1)}]]
}
puts [format "chop_gain_vv = %.5f" [dict get $chop gain]]
puts [format "chop_error_pct = %.4f" [expr {100.0 * ([dict get $chop gain] / [dict get $model gain] - 1)}]]
puts [format "chop_error_eq_pct = %.4f" [expr {100.0 * [dict get $eq chop]}]]
puts [format "eq_gain_vv = %.6f" [dict get $eq gain]]
puts [format "eq_loop_gain = %.4g" [dict get $eq loop_gain]]
puts [format "eq_nonlin_pct = %.3e" [dict get $eq nonlin]]
puts [format "eq_q = %.4f" [dict get $eq q]]
puts [format "eq_f3db_khz = %.5f" [expr {[dict get $eq f3db] / 1e3}]]
puts [format "cost_blocks_s = %.1f" $cost(blocks)]
puts [format "cost_model_s = %.1f" $cost(model)]
puts [format "cost_tr_s = %.1f" $cost(tr)]
puts [format "cost_all_s = %.1f" [expr {([clock milliseconds] - $t_all) / 1e3}]]
