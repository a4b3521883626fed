# tcltest cases of benches/logic/run.tcl and flow/run.tcl: cell models taken out of a model file,
# the SDF and the RTL's instances, the figures read from a bench or a report, a run's complaints,
# and the routing violation count; missing, doubled and garbled input must fail.
package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches logic run.tcl]
source [file join $root flow run.tcl]
set tmp [file join [pwd] build tests logic]
file mkdir $tmp

proc write {name text} {
    set path [file join $::tmp $name]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

set models [write models.v {`timescale 1ns/10ps
`celldefine
module sg13g2_a21o_1 (X, A1, A2, B1);
	output X;
	input A1, A2, B1;
	specify
		ifnone (posedge A1 => (X : A1)) = (0.0,0.0);
	endspecify
endmodule
`endcelldefine

`timescale 1ns/1ps
`celldefine
module sg13g2_inv_1 (Y, A);
	output Y;
	input A;
	not (Y, A);
endmodule
`endcelldefine

module sg13g2_inv_16 (Y, A);
endmodule
}]

# --- cell_models ---------------------------------------------------------------------------
test models-one {the named module alone, with the timescale in force above it} -body {
    set text [logic::cell_models $models sg13g2_inv_1]
    list [string match "`timescale 1ns/1ps\n`celldefine\nmodule sg13g2_inv_1 (Y, A);*endmodule\n`endcelldefine*" $text] \
        [string match *a21o* $text] [string match *inv_16* $text]
} -result {1 0 0}
test models-prefix {inv_1 does not take inv_16} -body {
    regexp -all {module } [logic::cell_models $models sg13g2_inv_1]
} -result 1
test models-missing {a cell the file lacks fails} -body {
    logic::cell_models $models {sg13g2_inv_1 sg13g2_nor2_1}
} -returnCodes error -match glob -result {no module sg13g2_nor2_1 *}
test models-kit {the kit's three cells, each once, none with an ifnone path} -body {
    set text [logic::cell_models [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog sg13g2_stdcell.v] $logic::cells]
    list [regexp -all {\nmodule } "\n$text"] [regexp -all {ifnone} $text]
} -result {3 0}

# --- instances, sdf ------------------------------------------------------------------------
test instances-rtl {the RTL's seven cells in their order} -body {
    logic::instances [file join $root rtl odelia_nonov.sv]
} -result {xinv sg13g2_inv_1 xn1 sg13g2_nor2_1 xn2 sg13g2_nor2_1 xd1_1 sg13g2_dlygate4sd3_1 xd1_2 sg13g2_dlygate4sd3_1 xd2_1 sg13g2_dlygate4sd3_1 xd2_2 sg13g2_dlygate4sd3_1}
test instances-none {a file without kit cells fails} -body {
    logic::instances [write empty.sv "module m; endmodule\n"]
} -returnCodes error -match glob -result {no kit cell in *}
test sdf-paths {one IOPATH per input of each cell, the rc on both paths between the delay cells} -body {
    set text [logic::sdf {xinv sg13g2_inv_1 xn1 sg13g2_nor2_1 xd1_1 sg13g2_dlygate4sd3_1}]
    list [regexp -all {IOPATH} $text] \
        [regexp {\(IOPATH B Y \(0.15\) \(0.08\)\)} $text] \
        [regexp {\(IOPATH A X \(0.40\) \(0.38\)\)} $text] \
        [regexp {INTERCONNECT xd1_1/X xd1_2/A \(3.0\) \(3.0\)} $text] \
        [regexp {INTERCONNECT xd2_1/X xd2_2/A \(3.0\) \(3.0\)} $text]
} -result {4 1 1 1 1}
test sdf-balanced {the SDF's parentheses close} -body {
    set text [logic::sdf [logic::instances [file join $root rtl odelia_nonov.sv]]]
    expr {[regexp -all {\(} $text] == [regexp -all {\)} $text]}
} -result 1
test sdf-unknown {a cell with no delay fails} -body {
    logic::sdf {x1 sg13g2_buf_1}
} -returnCodes error -match glob -result {*sg13g2_buf_1*}

# --- figures -------------------------------------------------------------------------------
test figure-count {a count among other lines} -body {
    logic::figure "dead time 3.9 ns\nchecks = 2108\nfailures = 0\n" failures
} -result 0
test figure-missing {no line of the figure fails} -body {
    logic::figure "checks = 2108\n" failures
} -returnCodes error -match glob -result {*0 lines 'failures = ...'*}
test figure-twice {two lines of the figure fail} -body {
    logic::figure "failures = 0\nfailures = 3\n" failures
} -returnCodes error -match glob -result {*2 lines*}
test figure-garbled {a value that is no count fails} -body {
    logic::figure "failures = x\n" failures
} -returnCodes error -match glob -result {*not a count*}
test figure-negative {a negative count fails} -body {
    logic::figure "unknowns = -1\n" unknowns
} -returnCodes error -match glob -result {*not a count*}
test figure-prefix {'nfailures = 0' is not the figure} -body {
    logic::figure "nfailures = 0\n" failures
} -returnCodes error -match glob -result {*0 lines*}
test flow-figure {a slack as the report prints it} -body {
    flow::figure "slow: worst setup slack 0.628 ns\nsetup_ns = 0.628\nhold_ns = -0.010\n" hold_ns
} -result -0.010
test flow-figure-garbled {a slack that is no number fails} -body {
    flow::figure "setup_ns = nan0\n" setup_ns
} -returnCodes error -match glob -result {*not a number*}

# --- commands -----------------------------------------------------------------------------
test run-sdf {a run that reports an SDF it could not apply fails} -body {
    logic::run echo "SDF ERROR: odelia_nonov.sdf:28: Unable to find xd9_9 in scope nonov_tb.dut."
} -returnCodes error -match glob -result {echo: SDF ERROR*}
test run-exit {a command that exits non-zero fails} -body {
    logic::run false
} -returnCodes error -match glob -result {false failed*}
test run-output {a clean run gives its output} -body {
    logic::run echo "failures = 0"
} -result {failures = 0}

# --- routing violations --------------------------------------------------------------------
set drt "\[INFO DRT-0199\]   Number of violations = 12.\n\[INFO DRT-0199\]   Number of violations = 0.\n"
test violations-last {the last iteration's count, with an empty report} -body {
    flow::violations $drt ""
} -result 0
test violations-listed {a count that the report lists} -body {
    flow::violations "Number of violations = 2.\n" "violation type: Short\n  srcs: net1\nviolation type: Metal Spacing\n"
} -result 2
test violations-disagree {a log count the report does not list fails} -body {
    flow::violations "Number of violations = 2.\n" "violation type: Short\n"
} -returnCodes error -match glob -result {*ends at 2 violations*lists 1*}
test violations-none {a log without a count fails} -body {
    flow::violations "detailed_route done\n" ""
} -returnCodes error -match glob -result {*no violation count*}

cleanupTests
