# The model bench, a command of signoff/odelia.toml, at the corner that signoff gives: the block
# benches that the model's parameters come from, the parameter file, the model (model/odelia.sv in
# Icarus) on the tran bench's stimulus and over +-10 mV, and the whole circuit on transistors at the
# tran bench's two input levels from the chopped loop's preset (benches/model.sp). Every run must
# succeed; a failed one, or a figure that is not there, exits 1.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas odelia_meas.tcl]
source [file join $root model loop.tcl]
source [file join $root benches timing.tcl]

proc need_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set" }
    return $::env($name)
}

proc read_file {path} {
    set fh [open $path r]; set text [read $fh]; close $fh
    return $text
}

# the value of the first line of `text` that matches `re` (its one group), as a number
proc deck_value {text re what} {
    if {![regexp -line -nocase $re $text -> v]} { error "no $what found" }
    odelia_model::spice_number $v
}

# lines of an ngspice log that void its figures (as signoff reads a deck's log)
set spice_errors {^\s*(Error|ERROR|Fatal|FATAL)\M(?!\s*=)|error:|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|Message: .*(failed to|cannot open|mismatched)|^Too (few|many) parameters for subcircuit|failed!}

# Runs a deck at this corner in its own folder: a title, the header, the cells, then the deck
# without its title and with its own includes made whole. Returns {name value ...} of the lines "name = number" it printed.
proc spice {name deck {changes {}}} {
    global root dir spice_errors notes
    set text [read_file [file join $root $deck]]
    # its first line is its title, unless it is a dot command
    if {[string index $text 0] ne "."} { set text [string range $text [string first \n $text] end] }
    set base [file dirname [file join $root $deck]]
    set text [regsub -all -line {^(\.include\s+)"([^/"][^"]*)"} $text "\\1\"$base/\\2\""]
    foreach {re line} $changes {
        if {![regsub -line $re $text $line text]} { error "$deck has no line matching $re" }
    }
    set folder [file join $dir $name]
    file mkdir $folder
    set fh [open [file join $folder run.sp] w]
    puts $fh "* model bench: $deck at $::env(SIGNOFF_CORNER)"
    puts $fh ".include \"[need_env SIGNOFF_HEADER]\""
    puts $fh ".include \"[need_env SIGNOFF_NETLIST]\""
    puts $fh $text
    close $fh
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b run.sp >run.log 2>@1} err]
    cd $here
    set log [read_file [file join $folder run.log]]
    set bad [regexp -all -inline -line $spice_errors $log]
    if {$failed || [llength $bad]} {
        error "ngspice failed on $deck: [expr {[llength $bad] ? [lindex $bad 0] : $err}] (see $folder/run.log)"
    }
    if {[string match "*Transient op finished*" $log]} {
        lappend notes "$deck: the operating point converged only by ngspice's transient fallback"
    }
    set out [dict create]
    foreach {all n v} [regexp -all -inline -line {^(\w+) = (\S+)\s*$} $log] {
        if {[string is double -strict $v]} { dict set out $n $v }
    }
    return $out
}

proc figure {values name deck} {
    if {![dict exists $values $name]} { error "$deck printed no $name" }
    return [dict get $values $name]
}

# Icarus: the model on a piecewise-linear source (corners {t v ...}), the clock of the tran bench;
# returns the record's columns
proc model_run {vvp name corners tend trec} {
    global dir params_file
    set stim [file join $dir $name.stim]
    set fh [open $stim w]
    foreach {t v} $corners { puts $fh [format "%.9e %.9e" $t $v] }
    close $fh
    set rec [file join $dir $name.dat]
    set args [list +odelia_params=$params_file +stim=$stim +record=$rec \
                  +period=$timing::period +thigh=[timing::get tran thigh] +tstart=[timing::get tran tstart] \
                  +tend=$tend +trec=$trec +vcm=$::source(vcm) +ibias=$::source(ibias) \
                  +vdd=[need_env SIGNOFF_VDD] +vddc=[need_env SIGNOFF_VDDC]]
    if {[catch {exec vvp -n $vvp {*}$args >[file join $dir $name.log] 2>@1} err]} {
        error "the model failed on $name: $err (see $dir/$name.log)"
    }
    set log [read_file [file join $dir $name.log]]
    if {[regexp -line {^(FATAL|ERROR|WARNING).*} $log line]} { error "the model on $name: $line" }
    set d [odelia_meas::read_columns $rec {time vod}]
    if {[lindex [dict get $d time] end] < $tend - 1e-9} { error "the model's record of $name ends early" }
    return $d
}

