# GILFI logic power at the typical Liberty corner

read_liberty $::env(FLOW_LIBERTY)
read_verilog $::env(FLOW_NETLIST)
link_design $::env(FLOW_DESIGN)
read_sdc $::env(FLOW_SDC)

# Run the strobe at its conversion rate rather than at its timing period
if {[info exists ::env(FLOW_STROBE_PERIOD)]} {
    create_clock -name cmp_clk -period $::env(FLOW_STROBE_PERIOD) -waveform {0 5} [get_ports cmp_clk]
}

foreach clock [all_clocks] {
    if {![get_property $clock is_virtual]} {
        set_propagated_clock $clock
    }
}

read_spef $::env(FLOW_SPEF)
report_parasitic_annotation -report_unannotated
report_clock_properties

# Give every data input the stated transition density, per ns
set_power_activity -input -density $::env(FLOW_INPUT_DENSITY)

report_power
report_power -format json > $::env(FLOW_POWER_REPORT)
