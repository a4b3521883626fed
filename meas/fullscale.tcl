# Figures of the fullscale bench from its table (benches/fullscale.sp writes fullscale.dat). The
# input sits at +10 mV from the preset, goes to the 20 mV overload at tover and to -10 mV at
# trelease (benches/timing.tcl). Every figure comes from means of v(outp,outn) over whole clock
# periods; a plateau's value is the mean of its last window (0.2 ms).
#   gain_fs_vv    (plateau at +10 mV - plateau at -10 mV) / 20 mV
#   recovery_ms   from the release to the end of the last period whose mean lies more than 0.5% of
#                 the -10 mV plateau's value away from it
#   drift_pct     the larger over both plateaus of |last window - the window before| / |plateau|:
#                 a plateau that still moves shows here
#   over_outp_v, over_outn_v, over_vod_v  the outputs over the last period of the overload
#   vocm_v, idd_ua  output common mode and vdd current over the last window
# A recovery that has not settled before the plateau's two windows begin, or a record cut short,
# fails the script rather than giving a figure.
# Usage: tclsh meas/fullscale.tcl ?table? ; the table defaults to $SIGNOFF_DIR/fullscale.dat.
set here [file dirname [file normalize [info script]]]
source [file join $here odelia_meas.tcl]
source [file join $here .. benches timing.tcl]

set period   $timing::period
set tover    [timing::get fullscale tover]
set trelease [timing::get fullscale trelease]
set tend     [timing::get fullscale tend]
set vfs      10e-3
set window   0.2e-3
set tol      0.005

if {[catch {
    set file [odelia_meas::table_path $argv fullscale.dat]
    set d [odelia_meas::read_columns $file {time vod voc idd}]
    set t [dict get $d time]
    set vod [dict get $d vod]
    set voc [dict get $d voc]
    odelia_meas::record_until $t $tend

    # plateaus and their drift, the recovery from the release
    lassign [odelia_meas::plateau_drift $t $vod $tover $window] pos drift_pos
    lassign [odelia_meas::plateau_drift $t $vod $tend $window] neg drift_neg
    set gain [expr {($pos - $neg) / (2 * $vfs)}]
    set recovery [odelia_meas::settled_before $t $vod $trelease $tend $trelease $neg $period $tol $window]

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
puts [format "recovery_ms = %.4f" [expr {$recovery * 1e3}]]
puts [format "drift_neg_pct = %.5f" $drift_neg]
puts [format "drift_pos_pct = %.5f" $drift_pos]
puts [format "drift_pct = %.5f" [expr {max($drift_neg, $drift_pos)}]]
puts [format "over_vod_v = %.5f" $over_vod]
puts [format "over_outp_v = %.5f" [expr {$over_voc + $over_vod / 2}]]
puts [format "over_outn_v = %.5f" [expr {$over_voc - $over_vod / 2}]]
puts [format "vocm_v = %.5f" $vocm]
puts [format "idd_ua = %.4f" [expr {$idd * 1e6}]]
