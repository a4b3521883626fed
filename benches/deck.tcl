# ngspice decks run by the command benches (benches/model.tcl, benches/gain.tcl) at the corner
# that signoff gives, each in its own folder under $SIGNOFF_DIR.
namespace eval deck {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable notes {}

    # lines of an ngspice log that void its figures (as signoff reads a deck's log)
    variable errors {^\s*(Error|ERROR|Fatal|FATAL)\M(?!\s*=)|error:|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|Message: .*(failed to|cannot open|mismatched)|^Too (few|many) parameters for subcircuit|failed!}
}

proc deck::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set" }
    return $::env($name)
}

proc deck::read_file {path} {
    set fh [open $path r]; set text [read $fh]; close $fh
    return $text
}

# the value of the first line of `text` that matches `re` (its one group), as a number
proc deck::value {text re what} {
    if {![regexp -line -nocase $re $text -> v]} { error "no $what found" }
    odelia_model::spice_number $v
}

# The setting a row's `at` gives (pwr0, pwr1), the default where none is given.
proc deck::setting {} {
    set pins {}
    foreach pin {PWR0 PWR1} {
        set v [expr {[info exists ::env(SIGNOFF_$pin)] ? $::env(SIGNOFF_$pin) : 0}]
        if {$v ni {0 1}} { error "SIGNOFF_$pin = $v is not 0 or 1" }
        lappend pins $v
    }
    return [dict get {{0 0} default {1 0} lp {0 1} ln {1 1} k3} $pins]
}

# Runs `deck` in the folder $SIGNOFF_DIR/name: a title, the header, the cells, the deck without
# its title and with its includes made whole, then the header's .param lines again, so that a
# row's parameters win over the deck's defaults as in signoff's own runs. `changes` are pairs of
# a line's regular expression and its replacement. Returns {name value ...} of the lines
# "name = number" that it printed.
proc deck::run {name deck {changes {}}} {
    variable root
    variable errors
    variable notes
    set text [read_file [file join $root $deck]]
    if {[string index $text 0] ne "."} { set text [string range $text [string first \n $text] end] }
    foreach {re line} $changes {
        if {![regsub -line $re $text $line text]} { error "$deck has no line matching $re" }
    }
    set base [file dirname [file join $root $deck]]
    set text [regsub -all -line {^(\.include\s+)"([^/"][^"]*)"} $text "\\1\"$base/\\2\""]
    set header [env SIGNOFF_HEADER]
    set params [regexp -all -inline -line {^\.param .*$} [read_file $header]]
    set folder [file join [env SIGNOFF_DIR] $name]
    file mkdir $folder
    set fh [open [file join $folder run.sp] w]
    puts $fh "* $deck at $::env(SIGNOFF_CORNER)"
    puts $fh ".include \"$header\""
    puts $fh ".include \"[env SIGNOFF_NETLIST]\""
    puts $fh [regsub -line {^\.end\s*\Z} [string trimright $text] ""]
    puts $fh [join $params \n]
    puts $fh ".end"
    close $fh
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b run.sp >run.log 2>@1} err]
    cd $here
    set log [read_file [file join $folder run.log]]
    set bad [regexp -all -inline -line $errors $log]
    if {$failed || [llength $bad]} {
        error "ngspice failed on $deck: [expr {[llength $bad] ? [lindex $bad 0] : $err}] (see $folder/run.log)"
    }
    if {[string match "*Transient op finished*" $log]} {
        lappend notes "$deck: the operating point converged only by ngspice's transient fallback"
    }
    set out [dict create]
    foreach {all n v} [regexp -all -inline -line {^(\w+) = (\S+)\s*$} $log] {
        if {[string is double -strict $v]} { dict set out $n $v }
    }
    return $out
}

proc deck::figure {values name deck} {
    if {![dict exists $values $name]} { error "$deck printed no $name" }
    return [dict get $values $name]
}
