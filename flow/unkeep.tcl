# lifted before the hold repair, which stops (RSZ-3009) when a dont_touch cell sits on its path;
# report.tcl checks that the four cells are still in the routed block
unset_dont_touch [get_cells {xd1_1 xd1_2 xd2_1 xd2_2}]
