# ------------------------------------------------------------------
# block.tcl         Place and route of the block with OpenROAD
# ------------------------------------------------------------------
set root    [file normalize [file join [file dirname [info script]] ..]]
set results [file join $root build block]
source [file join $root build platform setup.tcl]
source [file join $root block settings.tcl]
source [file join $root flow tracks.tcl]

proc stage {name} {
  global results
  write_db [file join $results $name.odb]
  puts "stage $name written"
}

# ------------------------------------------------------------------
# Design
# ------------------------------------------------------------------
read_lef $tech_lef
read_lef $site_lef
foreach path $cell_lefs {
  read_lef $path
}
read_liberty $liberty
read_verilog [file join $results 1_synth.v]
link_design $design
read_sdc [file join $root block constraints.sdc]

set ::env(MIN_ROUTING_LAYER)     [lindex [split $signal_layers -] 0]
set ::env(MAX_ROUTING_LAYER)     [lindex [split $signal_layers -] 1]
set ::env(MIN_CLK_ROUTING_LAYER) met3
source $set_rc

# ------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------
initialize_floorplan -utilization $utilisation -aspect_ratio $aspect_ratio -core_space $core_margin \
  -site $site_name
ogtop_tracks $kit_tracks $met1_tracks
place_pins -hor_layers [lindex $pin_layers 0] -ver_layers [lindex $pin_layers 1]
tapcell -distance $tap_distance -tapcell_master $tap_cell

# power: followpins of the rail width on met1, straps on met4 and met5
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name grid -voltage_domains CORE -pins met5
add_pdn_stripe -grid grid -layer met1 -width $rail_width -pitch [expr {2 * $row_height}] -offset 0 -followpins
add_pdn_stripe -grid grid -layer met4 {*}$strap_met4
add_pdn_stripe -grid grid -layer met5 {*}$strap_met5
add_pdn_connect -grid grid -layers {met1 met4}
add_pdn_connect -grid grid -layers {met4 met5}
pdngen
stage 2_floorplan

# ------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------
# No repair_design, buffer_ports, repair_tie_fanout or repair_timing: the library has
# no buffer and no tie cell, and the resizer stops with RSZ-0022 without a buffer.
global_placement -density $place_density -skip_io
detailed_placement
check_placement -verbose
filler_placement $fill_cells
check_placement -verbose
stage 3_place

# ------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------
set_routing_layers -signal $signal_layers
foreach {layer adjustment} $layer_adjustment {
  set_global_routing_layer_adjustment $layer $adjustment
}
global_route -congestion_report_file [file join $results congestion.rpt]
# The detailed router takes the cores that make gives it. Two and three threads gave the same DEF at a0140e5.
set_thread_count $::env(OGTOP_JOBS)
detailed_route -output_drc [file join $results 5_route_drc.rpt] -verbose 1
stage 5_route

# ------------------------------------------------------------------
# Final views and reports
# ------------------------------------------------------------------
write_db  [file join $results 6_final.odb]
write_def [file join $results 6_final.def]
write_verilog [file join $results 6_final.v]
estimate_parasitics -global_routing
report_checks -path_delay max -format full_clock_expanded
report_design_area
puts "cells [llength [get_cells *]]"