set notes {}
set t_all [clock milliseconds]
if {[catch {
    set dir [need_env SIGNOFF_DIR]
    set corner [need_env SIGNOFF_CORNER]
    set vdd [need_env SIGNOFF_VDD]

    # ---- the tran bench's source, and the pins' and taps' wires of the top level
    set tran [read_file [file join $root benches tran.sp]]
    set top [read_file [file join $root spice odelia.spice]]
    set mine [read_file [file join $root benches model.sp]]
    foreach key {Rsp Cpp Vcm Iib} {
        if {![regexp -line "^$key .*" $tran line]} { error "benches/tran.sp has no $key" }
        if {[string first "\n$line\n" "\n$mine\n"] < 0} { error "benches/model.sp differs from the tran bench: $line" }
    }
    set source(rs) [deck_value $tran {^Rsp\s+\S+\s+\S+\s+(\S+)} "source resistance in benches/tran.sp"]
    set source(cpp) [deck_value $tran {^Cpp\s+\S+\s+\S+\s+(\S+)} "pin capacitor in benches/tran.sp"]
    set source(vcm) [deck_value $tran {^Vcm\s+vcm\s+0\s+dc\s+(\S+)} "vcm in benches/tran.sp"]
    set source(ibias) [deck_value $tran {^Iib\s+vdd\s+ibias\s+dc\s+(\S+)} "ibias in benches/tran.sp"]
    set source(vstep) [deck_value $tran {^\.param\s+vstep\s*=\s*(\S+)} "vstep in benches/tran.sp"]
    set wire(inp) [deck_value $top {^Xwinp\s+inp\s+\S+\s+cparasitic\s+c=(\S+)} "wire load of inp"]
    set wire(tp) [deck_value $top {^Xwtp\s+tp\s+\S+\s+cparasitic\s+c=(\S+)} "wire load of tp"]
    set wire(fbp) [deck_value $top {^Xwfbp\s+fbp\s+\S+\s+cparasitic\s+c=(\S+)} "wire load of fbp"]

    # ---- block benches, one ngspice run at a time
    set t0 [clock milliseconds]
    set fig [dict create]
    foreach {bench names} {
        preamp {pre_a pre_b}
        gm1    {gm1_us gm1_swing_v}
        gm2    {gm2_gm_ns gm2_rout_gohm gm2_out_lo_v gm2_out_hi_v}
        div    {div_beta}
        buf    {buf_gbw_khz buf_out_lo_v buf_out_hi_v}
        model  {model_c1_pf model_c2_pf model_cin_a_pf model_cin_b_pf model_rtap_kohm model_rout1_gohm
                model_rout1_fs_gohm model_v1_fs_v}
    } {
        set deck benches/blocks/$bench.sp
        set got [spice block_$bench $deck]
        foreach n $names { dict set fig $n [figure $got $n $deck] }
    }
    set t_blocks [expr {([clock milliseconds] - $t0) / 1e3}]

    # ---- the parameter file
    set p [dict create \
        rs        $source(rs) \
        c_pin     [expr {$source(cpp) + $wire(inp)}] \
        c_in_a    [expr {[dict get $fig model_cin_a_pf] * 1e-12}] \
        c_in_b    [expr {[dict get $fig model_cin_b_pf] * 1e-12}] \
        r_tap     [expr {[dict get $fig model_rtap_kohm] * 1e3}] \
        c_tap     [expr {$wire(tp) + $wire(fbp)}] \
        beta      [dict get $fig div_beta] \
        a_a       [dict get $fig pre_a] \
        a_b       [dict get $fig pre_b] \
        gm1       [expr {[dict get $fig gm1_us] * 1e-6}] \
        rout1     [expr {[dict get $fig model_rout1_gohm] * 1e9}] \
        rout1_fs  [expr {[dict get $fig model_rout1_fs_gohm] * 1e9}] \
        v1_fs     [dict get $fig model_v1_fs_v] \
        c1        [expr {[dict get $fig model_c1_pf] * 1e-12}] \
        v1_range  [dict get $fig gm1_swing_v] \
        gm2       [expr {[dict get $fig gm2_gm_ns] * 1e-9}] \
        rout2     [expr {[dict get $fig gm2_rout_gohm] * 1e9}] \
        c2        [expr {[dict get $fig model_c2_pf] * 1e-12}] \
        v2_bottom [dict get $fig gm2_out_lo_v] \
        v2_top    [expr {$vdd - [dict get $fig gm2_out_hi_v]}] \
        gbw       [expr {[dict get $fig buf_gbw_khz] * 1e3}] \
        vo_bottom [dict get $fig buf_out_lo_v] \
        vo_top    [expr {$vdd - [dict get $fig buf_out_hi_v]}]]
    set params_file [file join $dir odelia_params.txt]
    odelia_model::write_params $params_file $p [list \
        "ODELIA model parameters at $corner (vdd $vdd V, $::env(SIGNOFF_TEMP) C), written by benches/model.tcl" \
        "from the block benches at this corner: preamp.sp (a_a, a_b), gm1.sp (gm1, v1_range), gm2.sp" \
        "(gm2, rout2, v2_bottom, v2_top), div.sp (beta), buf.sp (gbw, vo_bottom, vo_top), model.sp" \
        "(c1, c2, c_in_a, c_in_b, r_tap, rout1, rout1_fs, v1_fs); from benches/tran.sp (rs, c_pin with" \
        "the pin's wire) and spice/odelia.spice (c_tap, the taps' wires). SI units."]
    set p [odelia_model::read_params $params_file]

    # ---- the model: the tran bench's stimulus, port swapping and classic chopping
    set t0 [clock milliseconds]
    set sources [list [file join $root model odelia.sv] [file join $root model odelia_tb.sv]]
    foreach {swap vvp} [list 1 [file join $dir odelia.vvp] 0 [file join $dir odelia_chop.vvp]] {
        if {[catch {exec iverilog -g2012 -Podelia_tb.SWAP=$swap -o $vvp {*}$sources 2>@1} err]} {
            error "iverilog: $err"
        }
    }
    set tzero [timing::get tran tzero]
    set tstep [timing::get tran tstep]
    set tend [timing::get tran tend]
    set vstep $source(vstep)
    # the tran bench's step: 0 V, then vstep over 100 ns at tstep
    set stim [list 0 0 $tstep 0 [expr {$tstep + 100e-9}] $vstep $tend $vstep]
    foreach {mode vvp} [list swap [file join $dir odelia.vvp] chop [file join $dir odelia_chop.vvp]] {
        set d [model_run $vvp model_$mode $stim $tend 0.1e-6]
        set t [dict get $d time]; set vod [dict get $d vod]
        set zero [odelia_meas::window_mean $t $vod $tzero $tstep]
        set final [odelia_meas::window_mean $t $vod [expr {$tend - 1e-3}] $tend]
        set gain($mode) [expr {($final - $zero) / $vstep}]
        if {$mode eq "swap"} {
            set pm [odelia_meas::period_means $t $vod 0.0 $timing::period $tend]
            set settle [odelia_meas::settle_time $pm $timing::period $tstep $zero $final 0.005]
        }
    }

    # over +-10 mV: levels 2 mV apart, the first held 10 ms, the rest 4 ms; each level's output is
    # the mean of its last 0.4 ms, which must agree with the 0.4 ms before it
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
    set t [expr {[lindex $ends end] + 10e-6}]
    lappend stim $t [lindex $stim end]
    set d [model_run [file join $dir odelia.vvp] model_levels $stim $t 1e-6]
    set tt [dict get $d time]; set vod [dict get $d vod]
    set outs {}; set drift 0.0
    foreach b $ends {
        set m [odelia_meas::window_mean $tt $vod [expr {$b - 0.4e-3}] $b]
        set before [odelia_meas::window_mean $tt $vod [expr {$b - 0.8e-3}] [expr {$b - 0.4e-3}]]
        lappend outs $m
        set drift [expr {max($drift, abs($m - $before))}]
    }
    set span [expr {[lindex $outs end] - [lindex $outs 0]}]
    set drift_pct [expr {100.0 * $drift / abs($span)}]
    if {$drift_pct > 0.005} { error [format "the model's levels have not settled: %.2g%% of full scale" $drift_pct] }
    set nonlin [odelia_model::nonlin_pct $levels $outs]
    set t_model [expr {([clock milliseconds] - $t0) / 1e3}]

    # ---- transistors: the whole circuit at 0 V and vstep, each from the preset
    set t0 [clock milliseconds]
    set tw1 [timing::get model tw1]
    set tw2 [timing::get model tw2]
    set trend [timing::get model tend]
    foreach {k v} [list 0 0 1 $vstep] {
        spice tr_$k benches/model.sp [list {^\.param vin = .*$} ".param vin = $v"]
        set d [odelia_meas::read_columns [file join $dir tr_$k model.dat] {time vod}]
        set t [dict get $d time]; set vod [dict get $d vod]
        if {[lindex $t end] < $trend - 1e-9} { error "the transistor run at $v V ends early" }
        set tr($k) [odelia_meas::window_mean $t $vod $tw2 $trend]
        set trd($k) [expr {$tr($k) - [odelia_meas::window_mean $t $vod $tw1 $tw2]}]
    }
    set t_tr [expr {([clock milliseconds] - $t0) / 1e3}]
    set tr_gain [expr {($tr(1) - $tr(0)) / $vstep}]
    set tr_drift_pct [expr {100.0 * ($trd(1) - $trd(0)) / ($tr(1) - $tr(0))}]
    set agree [expr {100.0 * ($gain(swap) - $tr_gain) / $tr_gain}]

    # ---- the loop's equations on the same parameters
    set u [odelia_model::u [dict get $p a_a] [dict get $p gm1] [dict get $p c1]]
    set y [odelia_model::y [dict get $p gm2] [dict get $p c2]]
    set beta [dict get $p beta]
    set w0 [odelia_model::w0 $beta $u $y]
    set q [odelia_model::q $beta $u $y]
    set f3 [odelia_model::f3db $w0 $q]
    set tl [odelia_model::loop_gain [dict get $p a_a] [dict get $p gm1] [dict get $p rout1] $beta]
    set k1 [expr {([dict get $p rout1] / [dict get $p rout1_fs] - 1) / [dict get $p v1_fs] ** 2}]
    set eq_outs [lmap v $levels { odelia_model::static_out $v $beta [dict get $p a_a] [dict get $p gm1] [dict get $p rout1] $k1 }]
    set eq_nonlin [odelia_model::nonlin_pct $levels $eq_outs]
    set fck [expr {1.0 / $timing::period}]
    set chop_eq [expr {[odelia_model::source_rc_error chop [dict get $p rs] [dict get $p c_in_a] $fck]
                       - [odelia_model::source_rc_error chop [dict get $p r_tap] [dict get $p c_in_b] $fck]}]

    # ---- the table for the datasheet: incremental gain between neighbouring levels
    set fh [open [file join $dir model_gain.csv] w]
    puts $fh "# ODELIA closed-loop gain over +-10 mV at $corner: model (model/odelia.sv, parameters from the block benches"
    puts $fh "# at this corner, odelia_params.txt) and transistors (the whole circuit, benches/model.sp, each level from the preset)"
    puts $fh "source,vin_from_mv,vin_to_mv,vod_from_v,vod_to_v,gain_vv"
    for {set k 0} {$k + 1 < [llength $levels]} {incr k} {
        set a [lindex $levels $k]; set b [lindex $levels $k+1]
        set oa [lindex $outs $k]; set ob [lindex $outs $k+1]
        puts $fh [format "model,%g,%g,%.9f,%.9f,%.6f" [expr {$a * 1e3}] [expr {$b * 1e3}] $oa $ob [expr {($ob - $oa) / ($b - $a)}]]
    }
    puts $fh [format "transistors,0,%g,%.9f,%.9f,%.6f" [expr {$vstep * 1e3}] $tr(0) $tr(1) $tr_gain]
    close $fh
} err]} {
    puts stderr "model bench: $err"
    exit 1
}

