# GILFI column logic, flow settings

include $(dir $(lastword $(MAKEFILE_LIST)))common.mk

export DESIGN_NAME = gilfi_column
export VERILOG_FILES = $(GILFI_ROOT)/rtl/gilfi_column.sv
export SDC_FILE = $(GILFI_FLOW)/gilfi_column.sdc
