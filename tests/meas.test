# tcltest cases of meas/odelia_meas.tcl and the benches' scripts in meas/: signals with a known
# answer, tight enough to catch a factor of 2, a swapped edge or sign; worst picks in both orders;
# missing and garbled input, which must fail.
package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas odelia_meas.tcl]
source [file join $root benches timing.tcl]
set cases [file join $root tests cases]
set pi [expr {acos(-1)}]

proc near {a b tol} { expr {abs($a - $b) <= $tol} }

# --- window_mean, period_means -------------------------------------------------------------
test mean-sine-1 {a sine with DC 1 averages to 1 over a whole period} -body {
    set t {}; set y {}
    for {set i 0} {$i <= 400} {incr i} {
        set ti [expr {$i * 20e-6 / 400}]
        lappend t $ti; lappend y [expr {1 + sin(2*$pi*$ti/20e-6)}]
    }
    near [odelia_meas::window_mean $t $y 0 20e-6] 1.0 1e-6
} -result 1
test mean-half-period {over the first half period the sine's mean is 1 + 2/pi, not 1} -body {
    set t {}; set y {}
    for {set i 0} {$i <= 4000} {incr i} {
        set ti [expr {$i * 20e-6 / 4000}]
        lappend t $ti; lappend y [expr {1 + sin(2*$pi*$ti/20e-6)}]
    }
    near [odelia_meas::window_mean $t $y 0 10e-6] [expr {1 + 2/$pi}] 1e-5
} -result 1
test mean-ramp-edges {a ramp y = t on an uneven grid, window ends between points} -body {
    near [odelia_meas::window_mean {0 0.1 0.4 0.45 0.9 1.0} {0 0.1 0.4 0.45 0.9 1.0} 0.25 0.75] 0.5 1e-12
} -result 1
test mean-outside {a window past the record's end fails} -body {
    odelia_meas::window_mean {0 1 2} {0 1 2} 0.5 3
} -returnCodes error -match glob -result {*outside the record*}
test mean-backwards {time that runs backwards fails} -body {
    odelia_meas::window_mean {0 2 1 3} {0 1 2 3} 0 3
} -returnCodes error -match glob -result {*backwards*}
test periods-chopped {a chopped square wave of +-1 on a DC of 0.3: each period mean is 0.3} -body {
    set t {}; set y {}
    for {set k 0} {$k < 5} {incr k} {
        set a [expr {$k * 20e-6}]
        foreach dt {0 9.999e-6 10.001e-6 19.999e-6} v {1.3 1.3 -0.7 -0.7} {
            lappend t [expr {$a + $dt}]; lappend y $v
        }
    }
    lappend t 100e-6; lappend y 1.3
    set pm [odelia_meas::period_means $t $y 0 20e-6 100e-6]
    set ok [expr {[llength $pm] == 10}]
    foreach {a m} $pm { if {![near $m 0.3 1e-4]} { set ok 0 } }
    set ok
} -result 1
test periods-none {no whole period fails} -body {
    odelia_meas::period_means {0 1e-6} {0 0} 0 20e-6 1e-6
} -returnCodes error -match glob -result {*no whole period*}

# --- settle_time ------------------------------------------------------------------------------
# y = base + step*(1 - exp(-(t - ts)/tau)) after ts; the period means have the closed form
# step*(1 - tau/P*(exp(-a/tau) - exp(-(a+P)/tau))) for a period starting a after the step.
proc expsettle {base step tau P} {
    set k 0
    set last 0
    while {$k < 1000} {
        set a [expr {$k * $P}]
        set m [expr {1 - $tau/$P*(exp(-$a/$tau) - exp(-($a+$P)/$tau))}]
        if {abs($m - 1) > 0.005} { set last [expr {$a + $P}] }
        incr k
    }
    return $last
}
proc expwave {base step tau P ts tend} {
    set t {}; set y {}
    set dt [expr {$P / 40}]
    set npt [expr {int(round($tend / $dt))}]
    for {set i 0} {$i <= $npt} {incr i} {
        set ti [expr {$i * $dt}]
        lappend t $ti
        if {$ti <= $ts} { lappend y $base } else {
            lappend y [expr {$base + $step*(1 - exp(-($ti - $ts)/$tau))}]
        }
    }
    list $t $y
}
test settle-rise {an exponential rise: the settling time of its period means} -body {
    lassign [expwave 0.01 0.2 300e-6 20e-6 1e-3 5e-3] t y
    set pm [odelia_meas::period_means $t $y 0 20e-6 5e-3]
    set s [odelia_meas::settle_time $pm 20e-6 1e-3 0.01 0.21 0.005]
    list [near $s [expsettle 0.01 0.2 300e-6 20e-6] 1e-9] [expr {$s > 1.4e-3 && $s < 1.7e-3}]
} -result {1 1}
test settle-fall {the same step downwards settles in the same time} -body {
    lassign [expwave 0.01 -0.2 300e-6 20e-6 1e-3 5e-3] t y
    set pm [odelia_meas::period_means $t $y 0 20e-6 5e-3]
    set s [odelia_meas::settle_time $pm 20e-6 1e-3 0.01 -0.19 0.005]
    near $s [expsettle 0.01 0.2 300e-6 20e-6] 1e-9
} -result 1
test settle-tau2 {twice the time constant: twice the settling time, within one period} -body {
    lassign [expwave 0 0.2 600e-6 20e-6 1e-3 8e-3] t y
    set pm [odelia_meas::period_means $t $y 0 20e-6 8e-3]
    set s [odelia_meas::settle_time $pm 20e-6 1e-3 0 0.2 0.005]
    near $s [expsettle 0 0.2 600e-6 20e-6] 1e-9
} -result 1
test settle-late-excursion {a late excursion outside the band sets the settling time} -body {
    set pm {0 0 1e-3 0.2 2e-3 0.2 3e-3 0.195 4e-3 0.2}
    odelia_meas::settle_time $pm 1e-3 1e-3 0 0.2 0.005
} -result 0.003
test settle-zero-step {a zero step fails} -body {
    odelia_meas::settle_time {0 1 1e-3 1} 1e-3 0 1 1 0.005
} -returnCodes error -match glob -result {*zero*}

