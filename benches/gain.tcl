# The gain bench, a command of signoff/odelia.toml: the whole circuit at 0 V and at the tran
# bench's step from the chopped loop's preset (benches/level.sp), in the setting that the row's
# `at` gives. The output's mean over the last window of each run gives the gain, its move from the
# window before shows whether it has settled, and the supply current comes from the 0 V run.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas odelia_meas.tcl]
source [file join $root model loop.tcl]
source [file join $root benches timing.tcl]
source [file join $root benches deck.tcl]

# the output's mean over tw2-tend and over tw1-tw2, and the supply current over tw2-tend
proc level_run {name vin} {
    set tw1 [timing::get level tw1]
    set tw2 [timing::get level tw2]
    set tend [timing::get level tend]
    deck::run $name benches/level.sp [list {^\.param vin = .*$} ".param vin = $vin"]
    set d [odelia_meas::read_columns [file join [deck::env SIGNOFF_DIR] $name level.dat] {time vod idd}]
    set t [dict get $d time]
    odelia_meas::record_until $t $tend
    set vod [dict get $d vod]
    list [odelia_meas::window_mean $t $vod $tw2 $tend] [odelia_meas::window_mean $t $vod $tw1 $tw2] \
        [odelia_meas::window_mean $t [dict get $d idd] $tw2 $tend]
}

if {[catch {
    set setting [deck::setting]
    set tran [deck::read_file [file join $root benches tran.sp]]
    set vstep [deck::value $tran {^\.param\s+vstep\s*=\s*(\S+)} "vstep in benches/tran.sp"]
    lassign [level_run zero 0] zero zero_before idd
    lassign [level_run step $vstep] step step_before
    set gain [expr {($step - $zero) / $vstep}]
    set drift [expr {100.0 * (($step - $zero) - ($step_before - $zero_before)) / ($step - $zero)}]
} err]} {
    puts stderr "gain bench: $err"
    exit 1
}
foreach note $deck::notes { puts "note: $note" }
puts "setting: $setting"
puts [format "gain_vv = %.5f" $gain]
puts [format "gain_drift_pct = %.5f" $drift]
puts [format "idd_ua = %.4f" [expr {$idd * 1e6}]]
puts [format "zero_uv = %.4f" [expr {$zero / 100 * 1e6}]]
