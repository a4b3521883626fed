# odelia_meas: measurements that an ngspice deck cannot make by itself on a chopped output:
# whole-period averages, settling time of the period-averaged output, peak-to-peak of period
# averages, ripple about the period average, phase margin of a loop gain; the -3 dB corner and band
# integral of a spectrum.
# Every procedure raises an error on input it cannot read; nothing returns a default figure.
package provide odelia_meas 1.0

namespace eval ::odelia_meas {
    namespace export read_table window_mean period_means settle_time pkpk ripple_peak phase_margin \
        power_at power_integral fall_crossing plateau_drift settled_before table_path read_columns printed record_until
}

# Read a table written by ngspice's wrdata with `set wr_vecnames` and `set wr_singlescale`:
# a header line of names, then rows of numbers, one column per name. Returns a dict name -> list.
proc ::odelia_meas::read_table {file} {
    if {![file readable $file]} { error "read_table: cannot read $file" }
    set fh [open $file r]
    set text [read $fh]
    close $fh
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} { error "read_table: $file holds fewer than two rows" }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach n $names {
        if {[string is double -strict $n]} { error "read_table: $file has no header line" }
    }
    set ncol [llength $names]
    for {set i 0} {$i < $ncol} {incr i} { set col($i) {} }
    set lineno 1
    foreach line [lrange $lines 1 end] {
        incr lineno
        set vals [regexp -all -inline {\S+} $line]
        if {[llength $vals] != $ncol} {
            error "read_table: $file line $lineno has [llength $vals] fields, not $ncol"
        }
        for {set i 0} {$i < $ncol} {incr i} {
            set v [lindex $vals $i]
            if {![string is double -strict $v]} { error "read_table: $file line $lineno: '$v' is not a number" }
            lappend col($i) $v
        }
    }
    set out [dict create]
    set i 0
    foreach n $names { dict set out $n $col($i); incr i }
    return $out
}

# Value of a piecewise-linear y(t) at time x, t ascending; index hint i with t(i) <= x.
proc ::odelia_meas::Interp {t y i x} {
    set t0 [lindex $t $i]; set t1 [lindex $t [expr {$i + 1}]]
    set y0 [lindex $y $i]; set y1 [lindex $y [expr {$i + 1}]]
    if {$t1 == $t0} { return $y1 }
    return [expr {$y0 + ($y1 - $y0) * ($x - $t0) / ($t1 - $t0)}]
}

# Mean of the piecewise-linear y(t) over [ta, tb] (trapezoids, exact at the window's ends).
proc ::odelia_meas::window_mean {t y ta tb} {
    set n [llength $t]
    if {$n != [llength $y] || $n < 2} { error "window_mean: time and value lists differ or are too short" }
    if {!($tb > $ta)} { error "window_mean: empty window \[$ta, $tb\]" }
    if {$ta < [lindex $t 0] || $tb > [lindex $t end]} {
        error "window_mean: window \[$ta, $tb\] is outside the record \[[lindex $t 0], [lindex $t end]\]"
    }
    # first segment that ends after ta (bisection), then walk to tb
    set lo 0; set hi [expr {$n - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $t $mid] <= $ta} { set lo $mid } else { set hi $mid }
    }
    set area 0.0
    for {set i $lo} {$i < $n - 1} {incr i} {
        set t0 [lindex $t $i]; set t1 [lindex $t [expr {$i + 1}]]
        if {$t1 < $t0} { error "window_mean: time runs backwards at point $i" }
        if {$t0 >= $tb} break
        if {$t1 <= $ta} continue
        set a [expr {max($t0, $ta)}]; set b [expr {min($t1, $tb)}]
        if {$b <= $a} continue
        set ya [Interp $t $y $i $a]; set yb [Interp $t $y $i $b]
        set area [expr {$area + 0.5 * ($ya + $yb) * ($b - $a)}]
    }
    return [expr {$area / ($tb - $ta)}]
}

# Means over the whole periods [t0 + k*period, t0 + (k+1)*period] that lie inside [t0, tend].
# Returns a flat list: start1 mean1 start2 mean2 ...
proc ::odelia_meas::period_means {t y t0 period tend} {
    if {!($period > 0)} { error "period_means: period must be positive" }
    set nper [expr {int(floor(($tend - $t0) / $period + 1e-9))}]
    if {$nper < 1} { error "period_means: no whole period between $t0 and $tend" }
    set out {}
    for {set k 0} {$k < $nper} {incr k} {
        set a [expr {$t0 + $k * $period}]
        set b [expr {$a + $period}]
        # the last period ends at tend, not a rounding error past it
        if {$b > $tend && $b - $tend < 1e-12} { set b $tend }
        lappend out $a [window_mean $t $y $a $b]
    }
    return $out
}

