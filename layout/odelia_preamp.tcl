source [file join [file dirname [info script]] draw.tcl]

# From the top: the tail row (tails A and B interleaved about the bias diode), the two input rows,
# and the load array. Every input device is split into two halves, and the rows read
# A1 B1 A2 B2 over B2 A2 B1 A1, so each pair is a cross-coupled quad and all four devices share one
# centroid. Each half sits in its own n-well, tied to its pair's common source.
start odelia_preamp
set load_length 122

set half [device sg13_hv_pmos w 20 l 2 nf 5 guard 1 topc 0 botc 1 set_y_to_guard 0.52]
set tail [device sg13_hv_pmos w 2 l 4 nf 1 guard 1 topc 1 botc 0 set_y_to_guard 0.52]
set load [device rppd w 1 l $load_length nx 18 bar 0 vias 0 guard 1]

# tail row at y = 0: dummies at the ends, 6:6:1 about the diode
set order {dummy A B A B A B diode B A B A B A dummy}
set drain {A sa B sb diode ib}
set tracks {sa -3.5 sb -4.4 ib -5.3 vdd -6.2}
set tail_pitch 5.4
set tail_end [expr {7 * $tail_pitch}]
set j 0
foreach unit $order {
    set x [expr {($j - 7) * $tail_pitch}]
    incr j
    place $tail $x 0
    # source to the ring
    rect m1 [expr {$x + 2.2}] -0.4 [expr {$x + 2.7}] 0.2
    if {$unit eq "dummy"} {
        rect m1 [expr {$x - 2.7}] -0.4 [expr {$x - 2.2}] 0.2
        rect m1 [expr {$x - 0.5}] 1.1 [expr {$x + 0.5}] 1.8
        set net vdd
    } else {
        via via2 $x 1.125
        set net [dict get $drain $unit]
    }
    set yt [dict get $tracks $net]
    rect m2 [expr {$x - 2.29}] [expr {$yt - 0.15}] [expr {$x - 2.09}] -1.0
    via via2 [expr {$x - 2.19}] $yt
}
# gate line, joined to the diode's drain track at the diode
set x [expr {$tail_end - $tail_pitch + 2.0}]
pin ib m3 [expr {-$x}] 0.925 $x 1.325
rect m4 -0.3 -5.45 0.3 1.275
via via3 0 1.125
via via3 0 -5.3
set left -55.0
dict for {net yt} $tracks {
    if {$net eq "vdd"} {
        pin vdd m3 $left [expr {$yt - 0.2}] $tail_end [expr {$yt + 0.2}]
    } else {
        rect m3 $left [expr {$yt - 0.2}] $tail_end [expr {$yt + 0.2}]
    }
}

# input rows; the lower row is the upper one turned upside down
set nets {
    A1 {ap pon sa} A2 {an pop sa} B1 {bp pon sb} B2 {bn pop sb} dummy {vdd vdd vdd}
}
set rows {-18.0 {dummy A1 B1 A2 B2 dummy} -47.0 {dummy B2 A2 B1 A1 dummy}}
set body {sa -6.0 pon -3.0 vdd 0.0 pop 3.0 sb 6.0}
set gates {ap -31.15 bp -32.05 bn -32.95 an -33.85}
set pitch 16.46
set right [expr {2.5 * $pitch + 6.55}]
set spans {}
foreach {yq row} $rows {
    set up [expr {$yq > -30}]
    set j 0
    foreach name $row {
        set x [expr {($j - 2.5) * $pitch}]
        incr j
        lassign [dict get $nets $name] g d s
        place $half $x $yq [expr {$up ? 0 : "v"}]

        # drains and sources onto the body tracks, the source to the ring
        for {set k 0} {$k < 6} {incr k} {
            set xs [expr {$x + ($k - 2.5) * 2.38}]
            via via2 $xs [expr {$yq + [dict get $body [expr {$k % 2 ? $s : $d}]]}]
        }
        rect m1 [expr {$x + 5.9}] [expr {$yq - 0.5}] [expr {$x + 6.5}] [expr {$yq + 0.5}]

        # gates: a strap over the five contacts, then down or up to the gate tracks
        set yg [expr {$up ? $yq - 10.125 : $yq + 10.125}]
        if {$name eq "dummy"} {
            rect m1 [expr {$x - 6.5}] [expr {$yq - 0.5}] [expr {$x - 5.9}] [expr {$yq + 0.5}]
            rect m2 [expr {$x - 6.05}] [expr {$yq - 0.15}] [expr {$x + 6.05}] [expr {$yq + 0.15}]
            set yr [expr {$up ? $yq - 10.795 : $yq + 10.795}]
            for {set k 0} {$k < 5} {incr k} {
                set xg [expr {$x + ($k - 2) * 2.38}]
                rect m1 [expr {$xg - 0.3}] [expr {min($yg, $yr)}] [expr {$xg + 0.3}] [expr {max($yg, $yr)}]
            }
            continue
        }
        rect m3 [expr {$x - 4.91}] [expr {$yg - 0.15}] [expr {$x + 4.91}] [expr {$yg + 0.15}]
        for {set k 0} {$k < 5} {incr k} {
            via via2 [expr {$x + ($k - 2) * 2.38}] $yg
        }
        set xg [expr {$up ? $x - 2.38 : $x + 2.38}]
        set yt [dict get $gates $g]
        rect m2 [expr {$xg - 0.15}] [expr {min($yg, $yt)}] [expr {$xg + 0.15}] [expr {max($yg, $yt)}]
        via via2 $xg $yt
        dict lappend spans $g $xg
    }
    dict for {net dy} $body {
        set y [expr {$yq + $dy}]
        if {$up && $net in {pon pop}} {
            pin $net m3 $left [expr {$y - 0.3}] $right [expr {$y + 0.3}]
        } else {
            rect m3 $left [expr {$y - 0.3}] $right [expr {$y + 0.3}]
        }
    }
}
# the four gate tracks run the same length, so that each input sees the same wire; ap and an outside
set xs [lsort -real [concat {*}[dict values $spans]]]
dict for {net yt} $gates {
    pin $net m3 [expr {[lindex $xs 0] - 0.3}] [expr {$yt - 0.2}] [expr {[lindex $xs end] + 0.3}] [expr {$yt + 0.2}]
}