foreach note $notes { puts "note: $note" }
puts [format "gain_vv = %.6f" $gain(swap)]
puts [format "agree_pct = %.5f" $agree]
puts [format "nonlin_pct = %.3e" $nonlin]
puts [format "tr_gain_vv = %.6f" $tr_gain]
puts [format "tr_drift_pct = %.5f" $tr_drift_pct]
puts [format "model_settle_ms = %.4f" [expr {$settle * 1e3}]]
puts [format "model_nonlin_drift_pct = %.2e" $drift_pct]
puts [format "chop_gain_vv = %.5f" $gain(chop)]
puts [format "chop_error_pct = %.4f" [expr {100.0 * ($gain(chop) / $gain(swap) - 1)}]]
puts [format "chop_error_eq_pct = %.4f" [expr {100.0 * $chop_eq}]]
puts [format "eq_gain_vv = %.6f" [odelia_model::closed_gain $beta $tl]]
puts [format "eq_loop_gain = %.4g" $tl]
puts [format "eq_nonlin_pct = %.3e" $eq_nonlin]
puts [format "eq_q = %.4f" $q]
puts [format "eq_f3db_khz = %.5f" [expr {$f3 / 1e3}]]
puts [format "cost_blocks_s = %.1f" $t_blocks]
puts [format "cost_model_s = %.1f" $t_model]
puts [format "cost_tr_s = %.1f" $t_tr]
puts [format "cost_all_s = %.1f" [expr {([clock milliseconds] - $t_all) / 1e3}]]
