# Figures of the settings bench from its table (benches/settings.sp writes settings.dat): a 2 mV
# input, the default setting from the preset, then ln at tln, lp at tlp and the default again at
# tdefault (benches/timing.tcl). Each segment's output is the mean of its last window (0.2 ms),
# which must agree with the window before; every figure comes from means over whole clock periods.
#   recovery_ms    for each change, the time to the end of the last period whose mean lies more
#                  than 0.5% of the segment's output away from it; settings_recovery_ms the worst
#   peak_pct       for each change, the period mean farthest from the segment's output, % of it
#   cycle_pct      peak-to-peak of the period means over a segment's last 0.5 ms, % of its output
#   drift_pct      how far a segment's last window moved from the one before, % of its output
# A segment that has not settled before its two windows, or a record cut short, fails the script.
# Usage: tclsh meas/settings.tcl ?table? ; the table defaults to $SIGNOFF_DIR/settings.dat.
set here [file dirname [file normalize [info script]]]
source [file join $here odelia_meas.tcl]
source [file join $here .. benches timing.tcl]

set period $timing::period
set window 0.2e-3
set tol    0.005
set names  {ln lp default}

if {[catch {
    set file [odelia_meas::table_path $argv settings.dat]
    set d [odelia_meas::read_columns $file {time vod idd}]
    set t [dict get $d time]
    set vod [dict get $d vod]
    set tend [timing::get settings tend]
    odelia_meas::record_until $t $tend
    set changes [lmap n $names { timing::get settings t$n }]
    set ends [concat [lrange $changes 1 end] $tend]
    foreach name $names tc $changes te $ends {
        lassign [odelia_meas::plateau_drift $t $vod $te $window] out($name) drift($name)
        set recovery($name) [odelia_meas::settled_before $t $vod $tc $te $tc $out($name) $period $tol $window]
        set peak($name) 0.0
        foreach {a m} [odelia_meas::period_means $t $vod $tc $period $te] {
            set peak($name) [expr {max($peak($name), 100.0 * abs($m - $out($name)) / abs($out($name)))}]
        }
        set pm [odelia_meas::period_means $t $vod [expr {$te - 0.5e-3}] $period $te]
        set cycle($name) [expr {100.0 * [odelia_meas::pkpk [dict values $pm]] / abs($out($name))}]
        set idd($name) [odelia_meas::window_mean $t [dict get $d idd] [expr {$te - $window}] $te]
    }
    set first [lindex $changes 0]
    lassign [odelia_meas::plateau_drift $t $vod $first [expr {$first / 2}]] out(start) drift(start)
} err]} {
    puts stderr "settings.tcl: $err"
    exit 1
}
proc worst {arr} {
    upvar $arr a
    set w 0.0
    foreach n $::names { set w [expr {max($w, $a($n))}] }
    return $w
}
foreach name $names {
    puts [format "recovery_%s_ms = %.4f" $name [expr {$recovery($name) * 1e3}]]
    puts [format "peak_%s_pct = %.5f" $name $peak($name)]
    puts [format "out_%s_v = %.6f" $name $out($name)]
    puts [format "idd_%s_ua = %.4f" $name [expr {$idd($name) * 1e6}]]
}
puts [format "out_start_v = %.6f" $out(start)]
puts [format "settings_recovery_ms = %.4f" [expr {[worst recovery] * 1e3}]]
puts [format "settings_peak_pct = %.5f" [worst peak]]
puts [format "settings_cycle_pct = %.5f" [worst cycle]]
puts [format "settings_drift_pct = %.5f" [worst drift]]
