# ODELIA: build the netlists from the xschem schematics, run the benches, run the tests.
#   make                      the whole circuit at typical: gain, offset and supply current
#   make sim BENCH=tran CORNER=tt   one bench at one corner (signoff sim)
#   make model CORNER=tt      the real-number model against the transistors at one corner
#   make test                 netlists and the tcltest suite, as CI runs them before sign-off
#   make layout               the drawn core (odelia_inmod, odelia_preamp) into build/layout
#   make extracted            its extracted netlists, as the whole circuit simulates them
#   make pictures             doc/odelia_inmod.png and doc/odelia_preamp.png from the built layout
#   make crossings            block benches at the crossings beyond the locked corners, outside CI
#   make long                 the settings' longer runs at every corner, outside CI
#   make logic                the clock-phase RTL's Icarus benches: failed checks, unknown outputs
#   make flow                 the stock OpenROAD flow on the clock-phase RTL: slacks, routing violations
#   make plots RUN=DIR        the datasheet's plots in doc/ from a sign-off run's folder, outside CI

PDK ?= ihp-sg13g2
export PDK
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := odelia_nonov odelia_ls odelia_inmod odelia_preamp odelia_gm1 odelia_gm2 odelia_buf \
         odelia_fbmod odelia_div odelia_bias odelia_gmbias odelia_pwr
NETLISTS := $(CELLS:%=build/xschem/%.spice)
BENCH ?= tran
CORNER ?= tt

PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LYP := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
DRAWN := odelia_inmod odelia_preamp
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
EXTRACTED := $(DRAWN:%=build/extracted/merged/%.spice)
PICTURES := $(DRAWN:%=doc/%.png)

.PHONY: all netlist sim model test clean layout extracted pictures crossings logic flow plots long
# The main job: the whole circuit at typical (gain, settling, supply current; then the offset).
all: netlist extracted
	@echo "tran at tt: gain, settling, supply current (about 7 minutes of one core)"
	signoff sim signoff/odelia.toml tran --corner tt
	@echo "offset at tt, no mismatch (about 2 minutes)"
	signoff sim signoff/odelia.toml offset --corner tt --samples 0

CLOCKS := build/clk/tran.inc build/clk/offset.inc build/clk/fullscale.inc build/clk/powerup.inc \
          build/clk/model.inc build/clk/level.inc build/clk/settings.inc

netlist: $(NETLISTS) $(CLOCKS)

# each transient bench's timing, clock and, for fullscale and powerup, sources with breakpoints
$(CLOCKS) &: benches/clock_pwl.tcl benches/timing.tcl
	tclsh benches/clock_pwl.tcl build/clk

# Each leaf cell becomes a .subckt whose ports are the schematic's iopins, in their order.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem --netlist_filename $*.spice $< >build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt $*"; cat build/xschem/$*.log; exit 1; }

# The drawn cells: Magic places the kit's devices and draws the wires.
layout: $(LAYOUTS)

# each cell's script over the shared procedures; EXTBlock then goes onto the rppd of the cells that have them
build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/extblock.py
	@mkdir -p build/layout; rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl </dev/null >build/layout/$*.log 2>&1
	@test -s $@ || { echo "no layout of $*"; tail build/layout/$*.log; exit 1; }
	@if grep -q rppd layout/$*.tcl; then $(PYTHON_EXE) layout/extblock.py $@; fi

# the drawn core as the whole circuit simulates it: Magic's extraction, parallel fingers merged
extracted: $(EXTRACTED)

$(EXTRACTED) &: $(LAYOUTS) $(NETLISTS) layout/merge_fingers.tcl
	signoff extract signoff/odelia_core.toml $(DRAWN)
	for cell in $(DRAWN); do tclsh layout/merge_fingers.tcl build/extracted/$$cell.spice build/extracted/merged/$$cell.spice || exit 1; done

pictures: $(PICTURES)

doc/%.png: build/layout/%.gds layout/png.py
	klayout -zz -r layout/png.py -rd gds=$< -rd png=$@ -rd lyp=$(LYP)

sim: netlist
	signoff sim signoff/odelia.toml $(BENCH) --corner $(CORNER)

# The model bench at one corner: the block benches for the model's parameters, the model in Icarus
# (model/odelia.sv), and a short run of the whole circuit on transistors (about 3 minutes).
model: netlist extracted
	signoff sim signoff/odelia.toml model --corner $(CORNER)