# --- pkpk, ripple ---------------------------------------------------------------------------------
test pkpk-orders {peak-to-peak in both orders and with negative values} -body {
    list [odelia_meas::pkpk {1 3 2}] [odelia_meas::pkpk {3 1 2}] [odelia_meas::pkpk {-2 0.5 -0.5}]
} -result {2 2 2.5}
test pkpk-empty {an empty list fails} -body { odelia_meas::pkpk {} } -returnCodes error -result {pkpk: empty list}
test ripple-triangle {a triangle of 0.1 peak about 1.5: ripple 0.1, whatever its sign} -body {
    set t {}; set y {}; set y2 {}
    for {set k 0} {$k < 4} {incr k} {
        foreach dt {0 5e-6 10e-6 15e-6} v {0 0.1 0 -0.1} {
            lappend t [expr {$k*20e-6 + $dt}]; lappend y [expr {1.5 + $v}]; lappend y2 [expr {1.5 - 2*$v}]
        }
    }
    lappend t 80e-6; lappend y 1.5; lappend y2 1.5
    list [near [odelia_meas::ripple_peak $t $y 0 20e-6 80e-6] 0.1 1e-9] \
         [near [odelia_meas::ripple_peak $t $y2 0 20e-6 80e-6] 0.2 1e-9]
} -result {1 1}

# --- phase_margin -----------------------------------------------------------------------------------
# L = A0 / ((1 + jf/f1)(1 + jf/f2)); with A0 = 1000, f1 = 10 Hz, f2 = 10 kHz the unity-gain
# frequency solves |L| = 1: fu = 7.862 kHz, PM = 180 - atan(fu/f1) - atan(fu/f2) = 51.8 deg.
proc twopole {A0 f1 f2} {
    set f {}; set m {}; set p {}
    for {set i 0} {$i <= 400} {incr i} {
        set fi [expr {10 ** (0 + $i * 6.0 / 400)}]
        lappend f $fi
        lappend m [expr {20*log10($A0) - 10*log10(1 + ($fi/$f1)**2) - 10*log10(1 + ($fi/$f2)**2)}]
        lappend p [expr {-(atan($fi/$f1) + atan($fi/$f2)) * 180 / acos(-1)}]
    }
    list $f $m $p
}
test pm-twopole {two-pole loop: PM 51.8 deg at 7.86 kHz} -body {
    lassign [twopole 1000 10 10e3] f m p
    lassign [odelia_meas::phase_margin $f $m $p] pm fu
    list [near $pm 51.83 0.2] [near $fu 7862 40]
} -result {1 1}
test pm-second-pole-lower {the poles swapped in value keep the answer (the loop is the same)} -body {
    lassign [twopole 1000 10e3 10] f m p
    lassign [odelia_meas::phase_margin $f $m $p] pm fu
    near $pm 51.83 0.2
} -result 1
test pm-no-crossing {a loop gain that never reaches 1 fails} -body {
    lassign [twopole 0.5 10 10e3] f m p
    odelia_meas::phase_margin $f $m $p
} -returnCodes error -match glob -result {*below 1*}
test pm-lengths {lists of unequal length fail} -body {
    odelia_meas::phase_margin {1 2 3} {10 0} {0 -10 -20}
} -returnCodes error -match glob -result {*differ*}

