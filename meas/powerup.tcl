# Figures of the powerup bench from its table (benches/powerup.sp writes powerup.dat): vdd and vcm
# rise from 0 V, ibias at tibias, vddc at tvddc (benches/timing.tcl), the input sits at +10 mV.
# The output figures come from means of v(outp,outn) over whole clock periods.
#   startup_ms    from the start of the vddc ramp to the end of the last period whose mean lies
#                 more than 0.5% of the plateau's value away from it
#   plateau_pos_v the mean of the last window (0.2 ms)
#   drift_pct     |last window - the window before| / |plateau|: a plateau that still moves
#   vocm_v, idd_ua  output common mode and vdd current over the last window
#   gmbias_startup_us  from the start of the ibias ramp to the last time that the constant-gm
#                 cell's unit current (the voltage across its Rb) lay more than 5% from its value
#                 over the last window; 0 if it was already there
# A start-up that has not settled before the plateau's two windows begin, or a record cut short,
# fails the script rather than giving a figure.
# Usage: tclsh meas/powerup.tcl ?table? ; the table defaults to $SIGNOFF_DIR/powerup.dat.
set here [file dirname [file normalize [info script]]]
source [file join $here odelia_meas.tcl]
source [file join $here .. benches timing.tcl]

set period   $timing::period
set tvddc    [timing::get powerup tvddc]
set tibias   [timing::get powerup tibias]
set tend     [timing::get powerup tend]
set window   0.2e-3
set tol      0.005

if {[catch {
    set file [odelia_meas::table_path $argv powerup.dat]
    set d [odelia_meas::read_columns $file {time vod voc idd vrb}]
    set t [dict get $d time]
    set vod [dict get $d vod]
    odelia_meas::record_until $t $tend
    lassign [odelia_meas::plateau_drift $t $vod $tend $window] pos drift
    set startup [odelia_meas::settled_before $t $vod 0.0 $tend $tvddc $pos $period $tol $window]
    set vocm [odelia_meas::window_mean $t [dict get $d voc] [expr {$tend - $window}] $tend]
    set idd [odelia_meas::window_mean $t [dict get $d idd] [expr {$tend - $window}] $tend]
    set vrb [dict get $d vrb]
    set final [odelia_meas::window_mean $t $vrb [expr {$tend - $window}] $tend]
    if {!($final > 0)} { error "the constant-gm cell carries no current at the end" }
    set last 0.0
    foreach ti $t v $vrb { if {abs($v - $final) > 0.05 * $final} { set last $ti } }
    set gmbias [expr {max(0.0, $last - $tibias)}]
} err]} {
    puts stderr "powerup.tcl: $err"
    exit 1
}
puts [format "startup_ms = %.4f" [expr {$startup * 1e3}]]
puts [format "plateau_pos_v = %.6f" $pos]
puts [format "drift_pct = %.5f" $drift]
puts [format "vocm_v = %.5f" $vocm]
puts [format "idd_ua = %.4f" [expr {$idd * 1e6}]]
puts [format "gmbias_startup_us = %.3f" [expr {$gmbias * 1e6}]]
