# tables for doc/plots/*.gp from one sign-off run: tclsh doc/plots/prep.tcl RUN OUT (OUT is emptied)
namespace eval plots {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}
source [file join $plots::root meas odelia_meas.tcl]
source [file join $plots::root benches timing.tcl]

# the corners of the locked specification, in its order
proc plots::corners {limits} {
    set fh [open $limits r]; set text [read $fh]; close $fh
    set names {}
    foreach block [regexp -all -inline -indices {\[\[corner\]\]} $text] {
        set rest [string range $text [lindex $block 1] end]
        if {![regexp {\n\s*name\s*=\s*"([^"]+)"} $rest -> n]} { error "$limits: a corner without a name" }
        lappend names $n
    }
    if {![llength $names]} { error "$limits: no corner" }
    return $names
}

# the sample count of a row of the locked specification
proc plots::samples {limits row} {
    set fh [open $limits r]; set text [read $fh]; close $fh
    foreach block [split [string map [list {[[spec]]} \x01] $text] \x01] {
        if {[regexp "\\n\\s*name\\s*=\\s*\"$row\"" $block] && [regexp {\n\s*samples\s*=\s*(\d+)} $block -> n]} {
            return $n
        }
    }
    error "$limits: row $row has no sample count"
}

# the last figure NAME that a run printed as "NAME = number": the deck into run.log, a post script
# into post.log
proc plots::figure {dir name} {
    set log [file join $dir run.log]
    if {![file readable $log]} { error "cannot read $log" }
    set text ""
    foreach f [list $log [file join $dir post.log]] {
        if {[file readable $f]} { set fh [open $f r]; append text [read $fh] \n; close $fh }
    }
    set found [regexp -all -inline -line "^$name = (\\S+)\\s*\$" $text]
    if {![llength $found]} { error "$dir prints no $name" }
    set v [lindex $found end]
    if {![string is double -strict $v]} { error "$dir: $name = $v is not a number" }
    return $v
}

proc plots::rundir {run bench corner} {
    set d [file join $run spec $bench $corner]
    if {![file isdirectory $d]} { error "no run of $bench at $corner: $d is missing" }
    return $d
}

proc plots::write {file header rows} {
    set fh [open $file w]
    puts $fh $header
    foreach r $rows { puts $fh $r }
    close $fh
}

# period means of the differential output: rows of time from t0 (ms, the period's middle) and mean
proc plots::means {t y t0 tend scale} {
    set period $timing::period
    set rows {}
    foreach {a m} [odelia_meas::period_means $t $y 0.0 $period $tend] {
        lappend rows [list [expr {($a + $period / 2 - $t0) * 1e3}] [expr {$m * $scale}]]
    }
    return $rows
}

# step: period means of the 2 mV step (mV) and their distance from the final value in % of the step
proc plots::step {run corner out} {
    set d [rundir $run tran $corner]
    set settle [figure $d settle_ms]
    set tab [odelia_meas::read_columns [file join $d tran.dat] {time vod}]
    set t [dict get $tab time]; set vod [dict get $tab vod]
    set tstep [timing::get tran tstep]; set tend [timing::get tran tend]
    if {[lindex $t end] < $tend - 1e-9} { error "$d/tran.dat ends before [expr {$tend * 1e3}] ms" }
    set zero [odelia_meas::window_mean $t $vod [timing::get tran tzero] $tstep]
    set final [odelia_meas::window_mean $t $vod [expr {$tend - 1e-3}] $tend]
    set rows {}
    foreach r [means $t $vod $tstep $tend 1e3] {
        lassign $r x m
        lappend rows [format "%.5f %.6f %.5f" $x $m [expr {100 * ($m * 1e-3 - $final) / ($final - $zero)}]]
    }
    write [file join $out step_$corner.dat] [format {"%s, %.2f ms" mean_mv dev_pct} $corner $settle] $rows
}

# overload: period means of the fullscale bench's output (V) and, after the release, their distance
# from the -10 mV plateau in % of it
proc plots::overload {run corner out} {
    set d [rundir $run fullscale $corner]
    set rec [figure $d recovery_ms]
    set neg [figure $d plateau_neg_v]
    set tab [odelia_meas::read_columns [file join $d fullscale.dat] {time vod}]
    set t [dict get $tab time]; set vod [dict get $tab vod]
    set tend [timing::get fullscale tend]; set trel [timing::get fullscale trelease]
    if {[lindex $t end] < $tend - 1e-9} { error "$d/fullscale.dat ends before [expr {$tend * 1e3}] ms" }
    set rows {}
    foreach r [means $t $vod 0.0 $tend 1.0] {
        lassign $r x m
        set dev NaN
        if {$x * 1e-3 > $trel} { set dev [format %.5f [expr {100 * ($m - $neg) / abs($neg)}]] }
        lappend rows [format "%.5f %.6f %s" $x $m $dev]
    }
    write [file join $out overload_$corner.dat] [format {"%s, %.2f ms" mean_v dev_pct} $corner $rec] $rows
}

# noise: the composed input density up to the -3 dB corner, as meas/noise.tcl wrote it, of the
# run in spec/noise/RUNDIR (a corner, or a corner and a setting), into OUT/noise_NAME.dat
proc plots::noise {run rundir name label out} {
    set d [rundir $run noise $rundir]
    set band [figure $d noise_band_uv]
    set floor [figure $d floor_nv]
    set tab [odelia_meas::read_columns [file join $d noise_band.dat] {freq_hz density_nv}]
    set rows {}
    foreach f [dict get $tab freq_hz] n [dict get $tab density_nv] { lappend rows "$f $n" }
    write [file join $out noise_$name.dat] [format {"%s, %.1f nV/rtHz, %.2f uV rms" density_nv} $label $floor $band] $rows
}

# the settings' runs of a bench at a corner, by the rows' pwr0 and pwr1
proc plots::setting_dirs {corner} {
    list default $corner lp ${corner}_pwr0_1_pwr1_0 ln ${corner}_pwr0_0_pwr1_1 k3 ${corner}_pwr0_1_pwr1_1
}

# offset: the residual input offset of each mismatch sample at tt, in bins of `bin` uV
proc plots::offset {run count bin out} {
    set vals {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend vals [figure [rundir $run offset tt_sample_$k] offset_uv]
    }
    set n [llength $vals]
    set mean [expr {[tcl::mathop::+ {*}$vals] / $n}]
    set ss 0.0
    foreach v $vals { set ss [expr {$ss + ($v - $mean) ** 2}] }
    set sigma [expr {sqrt($ss / ($n - 1))}]
    set bins [dict create]
    foreach v $vals { dict incr bins [expr {int(floor($v / $bin))}] }
    set rows {}
    foreach k [lsort -integer [dict keys $bins]] {
        lappend rows [format "%g %d" [expr {($k + 0.5) * $bin}] [dict get $bins $k]]
    }
    write [file join $out offset_hist.dat] "center_uv count" $rows
    return [list $n $mean $sigma]
}

# gain: the model's gain between neighbouring input levels (centre in mV, V/V), from the model
# bench's table, and the transistors' spot checks: that bench's own check, the tran bench's 2 mV
# step and the fullscale bench's +-10 mV
proc plots::gain {run corner out} {
    set d [rundir $run model $corner]
    set f [file join $d model_gain.csv]
    if {![file readable $f]} { error "cannot read $f" }
    set fh [open $f r]; set lines [split [string trim [read $fh]] \n]; close $fh
    set model {}; set checks {}
    foreach line $lines {
        if {[string match #* $line] || [string match source,* $line]} continue
        set cols [split $line ,]
        if {[llength $cols] != 6} { error "$f: unreadable line: $line" }
        lassign $cols source from to vfrom vto gain
        foreach v [list $from $to $vfrom $vto $gain] {
            if {![string is double -strict $v]} { error "$f: unreadable line: $line" }
        }
        set row [format "%g %.6f" [expr {($from + $to) / 2.0}] $gain]
        switch -- $source {
            model { lappend model $row }
            transistors { lappend checks $row }
            default { error "$f: unknown source $source" }
        }
    }
    if {![llength $model]} { error "$f holds no model rows" }
    lappend checks [format "1 %.6f" [figure [rundir $run tran $corner] gain_vv]]
    lappend checks [format "0 %.6f" [figure [rundir $run fullscale $corner] gain_fs_vv]]
    write [file join $out gain_$corner.dat] [format {"%s, model" gain_vv} $corner] $model
    write [file join $out gain_check_$corner.dat] [format {"%s, transistors" gain_vv} $corner] $checks
}

proc plots::main {run out} {
    variable root
    if {![file isdirectory [file join $run spec]]} { error "$run is not a sign-off run: no spec/ in it" }
    set limits [file join $root signoff odelia.limits.toml]
    set corners [corners $limits]
    file delete -force $out
    file mkdir $out
    foreach c $corners {
        step $run $c $out
        overload $run $c $out
        noise $run $c $c $c $out
        gain $run $c $out
    }
    foreach {setting dir} [setting_dirs tt] {
        noise $run $dir set_$setting "$setting, tt" $out
    }
    lassign [offset $run [samples $limits offset_mc] 2.0 $out] n mean sigma
    set fh [open [file join $out run.gp] w]
    puts $fh "corners = \"$corners\""
    puts $fh "settings = \"[dict keys [setting_dirs tt]]\""
    puts $fh [format "tover = %g; trelease = %g" [expr {[timing::get fullscale tover] * 1e3}] \
                  [expr {[timing::get fullscale trelease] * 1e3}]]
    puts $fh [format "samples = %d; mean = %.3f; sigma = %.3f" $n $mean $sigma]
    close $fh
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc != 2} { puts stderr "usage: tclsh doc/plots/prep.tcl RUN OUT"; exit 2 }
    if {[catch {plots::main {*}$argv} err]} { puts stderr "prep.tcl: $err"; exit 1 }
}