# --- power_at, power_integral, fall_crossing ------------------------------------------------------
proc decade_grid {f0 f1 per} {
    set f {}
    set n [expr {int(round(log10($f1 / $f0) * $per))}]
    for {set k 0} {$k <= $n} {incr k} { lappend f [expr {$f0 * pow(10.0, double($k) / $per)}] }
    return $f
}
proc sample {f expression} {
    set y {}
    foreach x $f { lappend y [expr $expression] }
    return $y
}
test power-at-flicker {a 1/f density read between its points} -body {
    near [odelia_meas::power_at {10 100 1000} {1e-15 1e-16 1e-17} 316.2] [expr {1e-16 * 100 / 316.2}] 1e-22
} -result 1
test power-at-outside {a frequency outside the spectrum fails} -body {
    odelia_meas::power_at {10 100} {1 2} 200
} -returnCodes error -match glob -result {*outside*}
test integral-white {a white density of 4e-17 from 10 Hz to 1 kHz: 4e-17 x 990} -body {
    near [odelia_meas::power_integral {10 100 1000} {4e-17 4e-17 4e-17} 1000] [expr {4e-17 * 990}] 1e-20
} -result 1
test integral-flicker {1/f from 10 Hz to 500 Hz, which ends between points: 1e-14 ln 50} -body {
    set f [decade_grid 10 1000 10]
    near [odelia_meas::power_integral $f [sample $f {1e-14 / $x}] 500] [expr {1e-14 * log(50)}] 1e-19
} -result 1
test integral-rising {a density rising as f^2, as Gm2's flicker does through the first integrator} -body {
    set f [decade_grid 10 1000 10]
    near [odelia_meas::power_integral $f [sample $f {1e-18 * ($x / 10)**2}] 1000] \
        [expr {1e-18 / 100 * (1000.0**3 - 10.0**3) / 3}] 1e-17
} -result 1
test integral-negative {a negative density fails} -body {
    odelia_meas::power_integral {10 100 1000} {1e-17 -1e-17 1e-17} 1000
} -returnCodes error -match glob -result {*not positive*}
test integral-descending {frequencies that do not ascend fail} -body {
    odelia_meas::power_integral {1000 100 10} {1e-17 1e-17 1e-17} 100
} -returnCodes error -match glob -result {*do not ascend*}
test integral-garbled {a value that is not a number fails} -body {
    odelia_meas::power_integral {10 100 1000} {1e-17 abc 1e-17} 1000
} -returnCodes error -match glob -result {*not a pair of numbers*}
test integral-beyond {an upper end past the spectrum fails} -body {
    odelia_meas::power_integral {10 100 1000} {1e-17 1e-17 1e-17} 2000
} -returnCodes error -match glob -result {*outside*}
test crossing-pole {a single pole at 1.234 kHz: its -3 dB corner, within 0.5%} -body {
    set f [decade_grid 10 10000 10]
    set y [sample $f {100 / sqrt(1 + ($x / 1234.0)**2)}]
    near [odelia_meas::fall_crossing $f $y [expr {[lindex $y 0] / sqrt(2)}]] 1234 6
} -result 1
test crossing-peaking {Q = 2 peaks before it falls: the corner is 1.4845 f0, below the start's 3 dB} -body {
    set f [decade_grid 10 10000 50]
    set y [sample $f {1 / sqrt((1 - ($x / 1000.0)**2)**2 + ($x / 1000.0 / 2)**2)}]
    near [odelia_meas::fall_crossing $f $y [expr {[lindex $y 0] / sqrt(2)}]] 1484.5 3
} -result 1
# as power laws, 10 to 2.5 over 1-4 Hz passes 5 at 2 Hz, and 10 to 1 over 1-100 Hz passes it at 4 Hz
test crossing-first {of two falls through the level the first is taken, whichever is deeper} -body {
    list [near [odelia_meas::fall_crossing {1 4 9 16 25} {10 2.5 10 1 10} 5] 2 1e-9] \
         [near [odelia_meas::fall_crossing {1 100 200 300 400} {10 1 10 2.5 10} 5] 4 1e-9]
} -result {1 1}
test crossing-never {a gain that never falls 3 dB fails} -body {
    odelia_meas::fall_crossing {10 100 1000} {100 99 98} 70.7
} -returnCodes error -match glob -result {*never falls*}

# --- read_table -------------------------------------------------------------------------------------
test table-good {a good table reads by column name} -body {
    set d [odelia_meas::read_table [file join $cases good.dat]]
    list [dict keys $d] [dict get $d vod]
} -result {{time vod voc} {1 1 1}}
test table-garbled {a field that is not a number fails} -body {
    odelia_meas::read_table [file join $cases garbled.dat]
} -returnCodes error -match glob -result {*'abc' is not a number*}
test table-short-row {a row with a missing field fails} -body {
    odelia_meas::read_table [file join $cases short_row.dat]
} -returnCodes error -match glob -result {*line 3 has 2 fields*}
test table-no-header {a table with no header fails} -body {
    odelia_meas::read_table [file join $cases no_header.dat]
} -returnCodes error -match glob -result {*no header*}
test table-missing {a missing file fails} -body {
    odelia_meas::read_table [file join $cases nothing_here.dat]
} -returnCodes error -match glob -result {*cannot read*}

