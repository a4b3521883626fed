# Magic extracts every finger of a multi-finger device as its own MOS instance, and the whole
# circuit then spends about half again as long a clock period on the drawn core. Parallel fingers
# (same four nets, model, finger width and length) become one device with ng fingers and the summed
# junction areas, and dummies with all four terminals on one net are dropped. The node that Magic
# gives each rppd body joins no device, and signoff ties it down through Rfloat: it is dropped with
# its capacitors, since the kit's rppd model holds the body's capacitance to the substrate
# (doc/design-notes.md, "Drawn core and its extraction"). Other capacitors, resistors and
# everything else pass through unchanged.
# Usage: tclsh layout/merge_fingers.tcl IN.spice OUT.spice

proc si {text} {
    if {![regexp {^([-+0-9.eE]+)([a-zA-Z]*)$} $text -> number suffix]} { error "not a value: $text" }
    set scale [dict create "" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3]
    set suffix [string tolower $suffix]
    if {![dict exists $scale $suffix]} { error "unknown unit in $text" }
    return [expr {$number * [dict get $scale $suffix]}]
}

if {$argc != 2} { puts stderr "usage: tclsh layout/merge_fingers.tcl IN.spice OUT.spice"; exit 2 }
lassign $argv in out
set fh [open $in r]; set lines [split [read $fh] \n]; close $fh

# nets that a device names, and nets that signoff ties down because nothing else holds them
set device_nets {}
set tied {}
foreach line $lines {
    if {[regexp {^X\S+\s+(.*)$} $line -> rest]} {
        foreach item $rest { if {![string match *=* $item]} { dict set device_nets $item 1 } }
    } elseif {[regexp {^Rfloat\S*\s+(\S+)\s} $line -> net]} {
        lappend tied $net
    }
}
set bodies {}
foreach net $tied { if {![dict exists $device_nets $net]} { dict set bodies $net 1 } }

set kept {}
set order {}
set merged 0
set dropped 0
set body_caps 0
foreach line $lines {
    if {[regexp {^Rfloat\S*\s+(\S+)\s} $line -> net] && [dict exists $bodies $net]} continue
    if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s} $line -> n1 n2] && ([dict exists $bodies $n1] || [dict exists $bodies $n2])} {
        incr body_caps
        continue
    }
    if {![regexp {^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_hv_[np]mos)\s+(.*)$} $line -> d g s b model rest]} {
        if {[string match .ends* $line]} {
            foreach key $order {
                lassign $key d g s b model w l
                lassign $group($key) n ad as pd ps
                lappend kept [format "XM%d %s %s %s %s %s w=%.6gu l=%.6gu ng=%d ad=%.6gp as=%.6gp pd=%.6gu ps=%.6gu pre_layout=0" \
                    [incr index] $d $g $s $b $model [expr {$w * $n * 1e6}] [expr {$l * 1e6}] $n \
                    [expr {$ad * 1e12}] [expr {$as * 1e12}] [expr {$pd * 1e6}] [expr {$ps * 1e6}]]
            }
            set order {}
            array unset group
        }
        lappend kept $line
        continue
    }
    set param [dict create ad 0 as 0 pd 0 ps 0]
    foreach item $rest {
        if {[regexp {^(\w+)=(\S+)$} $item -> name text]} { dict set param $name $text }
    }
    foreach name {w l} { if {![dict exists $param $name]} { error "$in: no $name in: $line" } }
    if {$d eq $g && $g eq $s && $s eq $b} { incr dropped; continue }

    # drain and source in one order, so that the same finger drawn either way round matches
    set ad [si [dict get $param ad]]; set as [si [dict get $param as]]
    set pd [si [dict get $param pd]]; set ps [si [dict get $param ps]]
    if {[string compare $d $s] > 0} {
        lassign [list $s $d $as $ad $ps $pd] d s ad as pd ps
    }
    set key [list $d $g $s $b $model [si [dict get $param w]] [si [dict get $param l]]]
    if {[info exists group($key)]} {
        lassign $group($key) n sad sas spd sps
        set group($key) [list [incr n] [expr {$sad + $ad}] [expr {$sas + $as}] [expr {$spd + $pd}] [expr {$sps + $ps}]]
        incr merged
    } else {
        set group($key) [list 1 $ad $as $pd $ps]
        lappend order $key
    }
}

file mkdir [file dirname $out]
set fh [open $out w]
puts $fh "* [file tail $in] with parallel fingers merged by layout/merge_fingers.tcl: $merged fingers merged, $dropped dummies on one net dropped, [dict size $bodies] resistor body nodes dropped with $body_caps capacitors"
puts $fh [join $kept \n]
close $fh
