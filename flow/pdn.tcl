# GILFI logic power grid

# Connect the cells' supplies
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# Draw rails and upright straps
# The platform's rings and 75.6 um strap pitch need a core far wider than these blocks, so the
# straps sit on TopMetal1 at 15 um and carry the block's supply pins.
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {1.8} -pitch {15.0} -offset {2.0}
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
