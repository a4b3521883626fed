package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set script [file join $root layout merge_fingers.tcl]
set out [file join [pwd] build tests merged.spice]
file mkdir [file dirname $out]

proc merge {in} {
    global script out
    file delete $out
    exec tclsh $script [file join $::cases $in] $out
    set fh [open $out r]; set text [read $fh]; close $fh
    return $text
}

test merge-fingers {two fingers drawn either way round become one device with summed areas} -body {
    set text [merge merge_fingers.spice]
    regexp -line {^XM\d+ a g b vss sg13_hv_nmos (.*)$} $text -> params
    set params
} -result {w=10u l=0.45u ng=2 ad=6p as=5p pd=16u ps=14u pre_layout=0}
test merge-dummy {a dummy with all four terminals on one net is dropped} -body {
    regexp {vdd vdd vdd vdd} [merge merge_fingers.spice]
} -result 0
test merge-others {a device with another gate stays apart, and the capacitor passes through} -body {
    set text [merge merge_fingers.spice]
    list [regexp -line {^XM\d+ a vss b vss sg13_hv_nmos w=5u l=0.45u ng=1 } $text] \
         [regexp -line {^Cw0 a b 1.5e-15$} $text] [regexp -all -line {^XM} $text]
} -result {1 1 3}
test merge-body {an rppd body node that joins no device goes with its capacitors; a tied node that a device names stays} -body {
    set text [merge merge_fingers.spice]
    list [regexp -all -line {^[^*]\S* .*\mr1\M} $text] [regexp -line {^Cw3 a2 vss 1e-15$} $text] \
         [regexp -line {^Rfloat1 a2 0 1e15$} $text] [regexp -line {^X4 a b vss rppd } $text] \
         [regexp {1 resistor body nodes dropped with 2 capacitors} $text]
} -result {0 1 1 1 1}
test merge-garbled {a value with an unknown unit fails} -body {
    merge merge_garbled.spice
} -returnCodes error -match glob -result {*unknown unit*}
test merge-missing {a missing input fails} -body {
    merge no_such_file.spice
} -returnCodes error -match glob -result {*no such file*}

cleanupTests
