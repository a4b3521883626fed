# Figures of the fullscale bench from its table (benches/fullscale.sp writes fullscale.dat). The
# input sits at +10 mV from power-up, goes to the 20 mV overload at tover and to -10 mV at trelease.
# Every figure comes from means of v(outp,outn) over whole clock periods, which start at multiples
# of 20 us; a plateau's value is the mean of its last window (0.2 ms).
#   startup_ms    from the start of the vddc ramp to the end of the last period whose mean lies
#                 more than 0.5% of the +10 mV plateau's value away from it
#   gain_fs_vv    (plateau at +10 mV - plateau at -10 mV) / 20 mV
#   recovery_ms   from the release to the end of the last period whose mean lies more than 0.5% of
#                 the -10 mV plateau's value away from it
#   drift_pct     the larger over both plateaus of |last window - the window before| / |plateau|:
#                 a plateau that still moves shows here
#   over_outp_v, over_outn_v, over_vod_v  the outputs over the last period of the overload
#   vocm_v, idd_ua  output common mode and vdd current over the last window
# A start-up or recovery that has not settled before the plateau's two windows begin, or a record
# cut short, fails the script rather than giving a figure.
# Usage: tclsh meas/fullscale.tcl ?table? ; the table defaults to $SIGNOFF_DIR/fullscale.dat.
set here [file dirname [file normalize [info script]]]
source [file join $here odelia_meas.tcl]

# timing and levels of benches/fullscale.sp
set period   20e-6
set tvddc    62e-6
set tover    3.0e-3
set trelease 3.5e-3
set tend     6.5e-3
set vfs      10e-3
set window   0.2e-3
set tol      0.005

# period means over [a, b], the settling time from t0 against band*|final|, and the guard that the
# settled stretch covers the plateau's two windows
proc settled_time {t vod a b t0 final} {
    global period window tol
    set pm [odelia_meas::period_means $t $vod $a $period $b]
    set s [odelia_meas::settle_time $pm $period $t0 0.0 $final $tol]
    if {$t0 + $s > $b - 2 * $window + 1e-12} {
        error [format "the output has not settled to %.1f%% by %.3f ms, before the windows of its plateau" \
                   [expr {100 * $tol}] [expr {($b - 2 * $window) * 1e3}]]
    }
    return $s
}

proc drift {t vod b} {
    global window
    set last [odelia_meas::window_mean $t $vod [expr {$b - $window}] $b]
    set before [odelia_meas::window_mean $t $vod [expr {$b - 2 * $window}] [expr {$b - $window}]]
    if {$last == 0} { error "a plateau reads exactly 0 V" }
    return [list $last [expr {100.0 * abs($last - $before) / abs($last)}]]
}

if {$argc >= 1} {
    set file [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set file [file join $env(SIGNOFF_DIR) fullscale.dat]
} else {
    puts stderr "fullscale.tcl: no table given and SIGNOFF_DIR is not set"
    exit 2
}
if {[catch {
    set d [odelia_meas::read_table $file]
    foreach need {time vod voc idd} {
        if {![dict exists $d $need]} { error "column $need is missing from $file" }
    }
    set t [dict get $d time]
    set vod [dict get $d vod]
    set voc [dict get $d voc]
    if {[lindex $t end] < $tend - 1e-9} { error "the record ends at [lindex $t end] s, before $tend s" }

    # plateaus and their drift
    lassign [drift $t $vod $tover] pos drift_pos
    lassign [drift $t $vod $tend] neg drift_neg
    set gain [expr {($pos - $neg) / (2 * $vfs)}]

    # start-up from vddc, recovery from the release
    set startup [settled_time $t $vod 0.0 $tover $tvddc $pos]
    set recovery [settled_time $t $vod $trelease $tend $trelease $neg]

    # the overload's last period
    set a [expr {$trelease - $period}]
    set over_vod [odelia_meas::window_mean $t $vod $a $trelease]
    set over_voc [odelia_meas::window_mean $t $voc $a $trelease]
    set vocm [odelia_meas::window_mean $t $voc [expr {$tend - $window}] $tend]
    set idd [odelia_meas::window_mean $t [dict get $d idd] [expr {$tend - $window}] $tend]
} err]} {
    puts stderr "fullscale.tcl: $err"
    exit 1
}
puts [format "gain_fs_vv = %.5f" $gain]
puts [format "plateau_neg_v = %.6f" $neg]
puts [format "plateau_pos_v = %.6f" $pos]
puts [format "startup_ms = %.4f" [expr {$startup * 1e3}]]
puts [format "recovery_ms = %.4f" [expr {$recovery * 1e3}]]
puts [format "drift_neg_pct = %.5f" $drift_neg]
puts [format "drift_pos_pct = %.5f" $drift_pos]
puts [format "drift_pct = %.5f" [expr {max($drift_neg, $drift_pos)}]]
puts [format "over_vod_v = %.5f" $over_vod]
puts [format "over_outp_v = %.5f" [expr {$over_voc + $over_vod / 2}]]
puts [format "over_outn_v = %.5f" [expr {$over_voc - $over_vod / 2}]]
puts [format "vocm_v = %.5f" $vocm]
puts [format "idd_ua = %.4f" [expr {$idd * 1e6}]]
