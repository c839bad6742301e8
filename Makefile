# arkgap build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := npn_array core_res error_amp trim_ladder level_shifter ptat_gen iref_gen comp_sub comp_square startup test_mux
NETLISTS := $(CELLS:%=build/xschem/%.spice)
DRAWN := npn_array core_res error_amp
GDS := $(DRAWN:%=build/gds/%.gds)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
MISMATCH_CORES ?= 8
CROSSINGS_CORES ?= 2
MARGINS_CORES ?= 2
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists layout extracted budgets rules mismatch mismatch_split pictures schematics guess main test signoff check clean npn selft crossings margins breakpoint_skew \
	model_parameters flow plots dips

all: netlists layout main

# Leaf netlists from xschem
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	@echo "netlist $*"
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o $(CURDIR)/build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1 || { cat build/xschem/$*.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "$@ has no .subckt $*"; exit 1; }
	@! grep -q 'IS MISSING' $@ || { grep 'IS MISSING' $@; exit 1; }

# Drawn core from its Magic scripts
layout: $(GDS)

build/gds/%.gds: layout/%.tcl
	@mkdir -p build/gds build/layout
	@echo "layout $*"
	@PDK=ihp-sg13g2 magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 < /dev/null || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "$@ was not written"; tail -20 build/layout/$*.log; exit 1; }

# Generated schematics, typed out by their scripts
schematics:
	@schematics="npn_array core_res trim_ladder ptat_gen iref_gen comp_sub comp_square error_amp startup test_mux"; \
	for cell in $$schematics; do \
		echo "schematic $$cell"; \
		tclsh xschem/gen_$$cell.tcl || exit 1; \
	done

# Operating-point guess of the benches, typed out by its script
guess: netlists
	tclsh scripts/guess.tcl

# Main job at typical
main: netlists
	tclsh scripts/main.tcl

# Block and comparison runs recorded in the design review
npn: netlists
	tclsh scripts/npn.tcl

selft: netlists
	tclsh scripts/selft.tcl

# Own extraction for the whole circuit: npn_array with selft=0
extracted: build/extracted_selft0/npn_array.spice

build/extracted_selft0/npn_array.spice: build/gds/npn_array.gds build/xschem/npn_array.spice scripts/selft0.tcl scripts/netlist.tcl
	tclsh scripts/selft0.tcl

# Own measure of two kit rules on the drawn core
rules: layout
	@for cell in $(DRAWN); do \
		echo "rules $$cell"; \
		$(PYTHON_EXE) scripts/rules.py build/gds/$$cell.gds || exit 1; \
	done

# Wiring budgets of the drawn core on its extracted netlists
budgets: netlists layout
	PYTHON_EXE=$(PYTHON_EXE) tclsh scripts/budgets.tcl

# Layout pictures for the README
pictures: layout
	@for cell in $(DRAWN); do \
		$(PYTHON_EXE) scripts/layout_png.py build/gds/$$cell.gds doc/img/$$cell.png || exit 1; \
	done

# Datasheet plots from runs of the whole reference (needs gnuplot with pngcairo)
plots: netlists layout extracted
	tclsh scripts/plots.tcl 2

# Records too long for CI, with their results in doc/
mismatch: netlists layout extracted
	tclsh scripts/mismatch.tcl $(MISMATCH_CORES)

# The record split by block; MISMATCH_SPLIT_OPTIONS such as -samples 3 -j 3 -keep
mismatch_split: netlists layout extracted
	tclsh scripts/mismatch_split.tcl $(MISMATCH_SPLIT_OPTIONS)

crossings: netlists
	tclsh scripts/crossings.tcl $(CROSSINGS_CORES)

# Saturation margins of every MOS device at the corners and crossings, into doc/margins.md
margins: netlists
	tclsh scripts/margins.tcl $(MARGINS_CORES)

breakpoint_skew: netlists
	tclsh scripts/breakpoint_skew.tcl

# Supply dips of every depth at every corner, recorded in doc/dips.md
dips: netlists layout extracted
	tclsh scripts/dips.tcl 2

# Model parameters at typical for the register's bench, typed out by the model bench
model_parameters: netlists layout extracted
	rm -rf build/model_parameters
	signoff sim signoff/arkgap.toml model --corner tt --samples 0 -j 1 --out build/model_parameters
	cp build/model_parameters/spec/model/tt/arkgap_params.svh model/arkgap_params.svh

# Test-access register through the stock flow, in build/tar_flow, and its picture
flow:
	tclsh flow/run.tcl
	$(PYTHON_EXE) scripts/layout_png.py build/tar_flow/results/ihp-sg13g2/tar/base/6_final.gds doc/img/tar.png 480 480

# Project tests
test:
	tclsh tests/run.tcl

# Sign-off of every configuration
signoff: netlists layout extracted
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

check: netlists layout
	@status=0; \
	$(MAKE) --no-print-directory test || status=1; \
	$(MAKE) --no-print-directory rules || status=1; \
	$(MAKE) --no-print-directory budgets || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	exit $$status

clean:
	rm -rf build
