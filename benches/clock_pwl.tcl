# Each transient bench's include in build/clk: its timing from benches/timing.tcl, its clock and,
# for the fullscale and powerup benches, their sources with breakpoints.
# ngspice 45's PULSE source, run with a 1 us maximum step, skips the breakpoint at the end of some
# edges of a 50 kHz clock and then stops with "timestep too small"; an explicit PWL keeps every
# corner a breakpoint. Usage: tclsh benches/clock_pwl.tcl OUTDIR (the Makefile writes build/clk).
source [file join [file dirname [file normalize [info script]]] timing.tcl]

# share of the high level at time t: 0 before the supply's ramp, 1 after it
proc supply_share {t ramp} {
    if {[llength $ramp] == 0} { return 1.0 }
    lassign $ramp on full
    if {$t <= $on} { return 0.0 }
    if {$t >= $full} { return 1.0 }
    return [expr {($t - $on) / ($full - $on)}]
}

# the clock source Vck from ck to 0: 50 kHz, high (p1) for `high` of each period, 5 ns linear
# edges centred on the nominal times; it starts high, `start` into its first p1, and runs past
# tend. With a ramp {on full}, the high level follows a supply that rises linearly from 0 at on to
# level at full, as a clock made by logic on that supply would.
proc write_clock {fh tend high start {level "{vddc}"} {ramp {}}} {
    set period $timing::period
    set edge $timing::edge
    set n [expr {int(ceil(($tend + $start) / $period))}]

    # corners of the unit clock, then the ramp's corners. Each edge is written as $nseg straight
    # pieces of the same line: every corner is a breakpoint, which holds the time step inside the
    # edge to a fraction of a nanosecond, so that no Newton step of the first gates starts far away.
    set nseg 5
    set points [list [list 0.0 1.0]]
    for {set k 0} {$k < $n} {incr k} {
        set a [expr {$k * $period - $start}]
        foreach {centre from to} [list $high 1.0 0.0 $period 0.0 1.0] {
            for {set j 0} {$j <= $nseg} {incr j} {
                set t [expr {$a + $centre - $edge/2 + $edge * $j / $nseg}]
                if {$t <= 0} continue
                lappend points [list $t [expr {$from + ($to - $from) * double($j) / $nseg}]]
            }
        }
    }
    foreach tr $ramp {
        for {set i 1} {$i < [llength $points]} {incr i} {
            lassign [lindex $points [expr {$i - 1}]] t0 u0
            lassign [lindex $points $i] t1 u1
            if {$tr > $t0 && $tr < $t1} {
                set points [linsert $points $i [list $tr [expr {$u0 + ($u1 - $u0) * ($tr - $t0) / ($t1 - $t0)}]]]
                break
            }
        }
    }

    puts $fh [format "* the clock: 50 kHz, %.1f%% high, from %.2f us into its first p1%s" \
                  [expr {100.0 * $high / $period}] [expr {$start * 1e6}] \
                  [expr {[llength $ramp] ? ", high level ramped from 0 over [lindex $ramp 0]-[lindex $ramp 1] s" : ""}]]
    puts $fh "Vck ck 0 pwl("
    set first 1
    foreach p $points {
        lassign $p t u
        set s [expr {$u * [supply_share $t $ramp]}]
        if {$s == 0} {
            set v 0
        } elseif {$s == 1} {
            set v $level
        } else {
            set v [format "{%s*%.6f}" [string trim $level "{}"] $s]
        }
        if {$first} { puts -nonewline $fh "+ 0 $v"; set first 0; continue }
        puts -nonewline $fh [format "\n+ %.7e %s" $t $v]
    }
    puts $fh " )"
}

# one PWL source that rises linearly from low to high over t0-t1, written with a corner every step:
# the corners are breakpoints, which keep the time step short while every node leaves 0 V
proc ramp_source {fh name nodes low high t0 t1 step} {
    set n [expr {int(round(($t1 - $t0) / $step))}]
    puts -nonewline $fh "$name $nodes pwl(0 $low"
    for {set j 0} {$j <= $n} {incr j} {
        set t [expr {$t0 + ($t1 - $t0) * double($j) / $n}]
        if {$j == 0} {
            set v $low
        } elseif {$j == $n} {
            set v $high
        } else {
            set v [format "{%s+(%s-%s)*%.6f}" [string trim $low "{}"] [string trim $high "{}"] [string trim $low "{}"] [expr {double($j) / $n}]]
        }
        if {$j == 0 && $t0 == 0} continue
        puts -nonewline $fh [format "\n+ %.7e %s" $t $v]
    }
    puts $fh " )"
}

