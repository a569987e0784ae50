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

# The project's test command: build, unit tests, sign-off, and what is still open. The unit tests
# and the drawn core's configuration run beside the stage's sign-off, on cores that it leaves idle;
# GNU time reports each sign-off's own CPU time, its simulations included, and not the tests'.
TIMED = /usr/bin/time -f "%e %U %S" -o

check: all
	@mkdir -p build
	@bash -c '$(PYTHON) -m pytest -q tests > build/pytest.log 2>&1 & tests=$$!; \
	    $(TIMED) build/integrator.time signoff run signoff/integrator.toml > build/integrator.signoff.log 2>&1 & drawn=$$!; \
	    $(TIMED) build/gilfi.time signoff run signoff/gilfi.toml; stage=$$?; \
	    wait $$drawn; drawn=$$?; wait $$tests; tested=$$?; \
	    cat build/integrator.signoff.log; echo "Unit tests:"; cat build/pytest.log; \
	    grep -hv "^Command" build/gilfi.time build/integrator.time | awk "NF != 3 { bad = 1 } \
	        { wall = (\$$1 > wall ? \$$1 : wall); cpu_user += \$$2; cpu_system += \$$3 } \
	        END { if (bad || NR != 2) { print \"sign-off time: unreadable\"; exit 1 } \
	        printf \"sign-off time: %.0f s wall, %.0f s user and %.0f s system CPU\\n\", wall, cpu_user, cpu_system }"; \
	    timed=$$?; exit $$(( stage || drawn || tested || timed ))'
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
