# GILFI timing generator, flow settings

include $(dir $(lastword $(MAKEFILE_LIST)))common.mk

export DESIGN_NAME = gilfi_timing
export VERILOG_FILES = $(GILFI_ROOT)/rtl/gilfi_timing.sv
export SDC_FILE = $(GILFI_FLOW)/gilfi_timing.sdc