# What CI runs before sign-off: every netlist from its schematic, then the tcltest suite of meas/
# and of the model's equations (tests/model.test compiles the model with Icarus).
test: netlist
	tclsh tests/all.tcl

clean:
	rm -rf build

# rtl/odelia_nonov.sv on the kit's cell models with an SDF written there (build/logic): checks
# over 150 periods at 50 kHz and the duty limits, and a power-up test
logic:
	tclsh benches/logic/run.tcl build/logic

# the kit's stock OpenROAD flow (FLOW_HOME) through detailed routing in build/flow, about a minute
# on two threads
flow:
	tclsh flow/run.tcl

# Each block's shortest bench, the loop-gain benches and the closed loop's AC at the crossings of
# benches/crossings.toml, outside CI: a copy of the sign-off configuration with those corners added,
# in build/crossings. signoff prints each row as met or missed; a run that fails stops the target.
CROSS_BENCHES := preamp div gm1 gm2 buf clock bufpm cmfbpm gm2pm ac
CROSS_CORNERS := ff_hot_low ss_cold_bcs ss_hot_bcs ff_cold_wcs ff_hot_wcs
crossings: netlist
	@mkdir -p build/crossings
	sed 's|^include = .*|&\nname = "odelia_crossings"|' signoff/odelia.toml >build/crossings/odelia_crossings.toml
	cat benches/crossings.toml >>build/crossings/odelia_crossings.toml
	signoff validate build/crossings/odelia_crossings.toml
	@rm -f build/crossings/runs.log
	@for corner in $(CROSS_CORNERS); do for bench in $(CROSS_BENCHES); do \
	  signoff sim build/crossings/odelia_crossings.toml $$bench --corner $$corner 2>&1 \
	    | tee -a build/crossings/runs.log; done; done
	@grep -E '^row .*, missed' build/crossings/runs.log || true
	@! grep -q -E 'exit code|[Ee]rror' build/crossings/runs.log

# The settings' longer runs outside CI, at the four corners: tran and offset in every setting, the
# settings bench, and the model's overload recovery against the fullscale bench (benches/long.toml
# on a copy of the sign-off configuration in build/long). signoff prints each row as met or
# missed; a run that fails stops the target. LONG_CORNERS picks corners.
LONG_BENCHES := tran offset settings modelover
LONG_CORNERS := tt ss_hot ff_cold ss_cold
long: netlist extracted
	@mkdir -p build/long
	sed 's|^include = .*|&\nname = "odelia_long"|' signoff/odelia.toml >build/long/odelia_long.toml
	cat benches/long.toml >>build/long/odelia_long.toml
	signoff validate build/long/odelia_long.toml
	@rm -f build/long/runs.log
	@for corner in $(LONG_CORNERS); do for bench in $(LONG_BENCHES); do \
	  signoff sim build/long/odelia_long.toml $$bench --corner $$corner --samples 0 2>&1 \
	    | tee -a build/long/runs.log; done; done
	@grep -E '^row .*, missed' build/long/runs.log || true
	@! grep -q -E 'exit code|[Ee]rror' build/long/runs.log

# the datasheet's plots from one run of signoff/odelia.toml, drawn only from what prep.tcl copies
# into build/plots; a missing table stops it
RUN ?= build/signoff/odelia
PLOTS := noise noise_settings step offset overload gain
plots:
	@command -v gnuplot >/dev/null || { root=$$(test "$$(id -u)" = 0 || echo sudo); \
	  $$root apt-get update -qq && DEBIAN_FRONTEND=noninteractive \
	  $$root apt-get install -y -qq --no-install-recommends gnuplot-nox; }
	tclsh doc/plots/prep.tcl $(RUN) build/plots
	@for p in $(PLOTS); do rm -f doc/$$p.png; \
	  gnuplot -e "dir='build/plots'; out='doc/$$p.png'" doc/plots/$$p.gp 2>build/plots/$$p.log \
	    || { cat build/plots/$$p.log; rm -f doc/$$p.png; exit 1; }; \
	  if grep -q -i -E 'warning|skipping' build/plots/$$p.log; then cat build/plots/$$p.log; rm -f doc/$$p.png; exit 1; fi; \
	  test -s doc/$$p.png || { echo "no doc/$$p.png"; exit 1; }; echo "doc/$$p.png"; done
