# Composes the noise bench's estimate (benches/noise.sp writes noise.raw, an ASCII raw file of
# .noise in squared units at 100 Hz and at fck = 50 kHz, with every device's contribution and its
# components). Both parts are read at 100 Hz, where every device's transfer to the output is the
# baseband one, divided by the closed-loop gain there:
#   front_nv  the chopped devices (inmod, preamp, Gm1, divider, fbmod, the bias of the front end):
#             chopping moves each to the baseband with its density at fck, so each counts with its
#             thermal part at 100 Hz times (1 + its flicker-to-thermal ratio at fck)
#   back_nv   the devices that are not chopped (Gm2, the buffers, their bias, Gm1's cascodes and
#             their gate bias), whole, at 100 Hz
#   floor_nv  sqrt(front^2 + back^2), nV/rtHz: an estimate from .noise with the modulators parked
# It fails when a file or vector is missing, when a contribution is negative (the kit's fully-on
# switch trap) by more than 0.1% of the total, or when the contributions do not add up to the total.
# Usage: tclsh meas/noise.tcl ?dir? ; dir defaults to $SIGNOFF_DIR.
# Not chopped: Gm2, the buffers, the bias outputs that feed them (odelia_bias MO3 to MO5 are
# ib_gm2, ib_bufp and ib_bufn), and Gm1's cascodes with the stacks that bias their gates.
# Everything else is chopped with the front end.
set back_blocks {xgm2 xbufp xbufn xbias.xmo3 xbias.xmo4 xbias.xmo5
    xgm1.xmncp xgm1.xmncn xgm1.xmpcp xgm1.xmpcn
    xgm1.xmpbn xgm1.xmbn1 xgm1.xmbn2 xgm1.xmbq1 xgm1.xmbq2 xgm1.xmbp1 xgm1.xmbp2}

# Reads an ASCII raw file; returns one list a point of name value pairs, in the file's order
# (a device may give two components of one name).
proc read_raw {file} {
    if {![file readable $file]} { error "cannot read $file" }
    set fh [open $file r]; set lines [split [read $fh] \n]; close $fh
    set nvar -1; set npt -1; set names {}; set i 0; set n [llength $lines]
    while {$i < $n} {
        set l [lindex $lines $i]
        regexp {^No\. Variables:\s*(\d+)} $l -> nvar
        regexp {^No\. Points:\s*(\d+)} $l -> npt
        if {[string match Variables:* $l]} {
            if {$nvar < 1} { error "$file: no variable count before the variable list" }
            for {set k 1} {$k <= $nvar} {incr k} {
                set f [regexp -all -inline {\S+} [lindex $lines [expr {$i + $k}]]]
                if {[llength $f] < 3} { error "$file: garbled variable line [expr {$i + $k + 1}]" }
                lappend names [join [lrange $f 1 end-1] " "]
            }
            incr i $nvar
        }
        if {[string match Values:* $l]} {
            if {$npt < 1} { error "$file: no point count" }
            set pts {}
            incr i
            for {set p 0} {$p < $npt} {incr p} {
                while {$i < $n && [string trim [lindex $lines $i]] eq ""} { incr i }
                set first [regexp -all -inline {\S+} [lindex $lines $i]]
                if {[llength $first] != 2 || [lindex $first 0] != $p} { error "$file: garbled start of point $p" }
                set vals [list [lindex $first 1]]
                for {set k 1} {$k < $nvar} {incr k} {
                    set v [string trim [lindex $lines [expr {$i + $k}]]]
                    if {![string is double -strict $v]} { error "$file: value '$v' of [lindex $names $k] is not a number" }
                    lappend vals $v
                }
                set d {}
                foreach nm $names v $vals { lappend d $nm $v }
                lappend pts $d
                incr i $nvar
            }
            return $pts
        }
        incr i
    }
    error "$file: no Values section"
}

