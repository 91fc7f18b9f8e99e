# Place and route a block of eddy-rows cells: openroad -exit -no_init block/flow.tcl
# Reads TOP, NETLIST, OUT, TECH_LEF and CELL_LEFS (a list) from the environment.

proc need {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts stderr "flow: $name is not set"
    exit 1
  }
  return $::env($name)
}

set top [need TOP]
set out [need OUT]
set utilisation [expr {[info exists ::env(UTILISATION)] ? $::env(UTILISATION) : 45}]
set tap_distance [expr {[info exists ::env(TAP_DISTANCE)] ? $::env(TAP_DISTANCE) : 36}]
set iterations [expr {[info exists ::env(ROUTE_ITERATIONS)] ? $::env(ROUTE_ITERATIONS) : 64}]
file mkdir $out

# libraries and netlist
read_lef [need TECH_LEF]
read_lef tech/eddy_site.lef
foreach lef [need CELL_LEFS] {
  read_lef $lef
}
read_verilog [need NETLIST]
link_design $top

# floorplan: the core starts on the Metal1 and Metal2 track grids, so every cell's tracks line up
set site_width 0.48
set row_height 2.94
set cell_area 0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  set cell_area [expr {$cell_area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
}
set side [expr {sqrt($cell_area * 100.0 / $utilisation)}]
set rows [expr {int(ceil($side / $row_height))}]
set sites [expr {int(ceil($side / $site_width))}]
set margin_x [expr {10 * $site_width}]
set margin_y [expr {10 * 0.42}]
set core_x [expr {$margin_x + $sites * $site_width}]
set core_y [expr {$margin_y + $rows * $row_height}]
initialize_floorplan -site eddy_site \
  -die_area [list 0 0 [expr {$core_x + $margin_x}] [expr {$core_y + $margin_y}]] \
  -core_area [list $margin_x $margin_y $core_x $core_y]
source tech/tracks.tcl

# taps, also as end caps
tapcell -distance $tap_distance -tapcell_master tap_1 -endcap_master tap_1

# Power: Metal1 follow-pins on the rails, strapped on Metal4 and Metal5. The Metal4 straps sit
# over the end caps only, because the rail vias put Metal2 next to the rails, where the domino
# cells have Metal2 of their own.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name core -voltage_domains CORE -pins {Metal5}
add_pdn_stripe -grid core -layer Metal1 -width 0.26 -followpins
set cap_width [ord::dbu_to_microns [[[ord::get_db] findMaster tap_1] getWidth]]
set core_width [expr {$core_x - $margin_x}]
add_pdn_stripe -grid core -layer Metal4 -width [expr {$cap_width / 4}] -spacing [expr {$cap_width / 4}] \
  -offset [expr {$cap_width / 8}] -pitch [expr {$core_width - $cap_width}]
add_pdn_stripe -grid core -layer Metal5 -width 1.2 -pitch 17.64 -offset 4.41
add_pdn_connect -grid core -layers {Metal1 Metal4}
add_pdn_connect -grid core -layers {Metal4 Metal5}
pdngen

# pins on the die edge
place_pins -hor_layers Metal3 -ver_layers Metal2 -min_distance 0.96

# placement
global_placement -density [expr {$utilisation / 100.0 + 0.1}] -skip_io
global_placement -density [expr {$utilisation / 100.0 + 0.1}]
detailed_placement
filler_placement fill_1
check_placement -verbose
write_db $out/placed.odb

# routing: Metal1 only for pin access
set_routing_layers -signal Metal2-Metal5
global_route -congestion_report_file $out/congestion.rpt
detailed_route -output_drc $out/route_drc.rpt \
  -droute_end_iter $iterations -verbose 1

# results
write_db $out/final.odb
write_def $out/final.def
write_verilog $out/final.v
