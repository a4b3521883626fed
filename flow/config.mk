export DESIGN_NAME = odelia_nonov
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(ODELIA_ROOT)/rtl/odelia_nonov.sv
export SDC_FILE      = $(ODELIA_ROOT)/flow/odelia_nonov.sdc

export CORNERS = slow fast

# the stock grid's TopMetal1 straps need more than the 45 um core that the cells alone would take
# (PDN-0185)
export DIE_AREA  = 0 0 120 120
export CORE_AREA = 17.5 17.5 102.5 102.5
export PLACE_DENSITY = 0.5

export MAKE_TRACKS       = $(ODELIA_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL     = $(ODELIA_ROOT)/flow/fastroute.tcl
export POST_PDN_TCL      = $(ODELIA_ROOT)/flow/keep.tcl
export PRE_CTS_TCL       = $(ODELIA_ROOT)/flow/unkeep.tcl
# fill only: decap cells are left out
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export HOLD_SLACK_MARGIN = 0.05
# two threads: CI runs the flow beside the transistor benches
export NUM_CORES = 2
