# GILFI logic slack at one Liberty corner

read_liberty $::env(FLOW_LIBERTY)
read_verilog $::env(FLOW_NETLIST)
link_design $::env(FLOW_DESIGN)
read_sdc $::env(FLOW_SDC)

# Propagate the real clocks through the built tree
foreach clock [all_clocks] {
    if {![get_property $clock is_virtual]} {
        set_propagated_clock $clock
    }
}

read_spef $::env(FLOW_SPEF)
report_parasitic_annotation -report_unannotated

# Check for unclocked registers and unconstrained endpoints
set clean [check_setup -verbose]

# Report the worst paths and the electrical limits
report_checks -path_delay max -group_path_count 3 -digits 3 -fields {slew cap}
report_checks -path_delay min -group_path_count 3 -digits 3 -fields {slew cap}
report_check_types -max_slew -max_capacitance -max_fanout -violators

set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] \
    + [sta::max_fanout_violation_count]}]
puts "check_setup_clean = $clean"
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
puts "electrical_violations = $electrical"