# Vhold, 0 V on a node of its own, with a corner every 0.2 us through each window {t0 t1 ...}
# where the loop runs far from its state, and every 20 ns through each window of `fine`: these
# breakpoints hold the time step short there (doc/design-notes.md, failures 22 and 41)
proc write_hold {fh windows {fine {}}} {
    set corners {}
    foreach {t0 t1} $windows {
        for {set t $t0} {$t <= $t1 + 1e-12} {set t [expr {$t + 0.2e-6}]} { lappend corners [format %.7e $t] }
    }
    foreach {t0 t1} $fine {
        for {set t $t0} {$t <= $t1 + 1e-12} {set t [expr {$t + 20e-9}]} { lappend corners [format %.7e $t] }
    }
    puts $fh "* Vhold: corners every 0.2 us over [expr {[llength $windows] / 2}] windows, every 20 ns over [expr {[llength $fine] / 2}]"
    puts -nonewline $fh "Vhold hold 0 pwl(0 0"
    foreach t [lsort -real -unique $corners] {
        if {$t > 0} { puts -nonewline $fh "\n+ $t 0" }
    }
    puts $fh " )"
    puts $fh "Rhold hold 0 1k"
}

# the windows of `span` after each clock edge within t0-t1 (the clock as write_clock draws it)
proc edge_windows {name t0 t1 span} {
    set high [timing::get $name thigh]
    set start [timing::get $name tstart]
    set windows {}
    for {set k 0} {$k * $timing::period - $start <= $t1} {incr k} {
        set a [expr {$k * $timing::period - $start}]
        foreach centre [list $high $timing::period] {
            set e [expr {$a + $centre}]
            if {$e >= $t0 && $e <= $t1} { lappend windows $e [expr {$e + $span}] }
        }
    }
    return $windows
}

# the bench's timing, as .param for its netlist and .csparam for its control section
proc write_timing {fh name} {
    set t [dict get $timing::bench $name]
    dict set t p1_share [format %.6g [timing::p1_share $name]]
    set pairs {}
    dict for {k v} $t { lappend pairs "$k = $v" }
    puts $fh ".param [join $pairs { }]"
    puts $fh ".csparam [join $pairs { }]"
}

proc open_include {out name what} {
    set fh [open [file join $out $name.inc] w]
    puts $fh "* generated by benches/clock_pwl.tcl from benches/timing.tcl, not edited: $what"
    write_timing $fh $name
    return $fh
}

if {$argc != 1} { puts stderr "usage: tclsh benches/clock_pwl.tcl OUTDIR"; exit 2 }
set out [lindex $argv 0]
file mkdir $out

foreach name {tran offset fullscale model level settings} {
    set fh [open_include $out $name "the $name bench's timing and clock"]
    write_clock $fh [timing::get $name tend] [timing::get $name thigh] [timing::get $name tstart]
    if {$name eq "fullscale"} {
        # the overload and its release
        set tover [timing::get $name tover]
        set trel [timing::get $name trelease]
        set rel_end [expr {$trel + [timing::get $name hold_release]}]
        write_hold $fh [list $tover [expr {$tover + [timing::get $name hold_over]}] $trel $rel_end] \
            [edge_windows $name $trel $rel_end [timing::get $name fine_edge]]
    }
    if {$name eq "settings"} {
        # each change of the pins
        set fine {}
        foreach key {tln tlp tdefault} {
            set t [timing::get $name $key]
            lappend fine $t [expr {$t + [timing::get $name fine_after]}]
        }
        write_hold $fh {} $fine
    }
    close $fh
}

# powerup: vdd and vcm from 0 V over 10 us, ibias over tibias-tibias_full (after vdd, so that the
# constant-gm cell starts from its zero state), vddc over tvddc-tvddc_full, with a corner every
# 100 ns on each ramp; the core rail waits at 1 mV, not at exactly 0 V, since with every terminal of
# the thin-oxide gates at exactly 0 V the simulation met a NaN during the vdd ramp. The clock's
# high level follows vddc; Vhold's corners cover the vddc ramp and the start of the loop, every 20 ns
# through the ibias and vddc ramps and fine_after beyond each.
set fh [open_include $out powerup "the powerup bench's timing, supplies and clock"]
set on [timing::get powerup tvddc]
set full [timing::get powerup tvddc_full]
ramp_source $fh Vdd "vdd 0" 0 "{vdd}" 0 10e-6 100e-9
ramp_source $fh Iib "vdd ibias" 0 1e-6 [timing::get powerup tibias] [timing::get powerup tibias_full] 100e-9
ramp_source $fh Vcm "vcm 0" 0 1.5 0 10e-6 100e-9
ramp_source $fh Vddc "vddc 0" 1e-3 "{vddc}" $on $full 100e-9
write_clock $fh [timing::get powerup tend] [timing::get powerup thigh] [timing::get powerup tstart] "{vddc}" [list $on $full]
write_hold $fh [list $on [timing::get powerup hold_end]] \
    [list [timing::get powerup tibias] [expr {[timing::get powerup tibias_full] + [timing::get powerup fine_after]}] \
          $on [expr {$full + [timing::get powerup fine_after]}]]
close $fh
