source [file join [file dirname [info script]] draw.tcl]

# Eight pass gates in eight columns, mirrored about x = 0: S6 S2 S7 S3 | S4 S8 S1 S5. Each column
# has its PMOS row (dummy, switch, dummy) above its NMOS row, abutted on shared guard rings; the
# phase lines run above and below the rows, far from the port nets in the channel between them.
start odelia_inmod

# switches as two fingers, so that every device of a row has the same width: N 2 x 5 um, P 2 x 10 um
set guard_y 0.52
set nsw [device sg13_hv_nmos w 5 l 0.45 nf 2 guard 1 topc 0 botc 1 set_y_to_guard $guard_y]
set ndum [device sg13_hv_nmos w 5 l 0.45 nf 1 guard 1 topc 0 botc 1 set_y_to_guard $guard_y]
set psw [device sg13_hv_pmos w 10 l 0.45 nf 2 guard 1 topc 1 botc 0 set_y_to_guard $guard_y]
set pdum [device sg13_hv_pmos w 10 l 0.45 nf 1 guard 1 topc 1 botc 0 set_y_to_guard $guard_y]

# column pitch and rows; the rings sit 0.3 um further out than the generator's default, since
# the gate ends without a contact need 0.4 um of their own implant (pSD.i1, pSD.j1)
set pitch 6.38
set side 2.265
set nring [lindex [cellname list property $nsw FIXED_BBOX] 3]
set pring [lindex [cellname list property $psw FIXED_BBOX] 3]
set yp [expr {$nring + 4.6 + $pring}]
set ntop 2.565
set pbottom [expr {$yp - 5.065}]

# channel tracks by net
set track {}
foreach {nets y} {{inn inp} 1.0 fbn 1.9 {an bp bn ap} 2.8 fbp 3.7} {
    foreach net $nets {
        dict set track $net [expr {$nring + $y}]
    }
}

# phase lines above the PMOS row and below the NMOS row
set phases {p1 p2 p1b p2b}
set i 0
foreach p $phases {
    dict set top $p [expr {$yp + $pring + 1.1 + 0.9 * $i}]
    dict set bottom $p [expr {-$nring - 1.0 - 0.9 * $i}]
    dict set strap $p [expr {26.6 + 0.9 * $i}]
    incr i
}

# switch, input side, port side, gate, gate bar; flip puts the port side on the left
set columns {
    {S6 fbp an p2 p2b 0} {S2 inn an p1 p1b 1} {S7 inn bp p2 p2b 0} {S3 fbn bp p1 p1b 1}
    {S4 fbp bn p1 p1b 0} {S8 inp bn p2 p2b 1} {S1 inp ap p1 p1b 0} {S5 fbn ap p2 p2b 1}
}

set k 0
set spans {}
foreach column $columns {
    lassign $column name x y g gb flip
    set xc [expr {($k - 3.5) * $pitch}]
    set xa [expr {$flip ? $xc + $side : $xc - $side}]
    set xb [expr {$flip ? $xc - $side : $xc + $side}]
    incr k

    # devices
    place $pdum $xa $yp
    place $psw $xc $yp
    place $pdum $xb $yp
    place $ndum $xa 0
    place $nsw $xc 0
    place $ndum $xb 0

    # drains and sources down to the channel
    set strips [list [expr {$xa - 0.415}] $x [expr {$xa + 0.415}] $x \
        [expr {$xc - 0.83}] $x $xc $y [expr {$xc + 0.83}] $x \
        [expr {$xb - 0.415}] $y [expr {$xb + 0.415}] $y]
    foreach {xs net} $strips {
        rect m2 [expr {$xs - 0.1}] $ntop [expr {$xs + 0.1}] $pbottom
        set yt [dict get $track $net]
        via via2 $xs $yt
        dict lappend spans $net $xs
    }

    # gates up and down to the phase lines
    foreach {xg net} [list $xa $g [expr {$xc - 0.415}] $gb [expr {$xc + 0.415}] $gb $xb $g] {
        set yl [dict get $top $net]
        rect m2 [expr {$xg - 0.115}] [expr {$yp + 4.98}] [expr {$xg + 0.115}] [expr {$yl + 0.2}]
        via via2 $xg $yl
    }
    foreach {xg net} [list $xa $gb [expr {$xc - 0.415}] $g [expr {$xc + 0.415}] $g $xb $gb] {
        set yl [dict get $bottom $net]
        rect m2 [expr {$xg - 0.115}] [expr {$yl - 0.2}] [expr {$xg + 0.115}] -2.48
        via via2 $xg $yl
    }
}

# channel tracks; the feedback tracks span the whole row on both sides alike
set edge [expr {4 * $pitch}]
dict for {net xs} $spans {
    set yt [dict get $track $net]
    if {$net in {fbp fbn}} {
        pin $net m3 [expr {-$edge}] [expr {$yt - 0.2}] $edge [expr {$yt + 0.2}]
    } else {
        set xs [lsort -real $xs]
        pin $net m3 [expr {[lindex $xs 0] - 0.2}] [expr {$yt - 0.2}] \
            [expr {[lindex $xs end] + 0.2}] [expr {$yt + 0.2}]
    }
}

# phase lines, joined at both ends
foreach p $phases {
    set xs [dict get $strap $p]
    set yt [dict get $top $p]
    set yb [dict get $bottom $p]
    pin $p m3 [expr {-$xs - 0.2}] [expr {$yt - 0.2}] [expr {$xs + 0.2}] [expr {$yt + 0.2}]
    rect m3 [expr {-$xs - 0.2}] [expr {$yb - 0.2}] [expr {$xs + 0.2}] [expr {$yb + 0.2}]
    foreach x [list [expr {-$xs}] $xs] {
        rect m2 [expr {$x - 0.2}] [expr {$yb - 0.2}] [expr {$x + 0.2}] [expr {$yt + 0.2}]
        via via2 $x $yt
        via via2 $x $yb
    }
}

# supplies on the outer guard-ring edges
set y [expr {$yp + $pring}]
pin vdd m1 [expr {-$edge - 0.08}] [expr {$y - 0.08}] [expr {$edge + 0.08}] [expr {$y + 0.08}]
pin vss m1 [expr {-$edge - 0.08}] [expr {-$nring - 0.08}] [expr {$edge + 0.08}] [expr {-$nring + 0.08}]

finish odelia_inmod
quit -noprompt
