source [file join [file dirname [info script]] draw.tcl]

start odelia_preamp

set half [device sg13_hv_pmos w 10 l 2 nf 5 guard 1 topc 0 botc 1 set_y_to_guard 0.52]
set tail [device sg13_hv_pmos w 2 l 4 nf 1 guard 1 topc 1 botc 0 set_y_to_guard 0.52]
set small [device sg13_hv_pmos w 1 l 1 nf 1 guard 1 topc 1 botc 0 set_y_to_guard 0.52]
set nsw [device sg13_hv_nmos w 2 l 0.5 nf 1 guard 1 topc 0 botc 1 set_y_to_guard 0.52]
set psw [device sg13_hv_pmos w 2 l 0.5 nf 1 guard 1 topc 0 botc 1 set_y_to_guard 0.52]
set load [device rppd w 0.5 l 127.5 nx 66 bar 0 vias 0 guard 1]

# gates by unit
set enable {1 vdd 2 en1 3 en2 4 en2}
set disable {2 en1b 3 en2b 4 en2b}
set drain_gate {1 vss 2 en1b 3 en2b 4 en2b}
set bias {1 ib 2 gate2 3 gate3 4 gate4}

# metal 4 riser, vias at ys
proc riser {x ys {span {}}} {
    set all [lsort -real [concat $ys $span]]
    rect m4 [expr {$x - 0.25}] [expr {[lindex $all 0] - 0.25}] [expr {$x + 0.25}] [expr {[lindex $all end] + 0.25}]
    foreach y $ys {
        via via3 $x $y
    }
}

