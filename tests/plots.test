# tcltest cases of doc/plots/prep.tcl, the tables of the datasheet's plots: known answers on a
# small made-up run folder, and missing input, which must fail.
package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root doc plots prep.tcl]
set tmp [file join [pwd] build tests plots]
file delete -force $tmp
file mkdir $tmp

proc near {a b tol} { expr {abs($a - $b) <= $tol} }
proc put {file text} { file mkdir [file dirname $file]; set fh [open $file w]; puts $fh $text; close $fh }
proc offset_run {name vals} {
    set run [file join $::tmp $name]
    set k 0
    foreach v $vals { put [file join $run spec offset tt_sample_[incr k] run.log] "offset_uv = $v" }
    return $run
}
proc rows {file} { set fh [open $file r]; set l [split [string trim [read $fh]] \n]; close $fh; return $l }

test plots-corners {corners and the offset_mc row's sample count come from the locked specification} -body {
    set limits [file join $root signoff odelia.limits.toml]
    list [plots::corners $limits] [plots::samples $limits offset_mc]
} -result {{tt ss_hot ff_cold ss_cold} 30}
test plots-offset-known {three samples in 2 uV bins, their mean and sigma} -body {
    set run [offset_run offset_known {-3 1 1.5}]
    lassign [plots::offset $run 3 2.0 $tmp] n mean sigma
    list $n [near $mean -0.16667 1e-4] [near $sigma 2.46644 1e-4] [rows [file join $tmp offset_hist.dat]]
} -result {3 1 1 {{center_uv count} {-3 1} {1 2}}}
test plots-offset-missing {a sample without its run fails} -body {
    plots::offset [offset_run offset_missing {-3 1}] 3 2.0 $tmp
} -returnCodes error -match glob -result {no run of offset at tt_sample_3*}
test plots-figure-missing {a log that does not print the figure fails} -body {
    plots::offset [offset_run offset_nofig {-3 x}] 2 2.0 $tmp
} -returnCodes error -match glob -result {*offset_uv = x is not a number}
test plots-step-known {an ideal 200 mV output step: period means 0 before and 200 mV after, 0 % off} -body {
    set run [file join $tmp step_known]
    set d [file join $run spec tran tt]
    set tstep [timing::get tran tstep]; set tend [timing::get tran tend]
    put [file join $d run.log] "gain_vv = 100"
    put [file join $d post.log] "settle_ms = 0.5"
    put [file join $d tran.dat] "time vod\n0 0\n[expr {$tstep - 1e-12}] 0\n$tstep 0.2\n$tend 0.2"
    plots::step $run tt $tmp
    set r [rows [file join $tmp step_tt.dat]]
    list [lindex $r 0] [llength $r] [lindex $r 1] [lindex $r 16]
} -result {{"tt, 0.50 ms" mean_mv dev_pct} 191 {-0.29000 0.000000 -100.00000} {0.01000 200.000000 0.00000}}
test plots-step-no-table {a run whose table is missing fails} -body {
    set run [file join $tmp step_no_table]
    put [file join $run spec tran tt run.log] "settle_ms = 0.5"
    plots::step $run tt $tmp
} -returnCodes error -match glob -result {*cannot read*tran.dat}
test plots-noise-no-table {a noise run without meas/noise.tcl's band table fails} -body {
    set run [file join $tmp noise_no_table]
    put [file join $run spec noise tt run.log] "noise_band_uv = 1.2\nfloor_nv = 38.9"
    plots::noise $run tt tt tt $tmp
} -returnCodes error -match glob -result {*cannot read*noise_band.dat}
test plots-noise-setting {a setting's run: its folder by pwr0 and pwr1, its floor and band in the title} -body {
    set run [file join $tmp noise_setting]
    set d [file join $run spec noise tt_pwr0_0_pwr1_1]
    put [file join $d run.log] ""
    put [file join $d post.log] "floor_nv = 32.3\nnoise_band_uv = 0.91"
    put [file join $d noise_band.dat] "freq_hz density_nv front_nv back_nv gain_vv\n10 33 32 3 100\n100 32.3 32 2 100"
    plots::noise $run [dict get [plots::setting_dirs tt] ln] set_ln "ln, tt" $tmp
    rows [file join $tmp noise_set_ln.dat]
} -result {{"ln, tt, 32.3 nV/rtHz, 0.91 uV rms" density_nv} {10 33} {100 32.3}}
test plots-noise-no-floor {a noise run that printed no floor fails} -body {
    set run [file join $tmp noise_no_floor]
    put [file join $run spec noise tt run.log] "noise_band_uv = 1.2"
    plots::noise $run tt tt tt $tmp
} -returnCodes error -match glob -result {*prints no floor_nv*}
proc gain_run {name csv} {
    set run [file join $::tmp $name]
    put [file join $run spec model tt model_gain.csv] $csv
    foreach b {tran fullscale} { put [file join $run spec $b tt run.log] "" }
    put [file join $run spec tran tt post.log] "gain_vv = 100.02"
    put [file join $run spec fullscale tt post.log] "gain_fs_vv = 100.03"
    return $run
}
test plots-gain-known {model rows at their interval's centre, the three transistor checks} -body {
    set run [gain_run gain_known "# a comment\nsource,vin_from_mv,vin_to_mv,vod_from_v,vod_to_v,gain_vv\nmodel,-10,-8,-1,-0.8,99.9\nmodel,8,10,0.8,1,99.8\ntransistors,0,2,0,0.2,100.01"]
    plots::gain $run tt $tmp
    list [rows [file join $tmp gain_tt.dat]] [rows [file join $tmp gain_check_tt.dat]]
} -result {{{"tt, model" gain_vv} {-9 99.900000} {9 99.800000}} {{"tt, transistors" gain_vv} {1 100.010000} {1 100.020000} {0 100.030000}}}
test plots-gain-garbled {a row that is not six numbers and a source fails} -body {
    plots::gain [gain_run gain_garbled "model,-10,-8,-1,x,99.9"] tt $tmp
} -returnCodes error -match glob -result {*unreadable line*}
test plots-gain-no-model {a table without model rows fails} -body {
    plots::gain [gain_run gain_nomodel "transistors,0,2,0,0.2,100.01"] tt $tmp
} -returnCodes error -match glob -result {*no model rows*}
test plots-main-not-a-run {a folder that is not a sign-off run fails} -body {
    plots::main [file join $tmp nothing] [file join $tmp out]
} -returnCodes error -match glob -result {*is not a sign-off run*}

cleanupTests