# Per device: total and flicker part (components named *flicker* or *1/f*), from a point's pairs.
proc devices {pt} {
    set names {}
    foreach {nm v} $pt { if {[string match onoise_* $nm] && $nm ne "onoise_spectrum"} { lappend names $nm } }
    set totals [dict create]
    foreach nm $names {
        set comp 0
        foreach other $names {
            if {$other ne $nm && [string first "${other}_" $nm] == 0} { set comp 1; break }
        }
        if {!$comp} { dict set totals $nm [list 0.0 0.0] }
    }
    foreach {nm v} $pt {
        if {[dict exists $totals $nm]} {
            dict set totals $nm [list $v [lindex [dict get $totals $nm] 1]]
            continue
        }
        if {[string match *flicker* $nm] || [string match */f* $nm]} {
            foreach t [dict keys $totals] {
                if {[string first "${t}_" $nm] == 0} {
                    lassign [dict get $totals $t] tv fv
                    dict set totals $t [list $tv [expr {$fv + $v}]]
                }
            }
        }
    }
    return $totals
}

proc value {pt name} {
    foreach {nm v} $pt { if {$nm eq $name} { return $v } }
    error "$name is missing"
}

proc check {pt devs} {
    set on [value $pt onoise_spectrum]
    set sum 0.0; set neg 0.0
    dict for {nm tf} $devs {
        set v [lindex $tf 0]
        set sum [expr {$sum + $v}]
        if {$v < 0} { set neg [expr {$neg + $v}] }
    }
    if {abs($neg) > 1e-3 * $on} { error "negative contributions, [expr {$neg/$on*100}]% of the total" }
    if {abs($sum - $on) > 0.02 * $on} { error "contributions add up to [expr {$sum/$on}] of the total" }
}

proc isback {nm back_blocks} {
    foreach b $back_blocks { if {[string match "onoise_*xamp.$b.*" $nm]} { return 1 } }
    return 0
}

if {$argc >= 1} { set dir [lindex $argv 0] } elseif {[info exists env(SIGNOFF_DIR)]} {
    set dir $env(SIGNOFF_DIR)
} else { puts stderr "noise.tcl: no folder given and SIGNOFF_DIR is not set"; exit 2 }
if {[catch {
    set pts [read_raw [file join $dir noise.raw]]
    if {[llength $pts] != 2} { error "noise.raw holds [llength $pts] points, not 2" }
    lassign $pts p100 pfck
    if {abs([dict get $p100 frequency] - 100) > 1e-6 || abs([dict get $pfck frequency] - 50e3) > 1e-3} {
        error "noise.raw is not at 100 Hz and 50 kHz"
    }
    set d100 [devices $p100]; set dfck [devices $pfck]
    check $p100 $d100; check $pfck $dfck
    set in100 [value $p100 inoise_spectrum]
    if {!($in100 > 0)} { error "input-referred total at 100 Hz is not positive" }
    set g2 [expr {[value $p100 onoise_spectrum] / $in100}]
    set front2 0.0; set back2 0.0; set ftop {}; set btop {}
    dict for {nm tf} $d100 {
        lassign $tf tot fl
        if {[isback $nm $back_blocks]} {
            set c [expr {$tot / $g2}]
            set back2 [expr {$back2 + $c}]; lappend btop [list $nm $c]
        } else {
            lassign [dict get $dfck $nm] totf flf
            set th [expr {$tot - $fl}]
            set thf [expr {$totf - $flf}]
            set ratio [expr {$thf > 0 ? $flf / $thf : 0.0}]
            set c [expr {$th * (1 + $ratio) / $g2}]
            set front2 [expr {$front2 + $c}]; lappend ftop [list $nm $c]
        }
    }
    set ftop [lrange [lsort -real -decreasing -index 1 $ftop] 0 4]
    set btop [lrange [lsort -real -decreasing -index 1 $btop] 0 4]
} err]} { puts stderr "noise.tcl: $err"; exit 1 }
puts "note: floor_nv is an estimate from .noise with the modulators parked: chopped front end with its density at fck, back end at 100 Hz, rss"
puts [format "front_nv = %.3f" [expr {sqrt($front2) * 1e9}]]
puts [format "back_nv = %.3f" [expr {sqrt($back2) * 1e9}]]
puts [format "floor_nv = %.3f" [expr {sqrt($front2 + $back2) * 1e9}]]
foreach e $ftop { puts [format "note: front %s %.2f nV/rtHz" [lindex $e 0] [expr {sqrt(max(0,[lindex $e 1]))*1e9}]] }
foreach e $btop { puts [format "note: back %s %.2f nV/rtHz" [lindex $e 0] [expr {sqrt(max(0,[lindex $e 1]))*1e9}]] }
