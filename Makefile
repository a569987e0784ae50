# GILFI build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := ota caparray tgate comparator bias lshift
NETLISTS := $(CELLS:%=build/netlist/%.spice)
RTL := rtl/gilfi_cosim.sv rtl/gilfi_timing.sv rtl/gilfi_column.sv
COSIM := build/cosim/gilfi_cosim.so

.PHONY: all netlists cosim test signoff check clean

all: netlists cosim

netlists: $(NETLISTS)

cosim: $(COSIM)

# Netlist one leaf cell; xschem needs a .xschem folder in HOME
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(HOME)/.xschem $(@D)
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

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

# The project's test command: build, unit tests, sign-off, and what is still open
check: all
	$(PYTHON) -m pytest -q tests
	signoff run signoff/gilfi.toml
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