# --- meas/tran.tcl end to end -------------------------------------------------------------------------
# A synthetic record on the bench's timing (benches/timing.tcl): zero reading 10 mV (an offset of
# 100 uV), a step of 200 mV with a 300 us time constant at tstep, a +-1 mV chopper square wave in
# the bench's own phases (+ in p1, from tstart into the first p1),
# 21 uA, CM 1.5 V, taps at beta times the output (the square wave's edges are linear over one
# 0.125 us sample, so its half-period means are 1.25% short). zslope adds a ramp of that many V/s
# to the zero reading from tzero on.
proc write_tran {file args} {
    set o [dict merge {drop {} zslope 0} $args]
    dict with o {}
    set tstep [timing::get tran tstep]
    set tzero [timing::get tran tzero]
    set tstart [timing::get tran tstart]
    set thigh [timing::get tran thigh]
    set period $timing::period
    set cols {time vod voc idd vtap}
    set fh [open $file w]
    puts $fh [join [lsearch -all -inline -not -exact $cols $drop] " "]
    set npt [expr {int(round([timing::get tran tend] / 0.125e-6))}]
    for {set i 0} {$i <= $npt} {incr i} {
        set t [expr {$i * 0.125e-6}]
        set ph [expr {fmod($t + $tstart, $period) < $thigh ? 1e-3 : -1e-3}]
        set v [expr {0.01 + ($t > $tstep ? 0.2*(1 - exp(-($t - $tstep)/300e-6)) : 0) + $ph}]
        if {$t > $tzero && $t <= $tstep} { set v [expr {$v + $zslope * ($t - $tzero)}] }
        set row [dict create time $t vod $v voc 1.5 idd 21e-6 vtap [expr {0.01*$v}]]
        set out {}
        foreach c $cols { if {$c ne $drop} { lappend out [dict get $row $c] } }
        puts $fh [join $out " "]
    }
    close $fh
}
proc tran_figs {file} {
    set out [exec tclsh [file join $::root meas tran.tcl] $file]
    set r {}
    foreach {all n v} [regexp -all -inline -line {^(\S+) = (\S+)$} $out] { dict set r $n $v }
    return $r
}
set tmp [file join [pwd] build tests]
file mkdir $tmp
test tran-known {tran.tcl on a known record: gain 100, 21 uA, ripple 1 mV, taps 2.1 mV stepping -20 uV} -body {
    set f [file join $tmp tran_known.dat]
    write_tran $f
    set r [tran_figs $f]
    # the plateau is the last 1 ms: from (tend - tstep - 1 ms) to (tend - tstep) after the step
    set b [expr {([timing::get tran tend] - [timing::get tran tstep]) / 300e-6}]
    set a [expr {$b - 1e-3 / 300e-6}]
    list [near [dict get $r gain_vv] [expr {100*(1 - 0.3*(exp(-$a) - exp(-$b)))}] 0.002] \
         [near [dict get $r idd_ua] 21 1e-6] [near [dict get $r ripple_mv] 1.0 0.01] \
         [near [dict get $r zero_mv] 10 0.01] [expr {[dict get $r settle_ms] > 1.4 && [dict get $r settle_ms] < 1.7}] \
         [near [dict get $r tap_step_uv] -20 0.5] [near [dict get $r tap_uv] 2100 0.5] \
         [expr {abs([dict get $r zero_drift_uv]) < 1e-3}]
} -result {1 1 1 1 1 1 1 1}
# a ramp of 1 V/s over the zero window: its two halves' means differ by 1 V/s times half the window,
# input-referred through G = 100
test tran-zero-drift {a zero reading that still moves shows in zero_drift_uv, with its sign} -body {
    set f [file join $tmp tran_zdrift.dat]
    write_tran $f zslope -1.0
    set r [tran_figs $f]
    set half [expr {([timing::get tran tstep] - [timing::get tran tzero]) / 2}]
    near [dict get $r zero_drift_uv] [expr {-1.0 * $half / 100 * 1e6}] 0.01
} -result 1
test tran-missing-column {a record without the tap column fails} -body {
    set f [file join $tmp tran_notap.dat]
    write_tran $f drop vtap
    exec tclsh [file join $root meas tran.tcl] $f
} -returnCodes error -match glob -result {*column vtap is missing*}
test tran-no-file {no record fails} -body {
    exec tclsh [file join $root meas tran.tcl] [file join $tmp nothing.dat]
} -returnCodes error -match glob -result {*cannot read*}

