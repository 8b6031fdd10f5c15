# allcells: plain OpenROAD Tcl flow (floorplan -> PDN -> place -> fill -> route -> extract).
# Driven by secells/flow/block.py, which passes every path through environment variables:
#   TECH_LEF KIT_LEF OUR_LEF  NETLIST (synthesised Verilog)  SDC  LIBS (space-separated, may be empty)
#   DIE_W DIE_H CORE_MARGIN  RCX_RULES  SETRC  OUT (output folder)  THREADS
#   COMMON_TCL (blocks/common: the double-height placement and the PDN via clean-up, shared with reg4)
# Routing tracks are made on the template's grid (the tech LEF's): Metal2/Metal4 vertical
# pitch 0.48 offset 0; Metal1/Metal3/Metal5 horizontal pitch 0.42 offset 0.
proc env_or {name default} {
  if {[info exists ::env($name)]} { return $::env($name) }
  return $default
}
set out $::env(OUT)
set_thread_count [env_or THREADS 2]

read_lef $::env(TECH_LEF)
read_lef $::env(KIT_LEF)
read_lef $::env(OUR_LEF)
foreach lib [env_or LIBS ""] { read_liberty $lib }
read_verilog $::env(NETLIST)
link_design allcells
read_sdc $::env(SDC)
source $::env(SETRC)

# ---------------------------------------------------------------- floorplan
set m $::env(CORE_MARGIN)
initialize_floorplan -site CoreSite \
  -die_area  [list 0 0 $::env(DIE_W) $::env(DIE_H)] \
  -core_area [list $m $m [expr {$::env(DIE_W) - $m}] [expr {$::env(DIE_H) - $m}]]
make_tracks Metal1 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal2 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal3 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal4 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal5 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
set_routing_layers -signal Metal2-Metal5
place_pins -hor_layers Metal3 -ver_layers Metal2 -min_distance 1.0

# ---------------------------------------------------------------- power (ring-less, small die)
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name grid -voltage_domains CORE -pins Metal5
add_pdn_stripe -grid grid -layer Metal1 -width 0.44 -followpins
add_pdn_stripe -grid grid -layer Metal4 -width 1.0 -pitch 15.36 -offset 3.84
add_pdn_stripe -grid grid -layer Metal5 -width 1.0 -pitch 7.56 -offset 1.89
add_pdn_connect -grid grid -layers {Metal1 Metal4}
add_pdn_connect -grid grid -layers {Metal4 Metal5}
pdngen

# ---------------------------------------------------------------- placement
global_placement -density 0.6
# our double-height cells on rows whose rails match, fixed, before the single-row cells are legalized
source $::env(COMMON_TCL)/place_double_height.tcl
detailed_placement
check_placement -verbose
filler_placement {sg13g2_decap_8 sg13g2_decap_4 sg13g2_fill_2 sg13g2_fill_1}
global_connect
check_placement -verbose

# ---------------------------------------------------------------- routing
global_route -allow_congestion
# the power grid's via stacks off our cells' own Metal2/Metal3 on the rails
source $::env(COMMON_TCL)/pdn_clear.tcl
detailed_route -output_drc $out/route_drc.rpt -verbose 1 -droute_end_iter 64
check_antennas

write_def $out/allcells.def
write_db $out/allcells.odb
write_verilog $out/allcells_routed.v
write_verilog -include_pwr_gnd $out/allcells_routed_pg.v

# ---------------------------------------------------------------- parasitics (after the DEF/ODB)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $out/allcells.spef
puts "FLOW DONE"
