# Block place and route

foreach name {BLOCK_SETTINGS BLOCK_NETLIST BLOCK_TOP BLOCK_LEFS BLOCK_OUT TECH_LEF} {
  if {![info exists ::env($name)]} {
    puts stderr "block.tcl: $name is not set"
    exit 1
  }
}
source $::env(BLOCK_SETTINGS)
set out $::env(BLOCK_OUT)
set utilization 40
if {[info exists ::env(BLOCK_THREADS)]} {
  set_thread_count $::env(BLOCK_THREADS)
}

set started [clock milliseconds]
set step_started $started

proc step_done {name} {
  global step_started
  set now [clock milliseconds]
  puts [format "block: %s took %.1f s" $name [expr {($now - $step_started) / 1000.0}]]
  set step_started $now
}

# Read the library and netlist
read_lef $::env(TECH_LEF)
foreach lef $::env(BLOCK_LEFS) {
  read_lef $lef
}
read_verilog $::env(BLOCK_NETLIST)
link_design $::env(BLOCK_TOP)

# Floorplan on the template's rows
set margin [expr {10 * $site_width}]
initialize_floorplan -utilization $utilization -aspect_ratio 1 \
  -core_space [list $margin $margin $margin $margin] -site $site
make_tracks li1 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34
make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46
make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40
place_pins -hor_layers met3 -ver_layers met2
step_done floorplan

# Place taps
tapcell -distance $tap_distance -tapcell_master $tap_cell
step_done tapcell

# Build the power grid
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name grid -voltage_domains CORE -pins met5
add_pdn_stripe -grid grid -layer met1 -width $rail_width -followpins
add_pdn_stripe -grid grid -layer met4 -width 1.60 -pitch 27.14 -offset 13.57
add_pdn_stripe -grid grid -layer met5 -width 1.60 -pitch 27.20 -offset 13.60
add_pdn_connect -grid grid -layers {met1 met4}
add_pdn_connect -grid grid -layers {met4 met5}
pdngen
step_done pdn

# Place the cells and fill the gaps
global_placement -skip_initial_place -density [expr {$utilization / 100.0 + 0.1}]
detailed_placement
check_placement
filler_placement $fillers
check_placement
step_done placement

# Route
set_routing_layers -signal met1-met5
global_route
detailed_route -output_drc $out/5_route_drc.rpt
set violations [detailed_route_num_drvs]
step_done routing
if {$violations > 0} {
  puts stderr "block.tcl: detailed routing left $violations violations, listed in $out/5_route_drc.rpt"
  exit 1
}

# Write the results
write_db $out/6_final.odb
write_def $out/6_final.def
write_verilog $out/6_final.v
step_done writing

# Report area and wiring
set block [ord::get_db_block]
set core [$block getCoreArea]
set dbu [$block getDbUnitsPerMicron]
set core_area [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]
set placed_area 0.0
set logic_area 0.0
set counts [dict create]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set name [$master getName]
  dict incr counts $name
  set area [expr {double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
  if {[lsearch -exact $fillers $name] < 0} {
    set placed_area [expr {$placed_area + $area}]
    if {$name ne $tap_cell} {
      set logic_area [expr {$logic_area + $area}]
    }
  }
}
foreach name [lsort [dict keys $counts]] {
  puts [format "block: %-10s %4d" $name [dict get $counts $name]]
}
puts [format "block: core area %.2f um2" $core_area]
puts [format "block: utilisation %.1f%% with taps, %.1f%% logic cells alone" \
  [expr {100.0 * $placed_area / $core_area}] [expr {100.0 * $logic_area / $core_area}]]
report_wire_length -net * -detailed_route -summary
puts [format "block: flow took %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