# --- meas/noise.tcl ------------------------------------------------------------------------------------
# tests/cases/noise_known: closed-loop gain 100 at 100 Hz; a preamp device with thermal 1e-13 and
# flicker 2e-13 V^2/Hz at the output at 100 Hz, flicker/thermal 0.1 at 50 kHz; a Gm2 device of
# 1e-13 at 100 Hz. front = 1e-13*1.1/1e4 -> 3.317 nV/rtHz, back = 1e-13/1e4 -> 3.162, floor 4.583.
proc noise_figs {dir} {
    set out [exec tclsh [file join $::root meas noise.tcl] $dir]
    set r {}
    foreach {all n v} [regexp -all -inline -line {^(\S+) = (\S+)$} $out] { dict set r $n $v }
    return $r
}
# tests/cases/noise_known with a band written here: closed-loop gain 100 / sqrt(1 + (f/1 kHz)^2);
# the preamp device's thermal part is 1e-17 V^2/Hz at the input (x 1.1 with its flicker at fck),
# the Gm2 device's 4e-17 (f/100 Hz), rising as a back end does. The density is then
# sqrt(1.1e-17 + 4e-19 f): 20.27 nV/rtHz at 1 kHz; the corner is 1000.1 Hz and the integral to it
# sqrt(1.1e-17 x 990.1 + 2e-19 (1000.1^2 - 100)) = 0.4592 uV.
proc write_band {dir {start 10} {corner 1000.0} {garble 0}} {
    file mkdir $dir
    file copy -force [file join $::cases noise_known noise.raw] [file join $dir noise.raw]
    set names {frequency inoise_spectrum onoise_n.xamp.xgm2.xm1.nsg13_hv_nmos
        onoise_n.xamp.xpre.xma1.nsg13_hv_pmos onoise_n.xamp.xpre.xma1.nsg13_hv_pmos_flicker onoise_spectrum}
    set f [decade_grid $start [expr {$start * 1000}] 10]
    set fh [open [file join $dir noise_band.raw] w]
    puts $fh "Title: a two-device band with a known answer\nDate: none"
    puts $fh "Plotname: Noise Spectral Density Curves - (V^2 or A^2)/Hz\nFlags: real"
    puts $fh "No. Variables: [llength $names]\nNo. Points: [llength $f]\nVariables:"
    set k 0
    foreach n $names { puts $fh "\t$k\t$n\t[expr {$k ? {voltage^2-density} : {frequency grid=3}}]"; incr k }
    puts $fh "Values:"
    set p 0
    foreach x $f {
        set g2 [expr {1e4 / (1 + ($x / $corner)**2)}]
        set back [expr {$g2 * 4e-17 * $x / 100}]
        set flick [expr {$g2 * 1e-17 * 100 / $x}]
        set front [expr {$g2 * 1e-17 + $flick}]
        set on [expr {$back + $front}]
        set vals [list $x [expr {$on / $g2}] $back $front $flick $on]
        if {$garble && $p == 5} { lset vals 3 1.0e-1x }
        puts $fh " $p\t[lindex $vals 0]"
        foreach v [lrange $vals 1 end] { puts $fh "\t$v" }
        puts $fh ""
        incr p
    }
    close $fh
}
test noise-known {noise.tcl composes a known record} -body {
    set dir [file join $tmp noise_known]
    write_band $dir
    set r [noise_figs $dir]
    list [near [dict get $r front_nv] 3.317 0.002] [near [dict get $r back_nv] 3.162 0.002] \
         [near [dict get $r floor_nv] 4.583 0.002]
} -result {1 1 1}
test noise-band-known {noise.tcl composes a known band: corner, density at 1 kHz, integral, table} -body {
    set dir [file join $tmp noise_band_known]
    write_band $dir
    set r [noise_figs $dir]
    set t [odelia_meas::read_table [file join $dir noise_band.dat]]
    list [near [dict get $r noise_f3db_hz] 1000.1 1] [near [dict get $r noise_1khz_nv] 20.273 0.01] \
         [near [dict get $r noise_band_uv] 0.4592 0.002] [near [dict get $r floor_nv] 4.583 0.002] \
         [dict keys $t] [near [lindex [dict get $t density_nv] 0] 3.873 0.002] \
         [near [lindex [dict get $t freq_hz] end] 1000.1 1]
} -result {1 1 1 1 {freq_hz density_nv front_nv back_nv gain_vv} 1 1}
test noise-band-missing {a record without its band fails} -body {
    set dir [file join $tmp noise_band_missing]
    write_band $dir
    file delete [file join $dir noise_band.raw]
    noise_figs $dir
} -returnCodes error -match glob -result {*cannot read*noise_band.raw*}
test noise-band-start {a band that does not start at 10 Hz fails} -body {
    set dir [file join $tmp noise_band_start]
    write_band $dir 20
    noise_figs $dir
} -returnCodes error -match glob -result {*does not start at 10 Hz*}
test noise-band-flat {a band whose gain never falls 3 dB fails} -body {
    set dir [file join $tmp noise_band_flat]
    write_band $dir 10 1e9
    noise_figs $dir
} -returnCodes error -match glob -result {*never falls*}
test noise-band-garbled {a garbled value in the band fails} -body {
    set dir [file join $tmp noise_band_garbled]
    write_band $dir 10 1000.0 1
    noise_figs $dir
} -returnCodes error -match glob -result {*is not a number*}
test noise-negative {a negative contribution fails} -body {
    noise_figs [file join $cases noise_negative]
} -returnCodes error -match glob -result {*negative*}
test noise-short {a record cut short fails} -body {
    noise_figs [file join $cases noise_short]
} -returnCodes error -match glob -result {*noise.tcl:*}
test noise-missing {no record fails} -body {
    noise_figs [file join $cases nothing_here]
} -returnCodes error -match glob -result {*cannot read*}

# --- meas/fullscale.tcl and meas/powerup.tcl ------------------------------------------------------------
# settling of period means (periods from 0, every 20 us) of final*(1 - exp(-(t - t0)/tau)) after t0,
# band tol*|final|, judged from the first period that starts after t0: returns the time from t0
proc expsettle_from {t0 tau P tol} {
    set last $t0
    for {set k 0} {$k < 1000} {incr k} {
        set a [expr {$k * $P}]
        if {$a < $t0} continue
        set m [expr {1 - $tau/$P*(exp(-($a - $t0)/$tau) - exp(-($a + $P - $t0)/$tau))}]
        if {abs($m - 1) > $tol} { set last [expr {$a + $P}] }
    }
    expr {$last - $t0}
}
# recovery from a level r (share of the final value) towards 1 with tau
proc expsettle_back {t0 tau P tol r} {
    set last $t0
    for {set k 0} {$k < 1000} {incr k} {
        set a [expr {$t0 + $k * $P}]
        set m [expr {1 + ($r - 1)*$tau/$P*(exp(-($a - $t0)/$tau) - exp(-($a + $P - $t0)/$tau))}]
        if {abs($m - 1) > $tol} { set last [expr {$a + $P}] }
    }
    expr {$last - $t0}
}
proc figs_of {script file} {
    set out [exec tclsh [file join $::root meas $script] $file]
    set r {}
    foreach {all n v} [regexp -all -inline -line {^(\S+) = (\S+)$} $out] { dict set r $n $v }
    return $r
}

