set here [file dirname [file normalize [info script]]]
source [file join $here odelia_meas.tcl]

set period 20e-6   ;# the bench's 50 kHz clock
set tstep  1.0e-3  ;# the 2 mV step, after 1 ms of zero from preset integrators
set tend   4.5e-3
set vstep  2e-3

if {$argc >= 1} {
    set file [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set file [file join $env(SIGNOFF_DIR) tran.dat]
} else {
    puts stderr "tran.tcl: no table given and SIGNOFF_DIR is not set"
    exit 2
}
if {[catch {
    set d [odelia_meas::read_table $file]
    foreach need {time vod voc idd vtap} {
        if {![dict exists $d $need]} { error "column $need is missing from $file" }
    }
    set t [dict get $d time]
    set vod [dict get $d vod]
    if {[lindex $t end] < $tend - 1e-9} { error "the record ends at [lindex $t end] s, before $tend s" }
    # zero reading: the last 0.5 ms before the step; plateau: the last 1 ms
    set zero  [odelia_meas::window_mean $t $vod [expr {$tstep - 0.5e-3}] $tstep]
    set final [odelia_meas::window_mean $t $vod [expr {$tend - 1e-3}] $tend]
    set gain [expr {($final - $zero) / $vstep}]
    # settling from period means; the limit cycle as their peak-to-peak over the last 1 ms
    set pm [odelia_meas::period_means $t $vod 0.0 $period $tend]
    set settle [odelia_meas::settle_time $pm $period $tstep $zero $final 0.005]
    set last {}
    foreach {a m} $pm { if {$a >= $tend - 1e-3 - 1e-12} { lappend last $m } }
    set cycle [expr {100.0 * [odelia_meas::pkpk $last] / abs($final - $zero)}]
    set idd [odelia_meas::window_mean $t [dict get $d idd] [expr {$tend - 1e-3}] $tend]
    set ripple [odelia_meas::ripple_peak $t $vod [expr {$tend - 1e-3}] $period $tend]
    set vocm [odelia_meas::window_mean $t [dict get $d voc] [expr {$tend - 1e-3}] $tend]
    # taps over the last period: mean, and the step between its two halves
    set vt [dict get $d vtap]
    set t0 [expr {$tend - $period}]; set th [expr {$tend - $period / 2}]
    set tap [odelia_meas::window_mean $t $vt $t0 $tend]
    set tap_step [expr {[odelia_meas::window_mean $t $vt $th $tend] - [odelia_meas::window_mean $t $vt $t0 $th]}]
} err]} {
    puts stderr "tran.tcl: $err"
    exit 1
}
puts [format "gain_vv = %.5f" $gain]
puts [format "zero_mv = %.5f" [expr {$zero * 1e3}]]
puts [format "settle_ms = %.4f" [expr {$settle * 1e3}]]
puts [format "cycle_pct = %.5f" $cycle]
puts [format "idd_ua = %.4f" [expr {$idd * 1e6}]]
puts [format "ripple_mv = %.5f" [expr {$ripple * 1e3}]]
puts [format "vocm_v = %.5f" $vocm]
puts [format "tap_uv = %.3f" [expr {$tap * 1e6}]]
puts [format "tap_step_uv = %.4f" [expr {$tap_step * 1e6}]]
