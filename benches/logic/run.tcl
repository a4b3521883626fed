# Icarus benches of rtl/odelia_nonov.sv on the kit's cell models, with delays from an SDF written
# here. Prints failures = N (nonov_tb) and unknowns = N (nonov_reset_tb). Anything that keeps a
# bench from running to its end (a missing tool or file, a compile error, an SDF that does not
# apply, a figure not printed) exits 1 with no figure.
# Usage: tclsh benches/logic/run.tcl ?dir? ; dir defaults to $SIGNOFF_DIR, else build/logic.

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] meas odelia_meas.tcl]

namespace eval logic {
    variable cells {sg13g2_inv_1 sg13g2_nor2_1 sg13g2_dlygate4sd3_1}

    # output rise and fall of each cell type, near the typical Liberty's (OpenSTA at 15 fF on the
    # phases: inv_1 0.05 ns, nor2_1 0.13-0.16 ns rising and 0.07-0.10 ns falling, dlygate4sd3_1
    # 0.36-0.41 ns)
    variable delays {
        sg13g2_inv_1         {0.05 0.05}
        sg13g2_nor2_1        {0.15 0.08}
        sg13g2_dlygate4sd3_1 {0.40 0.38}
    }
    # the rc between the two delay cells of each path, as an interconnect delay: 3 ns, the least
    # dead time of the specification, which each phase must then wait at least
    variable rc_ns 3.0
}

# The modules of the named cells from the kit's model file, each with its timescale. Icarus
# with -gspecify stops at other cells' conditional edge paths (ifnone), so the file cannot be
# compiled whole with path delays.
proc logic::cell_models {file names} {
    set fh [open $file r]
    set lines [split [read $fh] \n]
    close $fh
    set out ""
    foreach name $names {
        set ts ""
        set body {}
        foreach line $lines {
            if {[llength $body] == 0} {
                if {[string match "`timescale*" $line]} { set ts $line }
                if {[regexp "^module $name\\M" $line]} { lappend body $line }
            } else {
                lappend body $line
                if {[string match "endmodule*" $line]} break
            }
        }
        if {$ts eq "" || ![string match "endmodule*" [lindex $body end]]} {
            error "no module $name in $file"
        }
        append out $ts "\n`celldefine\n" [join $body \n] "\n`endcelldefine\n\n"
    }
    return $out
}

# An SDF for one odelia_nonov instance: IOPATH delays of every cell, the rc's interconnect delay.
proc logic::sdf {instances} {
    variable delays
    variable rc_ns
    set out "(DELAYFILE\n (SDFVERSION \"3.0\")\n (DESIGN \"odelia_nonov\")\n (DIVIDER /)\n (TIMESCALE 1ns)\n"
    append out " (CELL (CELLTYPE \"odelia_nonov\") (INSTANCE)\n  (DELAY (ABSOLUTE\n"
    append out "   (INTERCONNECT xd1_1/X xd1_2/A ($rc_ns) ($rc_ns))\n"
    append out "   (INTERCONNECT xd2_1/X xd2_2/A ($rc_ns) ($rc_ns)))))\n"
    foreach {inst type} $instances {
        if {![dict exists $delays $type]} { error "no delay for $type ($inst)" }
        lassign [dict get $delays $type] rise fall
        set pins [expr {$type eq "sg13g2_dlygate4sd3_1" ? {{A X}} : $type eq "sg13g2_nor2_1" ? {{A Y} {B Y}} : {{A Y}}}]
        append out " (CELL (CELLTYPE \"$type\") (INSTANCE $inst)\n  (DELAY (ABSOLUTE\n"
        foreach p $pins {
            append out "   (IOPATH [lindex $p 0] [lindex $p 1] ($rise) ($fall))\n"
        }
        append out "  )))\n"
    }
    append out ")\n"
    return $out
}

# The instances of the RTL, in the order of its text: name and cell.
proc logic::instances {file} {
    set fh [open $file r]
    set text [read $fh]
    close $fh
    set out {}
    foreach {all type inst} [regexp -all -inline -line {^\s*(?:\(\*[^*]*\*\)\s*)?(sg13g2_\w+)\s+(\w+)\s*\(} $text] {
        lappend out $inst $type
    }
    if {[llength $out] == 0} { error "no kit cell in $file" }
    return $out
}

# The one integer printed as "name = N" in a bench's output.
proc logic::figure {text name} {
    set value [odelia_meas::printed $text $name "the bench"]
    if {![string is integer -strict $value] || $value < 0} {
        error "'$name = $value' is not a count"
    }
    return $value
}

# Runs a command; its output, or an error with the output where it fails or an SDF complaint
# shows in it.
proc logic::run {args} {
    if {[catch {exec {*}$args 2>@1} out opts]} {
        error "[lindex $args 0] failed:\n[join [lrange [split $out \n] end-30 end] \n]"
    }
    if {[regexp -nocase -line {^.*(SDF (ERROR|WARNING)|sdf_annotate).*$} $out line]} {
        error "[lindex $args 0]: $line"
    }
    return $out
}

proc logic::main {argv} {
    variable cells
    set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    if {[llength $argv] > 0} {
        set dir [lindex $argv 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set dir $::env(SIGNOFF_DIR)
    } else {
        set dir [file join $root build logic]
    }
    file mkdir $dir
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} { error "$tool is not on PATH" }
    }
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog sg13g2_stdcell.v]
    set rtl [file join $root rtl odelia_nonov.sv]

    set fh [open [file join $dir cells.v] w]
    puts -nonewline $fh [cell_models $models $cells]
    close $fh
    set sdf [file join $dir odelia_nonov.sdf]
    set fh [open $sdf w]
    puts -nonewline $fh [sdf [instances $rtl]]
    close $fh

    set results {}
    foreach {bench figure} {nonov_tb failures nonov_reset_tb unknowns} {
        set vvp [file join $dir $bench.vvp]
        run iverilog -g2012 -gspecify -ginterconnect -s $bench -o $vvp \
            [file join $root benches logic $bench.sv] $rtl [file join $dir cells.v]
        set out [run vvp -n $vvp +sdf=$sdf +dead_min=$logic::rc_ns]
        set fh [open [file join $dir $bench.log] w]
        puts -nonewline $fh $out
        close $fh
        if {[regexp -line {^FAIL.*$} $out line]} { puts "$bench: $line" }
        if {$bench eq "nonov_tb"} {
            if {[figure $out checks] == 0} { error "$bench made no check" }
            regexp -line {^dead time .*$} $out line
            puts "$bench: [figure $out checks] checks, $line"
        } else {
            puts "$bench: [figure $out samples] outputs sampled"
        }
        lappend results $figure [figure $out $figure]
    }
    foreach {name value} $results {
        puts "$name = $value"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {logic::main $argv} err]} {
        puts stderr "run.tcl: $err"
        exit 1
    }
}