# The fullscale bench on its timing: +0.998 V from the preset, the overload clipped at 1.72 V
# (common mode 1.47 V) from tover, and an exponential recovery from the clip to -0.999 V (tau tr,
# 120 us) from the release, with a +-1 mV chopper square wave; gain (0.998 + 0.999) / 20 mV = 99.85.
# slope adds a ramp of that many V/s to the last 0.4 ms of one plateau (pos or neg).
proc write_fullscale {file args} {
    set o [dict merge [list tr 120e-6 slope 0 on pos drop {} tend [timing::get fullscale tend]] $args]
    dict with o {}
    set tover [timing::get fullscale tover]
    set trel [timing::get fullscale trelease]
    set tfull [timing::get fullscale tend]
    set cols {time vod voc idd}
    set fh [open $file w]
    puts $fh [join [lsearch -all -inline -not -exact $cols $drop] " "]
    set npt [expr {int(round($tend / 0.25e-6))}]
    for {set i 0} {$i <= $npt} {incr i} {
        set t [expr {$i * 0.25e-6}]
        set ph [expr {fmod($t, 20e-6) < 10e-6 ? 1e-3 : -1e-3}]
        set voc 1.5
        if {$t <= $tover} {
            set v 0.998
            if {$on eq "pos" && $t > $tover - 0.4e-3} { set v [expr {$v + $slope * ($t - $tover + 0.4e-3)}] }
        } elseif {$t <= $trel} {
            set v 1.72; set voc 1.47
        } else {
            set v [expr {-0.999 + (1.72 + 0.999) * exp(-($t - $trel) / $tr)}]
            if {$on eq "neg" && $t > $tfull - 0.4e-3} { set v [expr {$v + $slope * ($t - $tfull + 0.4e-3)}] }
        }
        set row [dict create time $t vod [expr {$v + $ph}] voc $voc idd 23e-6]
        set out {}
        foreach c $cols { if {$c ne $drop} { lappend out [dict get $row $c] } }
        puts $fh [join $out " "]
    }
    close $fh
}
test fullscale-known {fullscale.tcl on a known record: gain, recovery, the overload's outputs} -body {
    set f [file join $tmp fullscale_known.dat]
    write_fullscale $f
    set r [figs_of fullscale.tcl $f]
    set rc [expr {1e3 * [expsettle_back [timing::get fullscale trelease] 120e-6 20e-6 0.005 [expr {-1.72/0.999}]]}]
    list [near [dict get $r gain_fs_vv] 99.85 0.001] [near [dict get $r recovery_ms] $rc 1e-6] \
         [expr {$rc > 0.65 && $rc < 0.85}] \
         [near [dict get $r over_outp_v] 2.33 1e-4] [near [dict get $r over_outn_v] 0.61 1e-4] \
         [near [dict get $r idd_ua] 23 1e-6] [expr {[dict get $r drift_pct] < 1e-4}]
} -result {1 1 1 1 1 1 1}
test fullscale-slower {twice the time constant: the recovery as its closed form} -body {
    set f [file join $tmp fullscale_slow.dat]
    write_fullscale $f tr 240e-6
    set r [figs_of fullscale.tcl $f]
    near [dict get $r recovery_ms] [expr {1e3 * [expsettle_back [timing::get fullscale trelease] 240e-6 20e-6 0.005 [expr {-1.72/0.999}]]}] 0.0201
} -result 1
test fullscale-drift-neg {a plateau still moving at -10 mV sets drift_pct: 1 V/s over 0.2 ms of 0.999 V} -body {
    set f [file join $tmp fullscale_dneg.dat]
    write_fullscale $f slope 1.0 on neg
    set r [figs_of fullscale.tcl $f]
    list [near [dict get $r drift_pct] [expr {100 * 0.2e-3 / 0.999}] 0.002] \
         [expr {[dict get $r drift_pos_pct] < 1e-4}]
} -result {1 1}
test fullscale-drift-pos {the same ramp on the +10 mV plateau, the other order} -body {
    set f [file join $tmp fullscale_dpos.dat]
    write_fullscale $f slope -1.0 on pos
    set r [figs_of fullscale.tcl $f]
    list [near [dict get $r drift_pct] [expr {100 * 0.2e-3 / 0.998}] 0.002] \
         [expr {[dict get $r drift_neg_pct] < 1e-4}]
} -result {1 1}
test fullscale-unsettled {a recovery too slow to settle before the plateau's windows fails} -body {
    set f [file join $tmp fullscale_unsettled.dat]
    write_fullscale $f tr 700e-6
    figs_of fullscale.tcl $f
} -returnCodes error -match glob -result {*has not settled*}
test fullscale-short {a record cut short fails} -body {
    set f [file join $tmp fullscale_short.dat]
    write_fullscale $f tend [expr {[timing::get fullscale tend] - 0.5e-3}]
    figs_of fullscale.tcl $f
} -returnCodes error -match glob -result {*before*s*}
test fullscale-missing-column {a record without the supply current fails} -body {
    set f [file join $tmp fullscale_noidd.dat]
    write_fullscale $f drop idd
    figs_of fullscale.tcl $f
} -returnCodes error -match glob -result {*column idd is missing*}

