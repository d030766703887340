# SKRIL: every view from source into build/, then `make views` copies the
# views that are committed. `make test` runs the unit tests, signoff, our
# power checks on signoff's bench figures, and the kit rules that signoff's
# deck lacks.

SHELL := /bin/bash
SRDR := srdr_and2_1 srdr_xor2_1 srdr_ao21_1
STRETCH := srdr_stretch_1
CELLS := $(SRDR) $(STRETCH)
CORNERS := tt_025C_1v80 ss_100C_1v60
TYPICAL := tt_025C_1v80
PYTHON_EXE ?= python3
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

CDL := $(CELLS:%=build/cdl/%.cdl)
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
RESULTS := $(foreach cell,$(SRDR),$(CORNERS:%=build/char/$(cell)/%/results.txt))
TRANSITIONS := $(RESULTS:%/results.txt=%/transitions.txt)
LIB := $(CORNERS:%=build/lib/skril__%.lib)
VERILOG := $(CELLS:%=build/verilog/%.v)
BENCHES := $(CELLS:%=build/benches/%_tb.spice)
CASES := $(SRDR:%=build/benches/%_cases.spice)
ROWS := build/signoff_rows/skril.cells.toml

# The results and transitions files that the unit tests read, characterised
# from the schematic netlist so that they need no layout.
RESULTS_CASE := srdr_and2_1_$(TYPICAL).results
TRANSITIONS_CASE := srdr_and2_1_$(TYPICAL).transitions
SCHEMATIC_CHAR := build/char/schematic/srdr_and2_1/$(TYPICAL)

# The bench figures of the last signoff run, which `make test` makes.
VALUES := build/signoff/skril/spec/values.csv

BENCH := benches/gen.tcl benches/bench.tcl char/cells.tcl
CHAR := char/cells.tcl char/corners.tcl char/deck.tcl char/run.tcl char/results.tcl signoff/skril.limits.toml
STRETCH_CHAR := char/stretch.tcl $(CHAR)

HS_LIB := $(FLOW_HOME)/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib

.PHONY: all views cases compare test unit signoff power rules clean
.SECONDEXPANSION:
.DELETE_ON_ERROR:

all: $(CDL) $(GDS) $(LEF) $(LIB) $(VERILOG) $(BENCHES) $(CASES) $(ROWS) build/cases/$(RESULTS_CASE) build/cases/$(TRANSITIONS_CASE)

build/cdl/%.cdl: cells/$$*/$$*.sch scripts/xschem/netlist.tcl
	tclsh scripts/xschem/netlist.tcl $* $@

build/gds/%.gds: cells/$$*/$$*.mag scripts/magic/gds.tcl scripts/magic/cell.tcl
	@mkdir -p $(@D) build/magic/$*/gds
	cd build/magic/$*/gds && CELL=$* GDS=../../../gds/$*.gds $(MAGIC) ../../../../scripts/magic/gds.tcl > gds.log 2>&1 || { cat gds.log; exit 1; }

build/lef/%.lef: cells/$$*/$$*.mag cells/$$*/$$*.sym tech/template.tcl scripts/magic/lef.tcl scripts/magic/cell.tcl
	@mkdir -p $(@D) build/magic/$*/lef
	cd build/magic/$*/lef && CELL=$* LEF=../../../lef/$*.lef $(MAGIC) ../../../../scripts/magic/lef.tcl > lef.log 2>&1 || { cat lef.log; exit 1; }

# signoff extract matches the layout to the committed CDL and writes the
# netlist that signoff itself simulates, which is the one we characterise.
build/extracted/%.spice: build/gds/%.gds views/cdl/%.cdl signoff/skril.toml
	signoff extract signoff/skril.toml $*

define characterise
build/char/$(1)/$(2)/results.txt: build/extracted/$(1).spice $(CHAR)
	tclsh char/run.tcl $(1) $(2) build/extracted/$(1).spice build/char/$(1)/$(2)
endef
$(foreach cell,$(SRDR),$(foreach corner,$(CORNERS),$(eval $(call characterise,$(cell),$(corner)))))

define characterise_stretch
build/char/$(1)/$(2)/results.txt: build/extracted/$(1).spice $(STRETCH_CHAR)
	tclsh char/stretch.tcl $(1) $(2) build/extracted/$(1).spice build/char/$(1)/$(2)
