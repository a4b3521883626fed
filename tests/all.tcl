# Runs the tcltest suite of the measurement code (tests/*.test).
# A case listed in tests/misses.txt (one name a line, '#' comments) that fails is printed as a
# listed miss and does not fail the run; any other failure, or a file that cannot run, does.
package require tcltest 2
set here [file dirname [file normalize [info script]]]
set log [file join [pwd] build tests tcltest.log]
file mkdir [file dirname $log]
file delete $log
tcltest::configure -testdir $here -file *.test -singleproc 1 -outfile $log -errfile $log -verbose e
tcltest::runAllTests
set fh [open $log r]; set text [read $fh]; close $fh
puts $text
set failed [regexp -all -inline -line {^==== (\S+) FAILED} $text]
set names {}
foreach {all n} $failed { lappend names $n }
set misses {}
set mf [file join $here misses.txt]
if {[file exists $mf]} {
    set fh [open $mf r]
    foreach line [split [read $fh] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} { lappend misses [lindex $line 0] }
    }
    close $fh
}
set bad 0
set missed 0
foreach n $names {
    if {$n in $misses} { puts "listed miss: $n"; incr missed } else { puts "FAILED: $n"; incr bad }
}
if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text -> tot pass skip fail]} {
    puts "tcltest printed no totals"; exit 1
}
# a file with failing tests but no counted failure means a file that broke off
if {[regexp {Files with failing tests} $text] && $fail == 0} { incr bad }
if {[regexp -line {^Test file error} $text]} { puts "a test file did not run"; incr bad }
puts "tests: $tot, passed $pass, failed $fail (listed misses $missed)"
exit [expr {$bad > 0}]