# The powerup bench on its timing: 0 V until tvddc, then an exponential start-up to +0.998 V (tau
# ts, 120 us) with a +-1 mV chopper square wave; slope adds a ramp to the last 0.4 ms. The
# constant-gm cell's Rb voltage is 0 until tibias, then rises to 90 mV with tau tb (3 us).
proc write_powerup {file args} {
    set o [dict merge [list ts 120e-6 tb 3e-6 slope 0 drop {} tend [timing::get powerup tend]] $args]
    dict with o {}
    set ton [timing::get powerup tvddc]
    set tib [timing::get powerup tibias]
    set tfull [timing::get powerup tend]
    set cols {time vod voc idd vrb}
    set fh [open $file w]
    puts $fh [join [lsearch -all -inline -not -exact $cols $drop] " "]
    set npt [expr {int(round($tend / 0.25e-6))}]
    for {set i 0} {$i <= $npt} {incr i} {
        set t [expr {$i * 0.25e-6}]
        set ph [expr {fmod($t, 20e-6) < 10e-6 ? 1e-3 : -1e-3}]
        if {$t <= $ton} {
            set v 0.0; set ph 0.0
        } else {
            set v [expr {0.998 * (1 - exp(-($t - $ton) / $ts))}]
            if {$t > $tfull - 0.4e-3} { set v [expr {$v + $slope * ($t - $tfull + 0.4e-3)}] }
        }
        set vrb [expr {$t <= $tib || $tb == 0 ? 0.0 : 0.09 * (1 - exp(-($t - $tib) / $tb))}]
        set row [dict create time $t vod [expr {$v + $ph}] voc 1.5 idd 23e-6 vrb $vrb]
        set out {}
        foreach c $cols { if {$c ne $drop} { lappend out [dict get $row $c] } }
        puts $fh [join $out " "]
    }
    close $fh
}
test powerup-known {powerup.tcl on a known record: start-up as its closed form, the plateau, 23 uA, the bias cell in 3 ln 20 us} -body {
    set f [file join $tmp powerup_known.dat]
    write_powerup $f
    set r [figs_of powerup.tcl $f]
    set su [expr {1e3 * [expsettle_from [timing::get powerup tvddc] 120e-6 20e-6 0.005]}]
    list [near [dict get $r startup_ms] $su 1e-6] [expr {$su > 0.55 && $su < 0.75}] \
         [near [dict get $r plateau_pos_v] 0.998 1e-4] [near [dict get $r idd_ua] 23 1e-6] \
         [expr {[dict get $r drift_pct] < 1e-4}] [near [dict get $r gmbias_startup_us] [expr {3 * log(20)}] 0.3]
} -result {1 1 1 1 1 1}
test powerup-gmbias-slow {a bias cell four times slower takes four times as long} -body {
    set f [file join $tmp powerup_gmbias_slow.dat]
    write_powerup $f tb 12e-6
    set r [figs_of powerup.tcl $f]
    near [dict get $r gmbias_startup_us] [expr {12 * log(20)}] 0.3
} -result 1
test powerup-gmbias-dead {a bias cell that never starts fails} -body {
    set f [file join $tmp powerup_gmbias_dead.dat]
    write_powerup $f tb 0
    figs_of powerup.tcl $f
} -returnCodes error -match glob -result {*carries no current*}
test powerup-slower {twice the time constant: start-up as its closed form} -body {
    set f [file join $tmp powerup_slow.dat]
    write_powerup $f ts 240e-6
    set r [figs_of powerup.tcl $f]
    near [dict get $r startup_ms] [expr {1e3 * [expsettle_from [timing::get powerup tvddc] 240e-6 20e-6 0.005]}] 0.0201
} -result 1
test powerup-drift {a plateau still moving sets drift_pct: 1 V/s over 0.2 ms of 0.998 V} -body {
    set f [file join $tmp powerup_drift.dat]
    write_powerup $f slope 1.0
    set r [figs_of powerup.tcl $f]
    near [dict get $r drift_pct] [expr {100 * 0.2e-3 / 0.998}] 0.002
} -result 1
test powerup-unsettled {a start-up too slow to settle before the plateau's windows fails} -body {
    set f [file join $tmp powerup_unsettled.dat]
    write_powerup $f ts 700e-6
    figs_of powerup.tcl $f
} -returnCodes error -match glob -result {*has not settled*}
test powerup-short {a record cut short fails} -body {
    set f [file join $tmp powerup_short.dat]
    write_powerup $f tend [expr {[timing::get powerup tend] - 0.5e-3}]
    figs_of powerup.tcl $f
} -returnCodes error -match glob -result {*before*s*}
test powerup-missing-column {a record without the output common mode fails} -body {
    set f [file join $tmp powerup_novoc.dat]
    write_powerup $f drop voc
    figs_of powerup.tcl $f
} -returnCodes error -match glob -result {*column voc is missing*}
test fullscale-no-file {no record fails} -body {
    figs_of fullscale.tcl [file join $tmp nothing.dat]
} -returnCodes error -match glob -result {*cannot read*}
test powerup-no-file {no record fails} -body {
    figs_of powerup.tcl [file join $tmp nothing.dat]
} -returnCodes error -match glob -result {*cannot read*}