endef
$(foreach cell,$(STRETCH),$(foreach corner,$(CORNERS),$(eval $(call characterise_stretch,$(cell),$(corner)))))

# max_transition takes its test pulse from the narrowest loop width of every
# SRDR cell at the corner, so each cell's search waits for all of their
# results. The stretcher's inputs are static gates, rated to the table's
# heaviest slew.
define search
build/char/$(1)/$(2)/transitions.txt: $(foreach cell,$(SRDR),build/char/$(cell)/$(2)/results.txt) char/transition.tcl $(CHAR)
	tclsh char/transition.tcl $(1) $(2) build/extracted/$(1).spice build/char/$(1)/$(2) $(foreach cell,$(SRDR),build/char/$(cell)/$(2)/results.txt)
endef
$(foreach cell,$(SRDR),$(foreach corner,$(CORNERS),$(eval $(call search,$(cell),$(corner)))))

build/lib/skril__%.lib: $$(foreach cell,$(SRDR),build/char/$$(cell)/$$*/results.txt build/char/$$(cell)/$$*/transitions.txt) $$(foreach cell,$(STRETCH),build/char/$$(cell)/$$*/results.txt) $(LEF) char/liberty.tcl char/transition.tcl $(STRETCH_CHAR)
	tclsh char/liberty.tcl $* $@ build/char $(CELLS)

build/verilog/%.v: build/lib/skril__$(TYPICAL).lib char/verilog.tcl
	tclsh char/verilog.tcl $< build/verilog $*

build/cases/$(RESULTS_CASE): build/cdl/srdr_and2_1.cdl $(CHAR)
	tclsh char/run.tcl srdr_and2_1 $(TYPICAL) build/cdl/srdr_and2_1.cdl $(SCHEMATIC_CHAR)
	@mkdir -p $(@D)
	cp $(SCHEMATIC_CHAR)/results.txt $@

build/cases/$(TRANSITIONS_CASE): build/cases/$(RESULTS_CASE) char/transition.tcl $(CHAR)
	tclsh char/transition.tcl srdr_and2_1 $(TYPICAL) build/cdl/srdr_and2_1.cdl $(SCHEMATIC_CHAR) $(SCHEMATIC_CHAR)/results.txt
	cp $(SCHEMATIC_CHAR)/transitions.txt $@

build/benches/%_tb.spice: views/cdl/%.cdl $(BENCH)
	tclsh benches/gen.tcl $* $@

# The stretcher's bench drives a stretcher pair into srdr_xor2_1.
build/benches/srdr_stretch_1_tb.spice: views/cdl/srdr_stretch_1.cdl views/cdl/srdr_xor2_1.cdl benches/stretch.tcl $(BENCH)
	tclsh benches/stretch.tcl srdr_stretch_1 $@

build/benches/%_cases.spice: views/cdl/%.cdl benches/cases.tcl $(BENCH)
	tclsh benches/cases.tcl $* $@

$(ROWS): signoff/rows.tcl $(BENCH) Makefile
	tclsh signoff/rows.tcl $@ $(SRDR)

views: all
	mkdir -p views/cdl views/lef views/lib views/verilog
	cp $(CDL) views/cdl/
	cp $(LEF) views/lef/
	cp $(LIB) views/lib/
	cp $(VERILOG) views/verilog/
	cp $(BENCHES) $(CASES) benches/
	cp $(ROWS) signoff/

cases: build/cases/$(RESULTS_CASE) build/cases/$(TRANSITIONS_CASE)
	cp $^ tests/cases/

compare: views
	tclsh doc/compare.tcl views/lib/skril__$(TYPICAL).lib $(HS_LIB) $(VALUES) reports/hs_comparison.md

unit:
	@mkdir -p build/tests
	tclsh tests/all.tcl | tee build/tests/summary.txt; exit $${PIPESTATUS[0]}

signoff: all
	signoff run signoff/skril.toml

# The power model against each cell's bench, then the planted faults that
# the power check must catch.
power:
	tclsh char/power.tcl views/lib $(VALUES) $(CELLS)
	tclsh tests/power_faults.tcl $(VALUES) $(SRDR)

# The kit rules that signoff's KLayout deck does not code, on every cell.
rules: $(GDS)
	tclsh tech/kit_rules.tcl build/rules $(GDS)

test: unit signoff power rules

clean:
	rm -rf build
