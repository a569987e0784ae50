# GILFI build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON ?= python3

CELLS := ota caparray tgate comparator bias lshift
NETLISTS := $(CELLS:%=build/netlist/%.spice)
RTL := rtl/gilfi_cosim.sv rtl/gilfi_timing.sv rtl/gilfi_column.sv
COSIM := build/cosim/gilfi_cosim.so
LAYOUT := build/layout/integrator.gds

# Crossed corners, run outside CI
CROSSED_BENCHES := loop comparator startup noise stage
CROSSED_CORNERS := ss_cold_high ff_hot_low ff_cold ss_hot_bcs ff_hot_wcs

.PHONY: all netlists cosim layout timing flow crossed plots test signoff check clean

all: netlists cosim layout

netlists: $(NETLISTS)

cosim: $(COSIM)

layout: $(LAYOUT)

# Netlist one leaf cell; xschem needs a .xschem folder in HOME
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(HOME)/.xschem $(@D)
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# Draw one layout cell; each script defines its cell, and the driver writes it out as GDS
build/layout/%.gds: layout/%.tcl $(wildcard layout/*.tcl)
	@mkdir -p $(@D)
	printf 'source %s\nload %s\nselect top cell\ngds write %s\nquit -noprompt\n' \
	    $(abspath $<) $* $*.gds > $(@D)/$*.run.tcl
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $*.run.tcl > $*.log 2>&1 < /dev/null
	@test -s $@ || { echo "magic wrote no $@, see $(@D)/$*.log"; exit 1; }

# Build the d_cosim library; vlnggen names it after the first .v file, so the wrapper is linked in as one
$(COSIM): $(RTL)
	@rm -rf $(@D) && mkdir -p $(@D)
	ln -s ../../rtl/gilfi_cosim.sv $(@D)/gilfi_cosim.v
	cd $(@D) && ngspice vlnggen -- -sv --top-module gilfi_cosim -Wno-fatal gilfi_cosim.v \
	    ../../rtl/gilfi_timing.sv ../../rtl/gilfi_column.sv > vlnggen.log 2>&1
	@test -s $@ || { echo "vlnggen made no $@, see $(@D)/vlnggen.log"; exit 1; }

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/gilfi.toml
	signoff run signoff/integrator.toml

# Time the timing generator alone at the slow Liberty corner
timing:
	bash flow/timing.sh

# Place and route both logic blocks, then time them at the slow and fast Liberty corners
flow:
	$(PYTHON) flow/flow.py

# Draw the layout picture for the documents
plots: $(LAYOUT)
	klayout -zz -r layout/plot.py -rd gds=$(LAYOUT) -rd out=doc/integrator_layout.png

# Draw the datasheet's curves and write the datasheet from a whole sign-off run
RUN ?= build/signoff/gilfi
INTEGRATOR_RUN ?= build/signoff/integrator

curves:
	$(PYTHON) doc/curves.py $(RUN)

datasheet: curves
	$(PYTHON) doc/datasheet.py $(RUN) $(INTEGRATOR_RUN)

# Run each block's shortest bench at the crossed corners
crossed: all
	@mkdir -p build/crossed
	for bench in $(CROSSED_BENCHES); do for corner in $(CROSSED_CORNERS); do \
	    signoff sim corners/crossed.toml $$bench --corner $$corner > build/crossed/$$bench.$$corner.log 2>&1; \
	    grep '^row' build/crossed/$$bench.$$corner.log; \
	done; done

# The project's test command: build, unit tests, sign-off, and what is still open
check: all
	$(PYTHON) -m pytest -q tests
	@mkdir -p build
	@# The drawn core's configuration runs beside the stage's, on cores that the stage's leaves idle
	@bash -c 'TIMEFORMAT="sign-off time: %R s wall, %U s user and %S s system CPU"; time { \
	    signoff run signoff/integrator.toml > build/integrator.signoff.log 2>&1 & drawn=$$!; \
	    signoff run signoff/gilfi.toml; stage=$$?; wait $$drawn; drawn=$$?; \
	    cat build/integrator.signoff.log; exit $$(( stage || drawn )); }'
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
