set here [file dirname [file normalize [info script]]]
source [file join $here odelia_meas.tcl]

source [file join $here .. benches timing.tcl]
set period $timing::period
set tzero  [timing::get tran tzero]   ;# zero reading from here to the step
set tstep  [timing::get tran tstep]   ;# the 2 mV step
set tend   [timing::get tran tend]
set vstep  2e-3

if {[catch {
    set file [odelia_meas::table_path $argv tran.dat]
    set d [odelia_meas::read_columns $file {time vod voc idd vtap}]
    set t [dict get $d time]
    set vod [dict get $d vod]
    odelia_meas::record_until $t $tend
    # zero reading: tzero to the step; plateau: the last 1 ms
    set zero  [odelia_meas::window_mean $t $vod $tzero $tstep]
    # the zero reading settled: its second half less its first, input-referred
    set tmid [expr {($tzero + $tstep) / 2}]
    set zero_drift [expr {([odelia_meas::window_mean $t $vod $tmid $tstep] - [odelia_meas::window_mean $t $vod $tzero $tmid]) / 100}]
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
    # taps over the last whole period of the bench's clock: mean, and p2's mean less p1's
    set vt [dict get $d vtap]
    set tstart [timing::get tran tstart]
    set tp1 [expr {floor(($tend + $tstart) / $period + 1e-9) * $period - $tstart - $period}]
    set tp2 [expr {$tp1 + [timing::get tran thigh]}]
    set tpe [expr {$tp1 + $period}]
    set tap [odelia_meas::window_mean $t $vt $tp1 $tpe]
    set tap_step [expr {[odelia_meas::window_mean $t $vt $tp2 $tpe] - [odelia_meas::window_mean $t $vt $tp1 $tp2]}]
} err]} {
    puts stderr "tran.tcl: $err"
    exit 1
}
puts [format "gain_vv = %.5f" $gain]
puts [format "zero_mv = %.5f" [expr {$zero * 1e3}]]
puts [format "zero_drift_uv = %.5f" [expr {$zero_drift * 1e6}]]
puts [format "settle_ms = %.4f" [expr {$settle * 1e3}]]
puts [format "cycle_pct = %.5f" $cycle]
puts [format "idd_ua = %.4f" [expr {$idd * 1e6}]]
puts [format "ripple_mv = %.5f" [expr {$ripple * 1e3}]]
puts [format "vocm_v = %.5f" $vocm]
puts [format "tap_uv = %.3f" [expr {$tap * 1e6}]]
puts [format "tap_step_uv = %.4f" [expr {$tap_step * 1e6}]]
