# reg4's power grid: ring-less, for a die under the platform pdn.tcl's ~100 um (TopMetal ring,
# 75.6 um straps). Metal1 followpins on every row edge (our double-height cells' middle VDD rail
# lies on one), Metal4 vertical and Metal5 horizontal straps, VDD/VSS pins on Metal5.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal5}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -followpins
add_pdn_stripe -grid {grid} -layer {Metal4} -width {1.0} -pitch {15.36} -offset {3.84}
add_pdn_stripe -grid {grid} -layer {Metal5} -width {1.0} -pitch {7.56} -offset {1.89}
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
add_pdn_connect -grid {grid} -layers {Metal4 Metal5}