# The settings bench on its timing: the output 0.2 V from the preset, then after each change of
# setting (ln, lp, default) a dip to 98% that recovers with that segment's tau, a +-1 mV chopper
# square wave throughout; each segment settles at its own level (out); sine adds a 0.5 kHz wave of
# that amplitude to the last segment; delays holds a segment's dip that long before it recovers.
proc write_settings {file args} {
    set o [dict merge {taus {ln 100e-6 lp 150e-6 default 50e-6} out {ln 0.2002 lp 0.1999 default 0.2001}
                       delays {ln 0 lp 0 default 0} sine 0 drop {} tend {}} $args]
    dict with o {}
    if {$tend eq ""} { set tend [timing::get settings tend] }
    set changes {}
    foreach n {ln lp default} { lappend changes $n [timing::get settings t$n] }
    set cols {time vod idd}
    set fh [open $file w]
    puts $fh [join [lsearch -all -inline -not -exact $cols $drop] " "]
    set npt [expr {int(round($tend / 0.25e-6))}]
    for {set i 0} {$i <= $npt} {incr i} {
        set t [expr {$i * 0.25e-6}]
        set v 0.2
        foreach {n tc} $changes {
            if {$t > $tc} {
                set x [expr {max(0.0, $t - $tc - [dict get $delays $n])}]
                set v [expr {[dict get $out $n] * (1 - 0.02 * exp(-$x / [dict get $taus $n]))}]
                if {$n eq "default"} { set v [expr {$v + $sine * sin(2 * acos(-1) * 2500 * ($t - $tc))}] }
            }
        }
        set ph [expr {fmod($t, 20e-6) < 10e-6 ? 1e-3 : -1e-3}]
        set row [dict create time $t vod [expr {$v + $ph}] idd 30e-6]
        set line {}
        foreach c $cols { if {$c ne $drop} { lappend line [dict get $row $c] } }
        puts $fh [join $line " "]
    }
    close $fh
}
# the first period's mean of the dip, % of the output: 2% tau/P (1 - exp(-P/tau))
proc settings_peak {tau} { expr {2.0 * $tau / 20e-6 * (1 - exp(-20e-6 / $tau))} }
proc settings_back {name tau} { expr {1e3 * [expsettle_back [timing::get settings t$name] $tau 20e-6 0.005 0.98]} }
test settings-known {settings.tcl on a known record: each recovery and first-period dip as its closed form, lp the worst, the levels} -body {
    set f [file join $tmp settings_known.dat]
    write_settings $f
    set r [figs_of settings.tcl $f]
    list [near [dict get $r recovery_ln_ms] [settings_back ln 100e-6] 1e-6] \
         [near [dict get $r recovery_lp_ms] [settings_back lp 150e-6] 1e-6] \
         [near [dict get $r recovery_default_ms] [settings_back default 50e-6] 1e-6] \
         [near [dict get $r settings_recovery_ms] [settings_back lp 150e-6] 1e-6] \
         [near [dict get $r out_lp_v] 0.1999 1e-6] [near [dict get $r idd_ln_ua] 30 1e-6] \
         [expr {[dict get $r settings_drift_pct] < 1e-3 && [dict get $r settings_cycle_pct] < 5e-3}] \
         [near [dict get $r peak_ln_pct] [settings_peak 100e-6] 0.02] \
         [near [dict get $r settings_peak_pct] [settings_peak 150e-6] 0.02]
} -result {1 1 1 1 1 1 1 1 1}
test settings-worst-first {the slowest recovery first (ln) is the worst too} -body {
    set f [file join $tmp settings_first.dat]
    write_settings $f taus {ln 150e-6 lp 50e-6 default 100e-6}
    set r [figs_of settings.tcl $f]
    near [dict get $r settings_recovery_ms] [settings_back ln 150e-6] 1e-6
} -result 1
test settings-cycle {a 0.1 mV wave at 2.5 kHz in the last segment: 0.1% peak to peak of its output} -body {
    set f [file join $tmp settings_cycle.dat]
    write_settings $f sine 0.1e-3
    set r [figs_of settings.tcl $f]
    near [dict get $r settings_cycle_pct] 0.1 0.01
} -result 1
test settings-unsettled {a dip held 1.3 ms, past the start of its segment's windows, fails} -body {
    set f [file join $tmp settings_unsettled.dat]
    write_settings $f taus {ln 100e-6 lp 10e-6 default 50e-6} delays {ln 0 lp 1.3e-3 default 0}
    figs_of settings.tcl $f
} -returnCodes error -match glob -result {*has not settled*}
# lp recovering with tau 1 ms: its last two windows' means differ as the closed form's
test settings-drift {a segment still moving sets settings_drift_pct} -body {
    set f [file join $tmp settings_drift.dat]
    write_settings $f taus {ln 100e-6 lp 1e-3 default 50e-6}
    set r [figs_of settings.tcl $f]
    set te [expr {[timing::get settings tdefault] - [timing::get settings tlp]}]
    # mean of 1 - 0.02 exp(-x / tau) over [a, b]
    set m [lmap {a b} [list [expr {$te - 0.4e-3}] [expr {$te - 0.2e-3}] [expr {$te - 0.2e-3}] $te] {
        expr {1 - 0.02 * 1e-3 * (exp(-$a / 1e-3) - exp(-$b / 1e-3)) / ($b - $a)}
    }]
    near [dict get $r settings_drift_pct] [expr {100 * ([lindex $m 1] - [lindex $m 0]) / [lindex $m 1]}] 0.002
} -result 1
test settings-short {a record cut short fails} -body {
    set f [file join $tmp settings_short.dat]
    write_settings $f tend [expr {[timing::get settings tend] - 0.5e-3}]
    figs_of settings.tcl $f
} -returnCodes error -match glob -result {*before*s*}
test settings-missing-column {a record without the supply current fails} -body {
    set f [file join $tmp settings_noidd.dat]
    write_settings $f drop idd
    figs_of settings.tcl $f
} -returnCodes error -match glob -result {*column idd is missing*}
test settings-no-file {no record fails} -body {
    figs_of settings.tcl [file join $tmp nothing.dat]
} -returnCodes error -match glob -result {*cannot read*}

cleanupTests