# Settling time after a step at tstep, from period means (flat list start mean ...): the time from
# tstep to the end of the last period whose mean lies outside final +- tol*|final - base|.
# Periods that start before tstep are not judged. Returns seconds.
proc ::odelia_meas::settle_time {pm period tstep base final tol} {
    set band [expr {abs($tol * ($final - $base))}]
    if {$band == 0} { error "settle_time: the step is zero" }
    set last $tstep
    set judged 0
    foreach {a m} $pm {
        if {$a < $tstep - 1e-12} continue
        incr judged
        if {abs($m - $final) > $band} { set last [expr {$a + $period}] }
    }
    if {$judged == 0} { error "settle_time: no period after the step" }
    return [expr {$last - $tstep}]
}

# The table a bench's script reads: its first argument, or name in $SIGNOFF_DIR.
proc ::odelia_meas::table_path {argv name} {
    if {[llength $argv] >= 1} { return [lindex $argv 0] }
    if {[info exists ::env(SIGNOFF_DIR)]} { return [file join $::env(SIGNOFF_DIR) $name] }
    error "no table given and SIGNOFF_DIR is not set"
}

# read_table, and every column of cols must be there
proc ::odelia_meas::read_columns {file cols} {
    set d [read_table $file]
    foreach need $cols {
        if {![dict exists $d $need]} { error "column $need is missing from $file" }
    }
    return $d
}

# A transient record must reach tend.
proc ::odelia_meas::record_until {t tend} {
    if {[lindex $t end] < $tend - 1e-9} { error "the record ends at [lindex $t end] s, before $tend s" }
}

# The one value printed as "name = value" in a command's output, as printed; who names the
# printer in the error.
proc ::odelia_meas::printed {text name who} {
    set hits [regexp -all -inline -line "^$name = (\\S+)\\s*$" $text]
    if {[llength $hits] != 2} {
        error "$who printed [expr {[llength $hits] / 2}] lines '$name = ...', not one"
    }
    return [lindex $hits 1]
}

# A plateau ending at b: the mean of its last window and how far, as a share in %, it moved from
# the window before. Returns {mean drift_pct}.
proc ::odelia_meas::plateau_drift {t y b window} {
    set last [window_mean $t $y [expr {$b - $window}] $b]
    set before [window_mean $t $y [expr {$b - 2 * $window}] [expr {$b - $window}]]
    if {$last == 0} { error "plateau_drift: a plateau reads exactly 0 V" }
    return [list $last [expr {100.0 * abs($last - $before) / abs($last)}]]
}

# Settling time from t0 of the period means over [a, b] (periods of `period` from a) into
# tol*|final| of final, which must come before the plateau's two windows that end at b.
proc ::odelia_meas::settled_before {t y a b t0 final period tol window} {
    set pm [period_means $t $y $a $period $b]
    set s [settle_time $pm $period $t0 0.0 $final $tol]
    if {$t0 + $s > $b - 2 * $window + 1e-12} {
        error [format "the output has not settled to %.1f%% by %.3f ms, before the windows of its plateau" \
                   [expr {100 * $tol}] [expr {($b - 2 * $window) * 1e3}]]
    }
    return $s
}

# Peak-to-peak of a list of numbers.
proc ::odelia_meas::pkpk {vals} {
    if {[llength $vals] < 1} { error "pkpk: empty list" }
    set lo [lindex $vals 0]; set hi $lo
    foreach v $vals {
        if {$v < $lo} { set lo $v }
        if {$v > $hi} { set hi $v }
    }
    return [expr {$hi - $lo}]
}

# Largest |y - its period mean| over whole periods from t0 to tend: the chopper ripple, peak.
proc ::odelia_meas::ripple_peak {t y t0 period tend} {
    set pm [period_means $t $y $t0 $period $tend]
    set peak 0.0
    set k 0
    set n [llength $t]
    foreach {a m} $pm {
        set b [expr {$a + $period}]
        for {} {$k < $n && [lindex $t $k] < $a} {incr k} {}
        for {set j $k} {$j < $n && [lindex $t $j] <= $b} {incr j} {
            set d [expr {abs([lindex $y $j] - $m)}]
            if {$d > $peak} { set peak $d }
        }
    }
    return $peak
}

