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
# The same composition at each point of noise_band.raw (10 Hz up, 10 points a decade) gives the
# input density over the band, the front end still with its density at fck:
#   noise_f3db_hz   where the closed-loop gain falls 3 dB below its value at 10 Hz
#   noise_1khz_nv   the density at 1 kHz
#   noise_band_uv   its integral from 10 Hz to noise_f3db_hz, uV rms
# and the curve up to the corner goes to noise_band.dat (freq_hz density_nv front_nv back_nv gain_vv).
# It fails when a file or vector is missing, when a contribution is negative (the kit's fully-on
# switch trap) by more than 0.1% of the total, or when the contributions do not add up to the total.
# Usage: tclsh meas/noise.tcl ?dir? ; dir defaults to $SIGNOFF_DIR.
set here [file dirname [file normalize [info script]]]
source [file join $here odelia_meas.tcl]

# Not chopped: Gm2, the buffers, the bias outputs that feed them, and Gm1's cascodes with the
# stacks that bias their gates. Everything else is chopped with the front end.
set back_blocks {xgm2 xbufp xbufn xbias.xmgm2 xbias.xmbufp xbias.xmbufn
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
                # a trailing attribute such as grid=3 follows the type
                while {[llength $f] > 3 && [string match *=* [lindex $f end]]} { set f [lrange $f 0 end-1] }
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
    set names [dict create]
    foreach {nm v} $pt { if {[string match onoise_* $nm] && $nm ne "onoise_spectrum"} { dict set names $nm 1 } }
    # a name is a component of each other name that it extends by "_..."
    set owners [dict create]
    set totals [dict create]
    foreach nm [dict keys $names] {
        set own {}
        set k 0
        while {[set k [string first _ $nm [expr {$k + 1}]]] > 0} {
            set prefix [string range $nm 0 [expr {$k - 1}]]
            if {[dict exists $names $prefix]} { lappend own $prefix }
        }
        if {[llength $own]} { dict set owners $nm $own } else { dict set totals $nm [list 0.0 0.0] }
    }
    foreach {nm v} $pt {
        if {[dict exists $totals $nm]} {
            dict set totals $nm [list $v [lindex [dict get $totals $nm] 1]]
            continue
        }
        if {[dict exists $owners $nm] && ([string match *flicker* $nm] || [string match */f* $nm])} {
            foreach t [dict get $owners $nm] {
                if {![dict exists $totals $t]} continue
                lassign [dict get $totals $t] tv fv
                dict set totals $t [list $tv [expr {$fv + $v}]]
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

# One point's input-referred parts: front^2, back^2 (V^2/Hz), the squared closed-loop gain and the
# contributions of each part as name value lists. dfck holds the devices at fck.
proc compose {pt dfck back_blocks} {
    set devs [devices $pt]
    check $pt $devs
    set in [value $pt inoise_spectrum]
    if {!($in > 0)} { error "input-referred total at [dict get $pt frequency] Hz is not positive" }
    set g2 [expr {[value $pt onoise_spectrum] / $in}]
    set front2 0.0; set back2 0.0; set ftop {}; set btop {}
    dict for {nm tf} $devs {
        lassign $tf tot fl
        if {[isback $nm $back_blocks]} {
            set c [expr {$tot / $g2}]
            set back2 [expr {$back2 + $c}]; lappend btop [list $nm $c]
        } else {
            if {![dict exists $dfck $nm]} { error "$nm has no value at fck" }
            lassign [dict get $dfck $nm] totf flf
            set th [expr {$tot - $fl}]
            set thf [expr {$totf - $flf}]
            set ratio [expr {$thf > 0 ? $flf / $thf : 0.0}]
            set c [expr {$th * (1 + $ratio) / $g2}]
            set front2 [expr {$front2 + $c}]; lappend ftop [list $nm $c]
        }
    }
    return [list $front2 $back2 $g2 $ftop $btop]
}

proc top {parts count} { lrange [lsort -real -decreasing -index 1 $parts] 0 [expr {$count - 1}] }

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
    set dfck [devices $pfck]
    check $pfck $dfck
    lassign [compose $p100 $dfck $back_blocks] front2 back2 g2 ftop btop

    # the band, point by point
    set band [read_raw [file join $dir noise_band.raw]]
    if {abs([dict get [lindex $band 0] frequency] - 10) > 1e-6} { error "noise_band.raw does not start at 10 Hz" }
    set freq {}; set dens {}; set fronts {}; set backs {}; set gains {}; set btop1k {}
    foreach pt $band {
        lassign [compose $pt $dfck $back_blocks] f2 b2 gg ft bt
        set fr [dict get $pt frequency]
        lappend freq $fr; lappend dens [expr {$f2 + $b2}]
        lappend fronts $f2; lappend backs $b2; lappend gains [expr {sqrt($gg)}]
        if {abs($fr - 1e3) < 1e-3 * 1e3} { set btop1k [top $bt 3] }
    }
    set f3db [odelia_meas::fall_crossing $freq $gains [expr {[lindex $gains 0] / sqrt(2)}]]
    set d1k [odelia_meas::power_at $freq $dens 1e3]
    set band2 [odelia_meas::power_integral $freq $dens $f3db]

    # the curve up to the corner, for the datasheet
    set fh [open [file join $dir noise_band.dat] w]
    puts $fh "freq_hz density_nv front_nv back_nv gain_vv"
    foreach fr $freq d2 $dens f2 $fronts b2 $backs g $gains {
        if {$fr >= $f3db} break
        puts $fh [format "%.6g %.6g %.6g %.6g %.6g" $fr [expr {sqrt($d2)*1e9}] [expr {sqrt($f2)*1e9}] [expr {sqrt($b2)*1e9}] $g]
    }
    set row {}
    foreach y [list $dens $fronts $backs] { lappend row [expr {sqrt([odelia_meas::power_at $freq $y $f3db])*1e9}] }
    puts $fh [format "%.6g %.6g %.6g %.6g %.6g" $f3db {*}$row [odelia_meas::power_at $freq $gains $f3db]]
    close $fh
} err]} { puts stderr "noise.tcl: $err"; exit 1 }
puts "note: floor_nv and the band figures are estimates from .noise with the modulators parked: chopped front end with its density at fck, back end whole at each frequency, rss"
puts [format "front_nv = %.3f" [expr {sqrt($front2) * 1e9}]]
puts [format "back_nv = %.3f" [expr {sqrt($back2) * 1e9}]]
puts [format "floor_nv = %.3f" [expr {sqrt($front2 + $back2) * 1e9}]]
puts [format "noise_f3db_hz = %.2f" $f3db]
puts [format "noise_1khz_nv = %.3f" [expr {sqrt($d1k) * 1e9}]]
puts [format "noise_band_uv = %.4f" [expr {sqrt($band2) * 1e6}]]
foreach e [top $ftop 5] { puts [format "note: front %s %.2f nV/rtHz" [lindex $e 0] [expr {sqrt(max(0,[lindex $e 1]))*1e9}]] }
foreach e [top $btop 5] { puts [format "note: back %s %.2f nV/rtHz" [lindex $e 0] [expr {sqrt(max(0,[lindex $e 1]))*1e9}]] }
foreach e $btop1k { puts [format "note: back at 1 kHz %s %.2f nV/rtHz" [lindex $e 0] [expr {sqrt(max(0,[lindex $e 1]))*1e9}]] }
