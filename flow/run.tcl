# The stock OpenROAD flow ($FLOW_HOME, platform ihp-sg13g2) on rtl/odelia_nonov.sv, through
# detailed routing, in build/flow (emptied first). Prints the worst setup and hold slacks over the
# slow and fast corners (flow/report.tcl, on OpenRCX parasitics) and the routing violations left
# after detailed routing. A flow that stops, a report that lacks a line or a count that does not
# agree with its log exits 1 with no figure.
# Usage: tclsh flow/run.tcl

source [file join [file dirname [file dirname [file normalize [info script]]]] meas odelia_meas.tcl]

namespace eval flow {}

# Violations left by the last iteration of detailed routing, from its log; the DRC report must
# list as many.
proc flow::violations {log report} {
    set counts [regexp -all -inline -line {Number of violations = (\d+)\.?\s*$} $log]
    if {[llength $counts] == 0} { error "the detailed-routing log gives no violation count" }
    set n [lindex $counts end]
    set listed [regexp -all -line {^\s*violation type:} $report]
    if {$listed != $n} {
        error "the detailed-routing log ends at $n violations, its DRC report lists $listed"
    }
    return $n
}

# The one number printed as "name = value".
proc flow::figure {text name} {
    set value [odelia_meas::printed $text $name "the report"]
    if {![string is double -strict $value]} { error "'$name = $value' is not a number" }
    return $value
}

proc flow::read_file {path} {
    if {![file exists $path]} { error "missing $path" }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

proc flow::main {} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set work [file join $root build flow]
    foreach tool {make yosys openroad} {
        if {[auto_execok $tool] eq ""} { error "$tool is not on PATH" }
    }
    if {![info exists ::env(FLOW_HOME)] || ![file isdirectory $::env(FLOW_HOME)/platforms/ihp-sg13g2]} {
        error "no OpenROAD flow with platform ihp-sg13g2 under FLOW_HOME"
    }
    file delete -force $work
    file mkdir $work
    set make [list make -C $::env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work ODELIA_ROOT=$root]

    set t0 [clock seconds]
    if {[catch {exec {*}$make route >& [file join $work flow.log]}]} {
        set tail [lrange [split [read_file [file join $work flow.log]] \n] end-25 end]
        error "the flow stopped (build/flow/flow.log):\n[join $tail \n]"
    }
    if {[catch {exec {*}$make run RUN_SCRIPT=[file join $root flow report.tcl] \
            RUN_LOG_NAME_STEM=report 2>@1} out]} {
        error "flow/report.tcl failed:\n[join [lrange [split $out \n] end-15 end] \n]"
    }
    set seconds [expr {[clock seconds] - $t0}]

    set base [file join $work logs ihp-sg13g2 odelia_nonov base]
    set n [violations [read_file [file join $base 5_2_route.log]] \
        [read_file [file join $work reports ihp-sg13g2 odelia_nonov base 5_route_drc.rpt]]]
    foreach line [split $out \n] {
        if {[regexp {^(slow|fast|disabled)} $line]} { puts $line }
    }
    puts "flow and report: $seconds s"
    puts [format "setup_ns = %.3f" [figure $out setup_ns]]
    puts [format "hold_ns = %.3f" [figure $out hold_ns]]
    puts "violations = $n"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {flow::main} err]} {
        puts stderr "flow/run.tcl: $err"
        exit 1
    }
}