# loads: eighteen strips turned to lie along x, dummies at both ends, the two sides in ABBA order
set yr -75.0
place $load 0 $yr 90
# reach: the units' end contacts; rim: the guard ring's vertical edges
set rim [lindex [cellname list property $load FIXED_BBOX] 3]
set reach [expr {$rim - 0.71}]
proc strip {i} {
    global yr
    return [expr {$yr - ($i - 8.5) * 1.48}]
}
# series order of each side from its output; the last unit ends on vss
set chains {pop {1 4 5 8 9 12 13 16} pon {2 3 6 7 10 11 14 15}}
dict for {net units} $chains {
    set end [expr {-$reach}]
    set previous {}
    foreach i $units {
        if {$previous ne {}} {
            # join the two strips at this end: m1 next door, m2 over the strips between
            if {abs($i - $previous) == 1} {
                rect m1 [expr {$end - 0.15}] [strip $i] [expr {$end + 0.15}] [strip $previous]
            } else {
                via via1 $end [strip $i]
                via via1 $end [strip $previous]
                rect m2 [expr {$end - 0.15}] [strip $i] [expr {$end + 0.15}] [strip $previous]
            }
        }
        set previous $i
        set end [expr {-$end}]
    }
    # the last unit's far end to the ring
    rect m1 [expr {-$rim}] [expr {[strip $i] - 0.25}] [expr {-$reach}] [expr {[strip $i] + 0.25}]
}
foreach i {0 17} {
    foreach side {-1 1} {
        rect m1 [expr {$side * $reach}] [expr {[strip $i] - 0.25}] [expr {$side * $rim}] [expr {[strip $i] + 0.25}]
    }
}
set y [expr {$yr + [lindex [cellname list property $load FIXED_BBOX] 2]}]
pin vss m1 [expr {-$rim}] [expr {$y - 0.08}] $rim [expr {$y + 0.08}]

# risers on the left: vdd, the common sources, the outputs down to the first unit of each side
set risers {vdd -50.0 sa -51.0 sb -52.0 pon -53.0 pop -54.0}
dict for {net x} $risers {
    set ys {}
    if {$net in {vdd sa sb}} {
        lappend ys [dict get $tracks $net]
    }
    foreach {yq row} $rows {
        lappend ys [expr {$yq + [dict get $body $net]}]
    }
    if {$net in {pon pop}} {
        set i [lindex [dict get $chains $net] 0]
        set yh [strip $i]
        lappend ys $yh
        rect m3 [expr {min(-$reach, $x) - 0.15}] [expr {$yh - 0.15}] [expr {max(-$reach, $x) + 0.15}] [expr {$yh + 0.15}]
        via via1 [expr {-$reach}] $yh
        via via2 [expr {-$reach}] $yh
        rect m2 [expr {-$reach - 0.2}] [expr {$yh - 0.2}] [expr {-$reach + 0.2}] [expr {$yh + 0.2}]
    }
    set ys [lsort -real $ys]
    rect m4 [expr {$x - 0.25}] [expr {[lindex $ys 0] - 0.25}] [expr {$x + 0.25}] [expr {[lindex $ys end] + 0.25}]
    foreach y $ys {
        via via3 $x $y
    }
}

finish odelia_preamp
quit -noprompt