# Phase margin from a loop gain given as frequency, magnitude (dB) and phase (deg) lists:
# 180 + phase at the first frequency where the magnitude falls through 0 dB (interpolated in log f).
# Phase is taken as the loop gain's own, so a negative-feedback loop starts near 0 deg and falls.
proc ::odelia_meas::phase_margin {f mag ph} {
    set n [llength $f]
    if {$n < 2 || $n != [llength $mag] || $n != [llength $ph]} {
        error "phase_margin: frequency, magnitude and phase lists differ or are too short"
    }
    if {[lindex $mag 0] <= 0} { error "phase_margin: loop gain is below 1 at the first frequency" }
    for {set i 0} {$i < $n - 1} {incr i} {
        set m0 [lindex $mag $i]; set m1 [lindex $mag [expr {$i + 1}]]
        if {$m0 > 0 && $m1 <= 0} {
            set f0 [lindex $f $i]; set f1 [lindex $f [expr {$i + 1}]]
            set x [expr {$m0 / ($m0 - $m1)}]
            set p0 [lindex $ph $i]; set p1 [lindex $ph [expr {$i + 1}]]
            set fu [expr {exp(log($f0) + $x * (log($f1) - log($f0)))}]
            return [list [expr {180.0 + $p0 + $x * ($p1 - $p0)}] $fu]
        }
    }
    error "phase_margin: the loop gain never falls through 0 dB"
}

# Checks a spectrum given as frequency and value lists: equal lengths, at least two points,
# frequencies ascending and every value positive. Returns both lists as doubles.
proc ::odelia_meas::Spectrum {who f y} {
    set n [llength $f]
    if {$n < 2 || $n != [llength $y]} { error "$who: frequency and value lists differ or are too short" }
    set last 0.0
    foreach fi $f yi $y {
        if {![string is double -strict $fi] || ![string is double -strict $yi]} {
            error "$who: '$fi $yi' is not a pair of numbers"
        }
        if {!($fi > $last)} { error "$who: frequencies do not ascend at $fi Hz" }
        if {!($yi > 0)} { error "$who: value $yi at $fi Hz is not positive" }
        set last $fi
    }
    list [lmap v $f {expr {double($v)}}] [lmap v $y {expr {double($v)}}]
}

# Index i of the segment [f(i), f(i+1)] that holds x, f ascending.
proc ::odelia_meas::Segment {who f x} {
    if {$x < [lindex $f 0] || $x > [lindex $f end]} {
        error "$who: $x Hz is outside the spectrum's [lindex $f 0] to [lindex $f end] Hz"
    }
    set i 0
    while {$i < [llength $f] - 2 && [lindex $f [expr {$i + 1}]] < $x} { incr i }
    return $i
}

# Value at frequency x of a spectrum taken as a power law between neighbouring points.
proc ::odelia_meas::power_at {f y x} {
    lassign [Spectrum power_at $f $y] f y
    set i [Segment power_at $f $x]
    set f0 [lindex $f $i]; set f1 [lindex $f [expr {$i + 1}]]
    set y0 [lindex $y $i]; set y1 [lindex $y [expr {$i + 1}]]
    return [expr {$y0 * exp(log($y1 / $y0) * log($x / $f0) / log($f1 / $f0))}]
}

# Integral of a spectrum from its first frequency to fhi, the spectrum taken as a power law
# between neighbouring points (exact for a white, 1/f or any power-law density).
proc ::odelia_meas::power_integral {f y fhi} {
    lassign [Spectrum power_integral $f $y] f y
    set last [Segment power_integral $f $fhi]
    set sum 0.0
    for {set i 0} {$i <= $last} {incr i} {
        set f0 [lindex $f $i]; set y0 [lindex $y $i]
        set f1 [lindex $f [expr {$i + 1}]]; set y1 [lindex $y [expr {$i + 1}]]
        set a [expr {log($y1 / $y0) / log($f1 / $f0)}]
        if {$i == $last} {
            set y1 [expr {$y0 * pow($fhi / $f0, $a)}]
            set f1 $fhi
        }
        if {abs($a + 1) < 1e-9} {
            set sum [expr {$sum + $y0 * $f0 * log($f1 / $f0)}]
        } else {
            set sum [expr {$sum + ($y1 * $f1 - $y0 * $f0) / ($a + 1)}]
        }
    }
    return $sum
}

# First frequency at which y falls through level, interpolated as a power law; y must start above it.
proc ::odelia_meas::fall_crossing {f y level} {
    lassign [Spectrum fall_crossing $f $y] f y
    set n [llength $f]
    set level [expr {double($level)}]
    if {!($level > 0)} { error "fall_crossing: level $level is not positive" }
    if {[lindex $y 0] <= $level} { error "fall_crossing: the spectrum starts at or below $level" }
    for {set i 0} {$i < $n - 1} {incr i} {
        set y0 [lindex $y $i]; set y1 [lindex $y [expr {$i + 1}]]
        if {$y0 > $level && $y1 <= $level} {
            set f0 [lindex $f $i]; set f1 [lindex $f [expr {$i + 1}]]
            set x [expr {log($level / $y0) / log($y1 / $y0)}]
            return [expr {$f0 * pow($f1 / $f0, $x)}]
        }
    }
    error "fall_crossing: the spectrum never falls to $level"
}
