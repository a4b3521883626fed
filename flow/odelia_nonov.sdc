# The block has no register: clk is data into the gates, timed against a virtual clock of its
# 50 kHz period, and the checks that count are the path delays below.
current_design odelia_nonov

create_clock -name vclk -period 20000
set_input_delay 0 -clock vclk [get_ports clk]
set_output_delay 0 -clock vclk [get_ports {ph1 ph2}]

# the analog benches drive clk with 5 ns edges (3 ns at 20-80%), beyond the kit's tables, which
# end at 2.5 ns
set_input_transition 2.5 [get_ports clk]
# each phase drives one level shifter: a 4/0.45 um hv NMOS gate, an inv_1 and 5 fF of wire
set_load 0.015 [get_ports {ph1 ph2}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Static timing needs the latch's loop cut. Cut at xn1/B, where ph1's gate reads d2: the cut
# then falls where the rising-edge dead-time path below ends anyway, and OpenSTA's own loop
# breaking takes the same arc (flow/report.tcl fails if it takes another).
set_disable_timing -from B -to Y [get_cells xn1]

# the phase that turns off follows clk within 2 ns; the other turns on at most 10 ns later, so
# each phase changes within 12 ns of its clk edge and the two lags shift the duty by at most
# 0.06%, against the clock's own +-0.5%
set_max_delay 2.0 -from [get_ports clk] -to [get_ports {ph1 ph2}]

# Dead time, each edge: from the phase that turns off, through the other phase's feedback delay,
# to the pin where it releases that phase's gate. These paths start at the delay cells' inputs
# (internal startpoints end the paths from clk there). The nor2 arc after the pin (0.04-0.11 ns
# in the routed block) adds to the dead time, so 3-9.5 ns at the pin keeps it within 3-10 ns.
set_min_delay 3.0 -from [get_pins xd2_1/A] -to [get_pins xn1/B]
set_min_delay 3.0 -from [get_pins xd1_1/A] -to [get_pins xn2/B]
set_max_delay 9.5 -from [get_pins xd2_1/A] -to [get_pins xn1/B]
set_max_delay 9.5 -from [get_pins xd1_1/A] -to [get_pins xn2/B]