# metal 2 to metal 4; the metal 3 pad keeps M3.d
proc stack {x y} {
    via via2 $x $y
    via via3 $x $y
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# metal 1 to metal 3; the metal 2 pad keeps M2.d
proc tap {x y} {
    via via1 $x $y
    via via2 $x $y
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
}

# tail row about the diode
set ytail 30.0
set left {}
for {set r 0} {$r < 4} {incr r} {
    foreach k {1 2 3 4} {
        lappend left A$k B$k
    }
}
set order [concat dummy $left diode [lreverse $left] dummy]
set tracks {}
set lines {}
set m 0
foreach net {vdd sa1 sb1 sa2 sb2 sa3 sb3 sa4 sb4} {
    dict set tracks $net [expr {$ytail - 3.5 - 0.9 * $m}]
    incr m
}
set m 0
foreach net {ib gate2 gate3 gate4} {
    dict set lines $net [expr {$ytail + 2.3 + 0.9 * $m}]
    incr m
}
set tail_pitch 5.4
set tail_end [expr {33 * $tail_pitch + 2.7}]
set j 0
foreach unit $order {
    set x [expr {($j - 33) * $tail_pitch}]
    incr j
    place $tail $x $ytail
    # source to ring
    rect m1 [expr {$x + 2.2}] [expr {$ytail - 0.4}] [expr {$x + 2.7}] [expr {$ytail + 0.2}]
    set gate {}
    set drain {}
    if {$unit eq "dummy"} {
        rect m1 [expr {$x - 2.7}] [expr {$ytail - 0.4}] [expr {$x - 2.2}] [expr {$ytail + 0.2}]
        rect m1 [expr {$x - 0.5}] [expr {$ytail + 1.1}] [expr {$x + 0.5}] [expr {$ytail + 1.8}]
        set drain vdd
    } elseif {$unit eq "diode"} {
        # drain to gate pad
        rect m2 [expr {$x - 2.29}] [expr {$ytail + 0.7}] [expr {$x - 1.6}] [expr {$ytail + 1.27}]
        set gate ib
    } else {
        set k [string index $unit 1]
        set gate [dict get $bias $k]
        set drain s[string tolower [string index $unit 0]]$k
    }
    if {$gate ne {}} {
        set yl [dict get $lines $gate]
        rect m2 [expr {$x - 0.15}] [expr {$ytail + 1.0}] [expr {$x + 0.15}] [expr {$yl + 0.15}]
        via via2 $x $yl
    }
    if {$drain ne {}} {
        set yt [dict get $tracks $drain]
        rect m2 [expr {$x - 2.29}] [expr {$yt - 0.15}] [expr {$x - 2.09}] [expr {$ytail - 1.0}]
        via via2 [expr {$x - 2.19}] $yt
    }
}
dict for {net y} $tracks {
    if {$net eq "vdd"} {
        pin vdd m3 [expr {-$tail_end}] [expr {$y - 0.2}] $tail_end [expr {$y + 0.2}]
    } else {
        rect m3 [expr {-$tail_end}] [expr {$y - 0.2}] $tail_end [expr {$y + 0.2}]
    }
}
dict for {net y} $lines {
    if {$net eq "ib"} {
        pin ib m3 [expr {-$tail_end}] [expr {$y - 0.2}] $tail_end [expr {$y + 0.2}]
    } else {
        rect m3 [expr {-$tail_end}] [expr {$y - 0.2}] $tail_end [expr {$y + 0.2}]
    }
}

# small switches, holds mirrored
set ysmall [expr {$ytail + 7.5}]
set enlines {en1 40.5 en1b 41.4 en2 42.3 en2b 43.2}
set smalls {HA4 HA3 HA2 HA1 PL4 PL3 PL2 PS2 PS3 PS4 HB1 HB2 HB3 HB4}
set xfirst [expr {-6.5 * $tail_pitch}]
set m 0
foreach name $smalls {
    set x [expr {($m - 6.5) * $tail_pitch}]
    incr m
    place $small $x $ysmall
    set k [string index $name 2]
    set kind [string range $name 0 1]
    # left and right strips
    switch $kind {
        HA {set strips [list riser sa$k vdd {}]; set gate [dict get $enable $k]}
        HB {set strips [list vdd {} riser sb$k]; set gate [dict get $enable $k]}
        PL {set strips [list line gate$k vdd {}]; set gate [dict get $enable $k]}
        PS {set strips [list line ib line gate$k]; set gate [dict get $disable $k]}
    }
    foreach {how net} $strips side {-1 1} {
        set xs [expr {$x + $side * 0.69}]
        switch $how {
            vdd {
                rect m1 [expr {min($xs, $x + $side * 1.25)}] [expr {$ysmall - 0.4}] \
                    [expr {max($xs, $x + $side * 1.25)}] [expr {$ysmall + 0.2}]
            }
            line {
                set yl [dict get $lines $net]
                rect m2 [expr {$xs - 0.1}] [expr {$yl - 0.15}] [expr {$xs + 0.1}] [expr {$ysmall - 0.4}]
                via via2 $xs $yl
            }
            riser {
                stack $xs [expr {$ysmall - 0.1}]
                riser $xs [list [expr {$ysmall - 0.1}] [dict get $tracks $net]]
            }
        }
    }
    if {$gate eq "vdd"} {
        rect m1 [expr {$x - 0.3}] [expr {$ysmall + 0.5}] [expr {$x + 0.3}] [expr {$ysmall + 1.32}]
    } else {
        set yl [dict get $enlines $gate]
        rect m2 [expr {$x - 0.15}] [expr {$ysmall + 0.5}] [expr {$x + 0.15}] [expr {$yl + 0.15}]
        via via2 $x $yl
    }
}
# one well, rings to the tails
rect nwell [expr {$xfirst - 1.97}] [expr {$ysmall - 2.065}] [expr {1.97 - $xfirst}] [expr {$ysmall + 2.065}]
rect m1 [expr {$xfirst - 1.28}] [expr {$ysmall - 1.375}] [expr {1.28 - $xfirst}] [expr {$ysmall - 1.215}]
foreach x [list $xfirst [expr {-$xfirst}]] {
    via via1 $x [expr {$ysmall - 1.295}]
    via via1 $x [expr {$ytail + 1.795}]
    rect m2 [expr {$x - 0.15}] [expr {$ytail + 1.795}] [expr {$x + 0.15}] [expr {$ysmall - 1.295}]
}
# enable lines
set xen {en1 -150.0 en2 -150.8 en1b -151.6 en2b -152.4}
dict for {net y} $enlines {
    pin $net m3 [expr {[dict get $xen en2b] - 0.25}] [expr {$y - 0.2}] [expr {0.5 - $xfirst}] [expr {$y + 0.2}]
}

# Input rows: each unit reads A1 B1 B2 A2 over A2 B2 B1 A1, halves in their own wells, so the
# channel's axis maps ap, bp, drainn onto an, bn, drainp. Tracks in each row's own frame.
set pitch 16.46
set yrow 9.5
set bodies {{sa -3.0 sb -1.0 n 1.0 p 3.0} {sa -3.0 sb -1.0 p 1.0 n 3.0}}
set gates {ap 1.35 bp 0.45 bn -0.45 an -1.35}
set quads {{A1 B1 B2 A2} {A2 B2 B1 A1}}
set roles {A1 {ap n sa} A2 {an p sa} B1 {bp n sb} B2 {bn p sb}}
set spans {}
foreach row {0 1} {
    set f [expr {$row ? -1 : 1}]
    set yq [expr {$f * $yrow}]
    set yg [expr {$yq - $f * 5.125}]
    set body [lindex $bodies $row]
    for {set j 0} {$j < 18} {incr j} {
        set x [expr {($j - 8.5) * $pitch}]
        place $half $x $yq [expr {$row ? "v" : 0}]
        if {$j == 0 || $j == 17} {
            # dummy on vdd
            foreach s {-1 1} {
                rect m1 [expr {$x + $s * 5.9}] [expr {$yq - 0.5}] [expr {$x + $s * 6.5}] [expr {$yq + 0.5}]
            }
            rect m2 [expr {$x - 6.05}] [expr {$yq - 0.15}] [expr {$x + 6.05}] [expr {$yq + 0.15}]
            set yring [expr {$yq - $f * 5.795}]
            for {set n 0} {$n < 5} {incr n} {
                set xg [expr {$x + ($n - 2) * 2.38}]
                rect m1 [expr {$xg - 0.3}] [expr {min($yg, $yring)}] [expr {$xg + 0.3}] [expr {max($yg, $yring)}]
            }
            stack $x $yq
            continue
        }
        set position [expr {($j - 1) % 4}]
        set s [expr {$position < 2 ? 1 : -1}]
        lassign [dict get $roles [lindex $quads $row $position]] g side source
        # inner source to ring
        rect m1 [expr {$x + $s * 5.9}] [expr {$yq - 0.5}] [expr {$x + $s * 6.5}] [expr {$yq + 0.5}]
        # drains and sources, mirrored
        for {set n 0} {$n < 6} {incr n} {
            set xs [expr {$x + ($n - 2.5) * 2.38}]
            set u [expr {$s > 0 ? $n : 5 - $n}]
            via via2 $xs [expr {$yq + $f * [dict get $body [expr {$u % 2 ? $source : $side}]]}]
        }
        # gate strap and riser
        rect m3 [expr {$x - 4.91}] [expr {$yg - 0.15}] [expr {$x + 4.91}] [expr {$yg + 0.15}]
        for {set n 0} {$n < 5} {incr n} {
            via via2 [expr {$x + ($n - 2) * 2.38}] $yg
        }
        # the lower row's on an inner finger, or a column's two risers would meet
        set xg [expr {$x - $f * $s * 2.38}]
        set yt [dict get $gates $g]
        rect m2 [expr {$xg - 0.15}] [expr {min($yg, $yt)}] [expr {$xg + 0.15}] [expr {max($yg, $yt)}]
        via via2 $xg $yt
        dict lappend spans $g $xg
    }
    # unit tracks
    foreach k {1 2 3 4} {
        set uc [expr {(4 * $k - 10) * $pitch}]
        foreach {track dy} $body {
            set y [expr {$yq + $f * $dy}]
            rect m3 [expr {$uc - 31.2}] [expr {$y - 0.3}] [expr {$uc + 31.2}] [expr {$y + 0.3}]
        }
    }
}
set xs [lsort -real [concat {*}[dict values $spans]]]
dict for {net yt} $gates {
    pin $net m3 [expr {[lindex $xs 0] - 0.3}] [expr {$yt - 0.2}] [expr {[lindex $xs end] + 0.3}] [expr {$yt + 0.2}]
}
# Dummies and drain switch wells (ring at yw) to vdd. The drain gate lines take the places of the
# lines they replaced, vss nearest: other orders left pon 0.3 fF above pop.
set ysw -24.0
set yw [expr {$ysw - 1.795}]
set switch_lines {vss -27.3 en1b -28.2 en2b -29.1 vdd -30.0 en1 -30.9 en2 -31.8}
riser [expr {-8.5 * $pitch}] [list [dict get $tracks vdd] $yrow [expr {-$yrow}] [dict get $switch_lines vdd]]
tap [expr {-8.5 * $pitch}] $yw
stack [expr {-8.5 * $pitch}] $yw
riser [expr {8.5 * $pitch}] [list [dict get $tracks vdd] $yrow [expr {-$yrow}]]

# Unit risers and drain switches. Every riser spans both rows, and every switch strip reaches
# the drain risers' landing, so that the two sides cross the same tracks.
set yupper -19.6
set ylower -20.5
set yland -17.5
set edge_row [expr {$yrow + 6.8}]
set line_end {}
foreach k {1 2 3 4} {
    set uc [expr {(4 * $k - 10) * $pitch}]
    foreach {net dx} {sa -1.5 sb 1.5} {
        set ys [list [expr {$yrow + [dict get [lindex $bodies 0] $net]}] [dict get $tracks $net$k]]
        lappend ys [expr {-[lindex $ys 0]}]
        riser [expr {$uc + $dx * $pitch}] $ys [expr {-$edge_row}]
    }
    set line [dict get $drain_gate $k]
    set ys [expr {$k < 3 ? [list $ylower $yupper] : [list $yupper $ylower]}]
    foreach {net dx} {n -0.5 p 0.5} yo $ys {
        set x [expr {$uc + $dx * $pitch}]
        set side [expr {$dx > 0 ? 1 : -1}]
        riser $x [list [expr {$yrow + [dict get [lindex $bodies 0] $net]}] \
            [expr {-$yrow - [dict get [lindex $bodies 1] $net]}] $yland] $edge_row
        # inner strip under the riser
        set xsw [expr {$x + $side * 0.44}]
        place $psw $xsw $ysw
        foreach xs [list $x [expr {$x + $side * 0.88}]] {
            rect m2 [expr {$xs - 0.1}] [expr {$ysw + 0.9}] [expr {$xs + 0.1}] [expr {$yland + 0.15}]
        }
        stack $x $yland
        via via2 [expr {$x + $side * 0.88}] $yo
        set yl [dict get $switch_lines $line]
        rect m2 [expr {$xsw - 0.14}] [expr {$yl - 0.15}] [expr {$xsw + 0.14}] [expr {$ysw - 1.0}]
        via via2 $xsw $yl
        dict set line_end $line $xsw
    }
}
set switch_end [expr {6.5 * $pitch + 0.88}]

# Loads: unit k has P N N P P N N P in the upper half and its mirror image in the lower half,
# so the array's axis maps each p share onto its n share.
set yr -64.0
place $load 0 $yr 90
set rim [lindex [cellname list property $load FIXED_BBOX] 3]
set edge [lindex [cellname list property $load FIXED_BBOX] 2]
set reach [expr {$rim - 0.71}]
proc strip {i} {
    global yr
    return [expr {$yr - ($i - 32.5) * 0.98}]
}
# left side: lanes, outputs, switches
set xout {pop -73.8 pon -73.0}
set xcol -77.0
set xgate {vdd -79.0 en1 -79.8 en2 -80.6}
set bottom [expr {$yr - $edge}]
set gate_taps {}
foreach k {1 2 3 4} {
    set a [expr {1 + 8 * ($k - 1)}]
    set b [expr {65 - 8 * $k}]
    set chains [list p [list $a [expr {$a + 3}] [expr {$a + 4}] [expr {$a + 7}] \
            [expr {$b + 1}] [expr {$b + 2}] [expr {$b + 5}] [expr {$b + 6}]] \
        n [list [expr {$b + 7}] [expr {$b + 4}] [expr {$b + 3}] $b \
            [expr {$a + 6}] [expr {$a + 5}] [expr {$a + 2}] [expr {$a + 1}]]]
    foreach {side units} $chains {
        set lane [expr {-66.2 - 0.8 * (2 * (4 - $k) + ($side eq "n"))}]
        # joins at alternate ends; the fourth, between the halves, always on a lane (unit 4's
        # is only two strips long)
        set end 1
        set previous {}
        set join 0
        foreach i $units {
            if {$previous ne {}} {
                set xe [expr {$end * $reach}]
                set gap [expr {abs($i - $previous)}]
                if {[incr join] == 4} {
                    foreach y [list [strip $i] [strip $previous]] {
                        via via1 $xe $y
                        rect m2 $lane [expr {$y - 0.15}] $xe [expr {$y + 0.15}]
                        via via2 $lane $y
                    }
                    rect m3 [expr {$lane - 0.15}] [strip $i] [expr {$lane + 0.15}] [strip $previous]
                } elseif {$gap == 1} {
                    rect m1 [expr {$xe - 0.15}] [strip $i] [expr {$xe + 0.15}] [strip $previous]
                } elseif {$gap <= 3} {
                    via via1 $xe [strip $i]
                    via via1 $xe [strip $previous]
                    rect m2 [expr {$xe - 0.15}] [strip $i] [expr {$xe + 0.15}] [strip $previous]
                }
                set end [expr {-$end}]
            }
            set previous $i
        }
        # head and load switch
        set xo [dict get $xout [expr {$side eq "p" ? "pop" : "pon"}]]
        set y [strip [lindex $units 0]]
        via via1 [expr {-$reach}] $y
        rect m2 $xo [expr {$y - 0.15}] [expr {-$reach}] [expr {$y + 0.15}]
        stack $xo $y
        set y [strip $i]
        via via1 [expr {-$reach}] $y
        rect m2 [expr {$xcol + 0.34}] [expr {$y - 0.15}] [expr {-$reach}] [expr {$y + 0.15}]
        set f [expr {$side eq "p" ? 1 : -1}]
        place $nsw $xcol $y [expr {$f > 0 ? 0 : "v"}]
        rect m1 [expr {$xcol - 1.03}] [expr {$y - 0.3}] [expr {$xcol - 0.3}] [expr {$y + 0.3}]
        set yg [expr {$y - $f * 1.125}]
        set xg [dict get $xgate [dict get $enable $k]]
        via via2 $xcol $yg
        rect m2 [expr {$xcol - 0.14}] [expr {$yg + $f * 0.15}] [expr {$xcol + 0.14}] [expr {$yg - $f * 0.45}]
        rect m3 $xg [expr {$yg - 0.15}] $xcol [expr {$yg + 0.15}]
        dict lappend gate_taps $xg $yg
    }
}
# dummy strips to ring
foreach i {0 65} {
    foreach side {-1 1} {
        rect m1 [expr {$side * $reach}] [expr {[strip $i] - 0.25}] [expr {$side * $rim}] [expr {[strip $i] + 0.25}]
    }
}
pin vss m1 [expr {-$rim}] [expr {$bottom - 0.08}] $rim [expr {$bottom + 0.08}]

# Outputs cross over at the middle, so that each lies next to the input rows for two units.
set e [expr {$switch_end + 0.2}]
pin pop m3 [expr {-$e}] [expr {$yupper - 0.2}] -0.45 [expr {$yupper + 0.2}]
rect m3 0.45 [expr {$ylower - 0.2}] $e [expr {$ylower + 0.2}]
via via3 -0.6 $yupper
via via3 0.6 $ylower
rect m4 -0.85 [expr {$ylower - 0.25}] -0.35 [expr {$yupper + 0.25}]
rect m4 -0.85 [expr {$ylower - 0.25}] 0.85 [expr {$ylower + 0.25}]
pin pon m3 [expr {-$e}] [expr {$ylower - 0.2}] 0.2 [expr {$ylower + 0.2}]
rect m3 -0.2 [expr {$ylower - 0.2}] 0.2 [expr {$yupper + 0.2}]
rect m3 -0.2 [expr {$yupper - 0.2}] $e [expr {$yupper + 0.2}]
dict for {net x} $xout {
    via via3 $x [expr {$net eq "pop" ? $yupper : $ylower}]
    rect m4 [expr {$x - 0.25}] [expr {$bottom - 0.25}] [expr {$x + 0.25}] [expr {$yupper + 0.25}]
}

# switch gate lines: drain switches' to their last switch, load switches' to their column risers
set xv [expr {$xcol - 0.95}]
dict for {net y} $switch_lines {
    switch $net {
        vdd {set x0 [expr {-8.5 * $pitch}]}
        vss {set x0 [expr {-6.5 * $pitch - 0.44}]}
        default {set x0 [dict get $xen $net]}
    }
    if {[dict exists $xgate $net]} {
        set xg [dict get $xgate $net]
        set x1 [expr {$xg + 0.25}]
        riser $xg [concat $y [dict get $gate_taps $xg]]
    } else {
        set x1 [expr {max([dict get $line_end $net], $xv) + 0.25}]
    }
    rect m3 [expr {$x0 - 0.25}] [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
}
dict for {net x} $xen {
    riser $x [list [dict get $enlines $net] [dict get $switch_lines $net]]
}

# well ring, vss column to the vss gate line, load ring
rect m1 [expr {-8.5 * $pitch - 0.15}] [expr {$yw - 0.08}] [expr {$switch_end + 0.59}] [expr {$yw + 0.08}]
set y [dict get $switch_lines vss]
rect m1 [expr {$xcol - 1.03}] [expr {[strip 63] - 1.875}] [expr {$xcol - 0.87}] $y
tap $xv $y
rect m1 [expr {$xcol - 1.03}] [expr {$yr + $edge - 0.08}] [expr {-$rim + 0.3}] [expr {$yr + $edge + 0.08}]

finish odelia_preamp
quit -noprompt
