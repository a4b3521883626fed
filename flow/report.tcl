# Sign-off figures of the routed block, run by OpenROAD in the stock flow's environment
# (make run RUN_SCRIPT=...): RC extracted by OpenRCX, each corner of CORNERS timed with the SDC's
# 5% derate. Prints the worst setup and hold slacks over the corners; stops with an error where a
# figure cannot be trusted.
source $::env(SCRIPTS_DIR)/load.tcl
load_design 5_route.odb 5_route.sdc

proc fail {msg} {
    puts "report.tcl: $msg"
    exit 1
}

# the feedback delay cells of the RTL are still there
set block [ord::get_db_block]
foreach name {xd1_1 xd1_2 xd2_1 xd2_2} {
    set inst [$block findInst $name]
    if {$inst eq "NULL"} { fail "delay cell $name is gone" }
    set master [[$inst getMaster] getName]
    if {$master ne "sg13g2_dlygate4sd3_1"} { fail "delay cell $name became $master" }
}

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
set spef $::env(RESULTS_DIR)/5_route.spef
write_spef $spef
read_spef $spef

# the loop is cut at xn1/B alone: OpenSTA's own loop breaking must land on the same arc
set disabled {}
sta::redirect_string_begin
report_disabled_edges
set text [sta::redirect_string_end]
foreach edge [split $text \n] {
    if {[string trim $edge] ne ""} { lappend disabled [string trim $edge] }
}
puts "disabled arcs: [join $disabled {; }]"
if {[llength $disabled] != 1 || ![string match "xn1 B Y*" [lindex $disabled 0]]} {
    fail "the loop is cut elsewhere than at xn1/B: $disabled"
}

set setup {}
set hold {}
foreach corner $::env(CORNERS) {
    foreach {edge from to} {
        rising xd2_1/A xn1/B
        falling xd1_1/A xn2/B
    } {
        set line "$corner, dead time at clk $edge ($from to $to):"
        foreach mm {min max} {
            set paths [find_timing_paths -path_delay $mm -scenes $corner \
                -from [get_pins $from] -to [get_pins $to]]
            if {[llength $paths] != 1} { fail "$corner: no $mm path from $from to $to" }
            set pe [lindex $paths 0]
            set arrival [get_property [lindex [get_property $pe points] end] arrival]
            append line [format " %s %.3f ns (slack %.3f)" $mm $arrival [get_property $pe slack]]
        }
        puts $line
    }
    set s [sta::worst_slack -max -scene $corner]
    set h [sta::worst_slack -min -scene $corner]
    if {$s > 1e6 || $h > 1e6} { fail "$corner: no constrained path" }
    puts [format "%s: worst setup slack %.3f ns, worst hold slack %.3f ns" $corner $s $h]
    lappend setup $s
    lappend hold $h
}
puts [format "setup_ns = %.3f" [tcl::mathfunc::min {*}$setup]]
puts [format "hold_ns = %.3f" [tcl::mathfunc::min {*}$hold]]
