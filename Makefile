# ODELIA: build the netlists from the xschem schematics, run the benches, run the tests.
#   make                      the whole circuit at typical: gain, offset and supply current
#   make sim BENCH=tran CORNER=tt   one bench at one corner (signoff sim)
#   make test                 what CI runs: netlists, tcltest suite, signoff on each configuration

PDK ?= ihp-sg13g2
export PDK
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := odelia_nonov odelia_ls odelia_inmod odelia_preamp odelia_gm1 odelia_gm2 odelia_buf \
         odelia_fbmod odelia_div odelia_bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
BENCH ?= tran
CORNER ?= tt

.PHONY: all netlist sim test clean
# The main job: the whole circuit at typical (gain, settling, supply current; then the offset).
all: netlist
	signoff sim signoff/odelia.toml tran --corner tt
	signoff sim signoff/odelia.toml offset --corner tt

CLOCKS := build/clk/clk_tran.inc build/clk/clk_offset.inc

netlist: $(NETLISTS) $(CLOCKS)

# bench clocks, explicit PWL sources
$(CLOCKS) &: benches/clock_pwl.tcl
	tclsh benches/clock_pwl.tcl build/clk

# Each leaf cell becomes a .subckt whose ports are the schematic's iopins, in their order.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem --netlist_filename $*.spice $< >build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt $*"; cat build/xschem/$*.log; exit 1; }

sim: netlist
	signoff sim signoff/odelia.toml $(BENCH) --corner $(CORNER)

# What CI runs before sign-off: every netlist from its schematic, then the tcltest suite of meas/.
test: netlist
	tclsh tests/all.tcl

clean:
	rm -rf build
