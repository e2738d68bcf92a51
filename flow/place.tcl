# Block floorplan and placement

source [file join [file dirname [info script]] settings.tcl]

# read views
read_lef $::env(TECH_LEF)
foreach lef $::env(CELL_LEFS) {
  read_lef $lef
}
read_verilog $::env(VERILOG)
link_design $block_top

# rows of sf_site, R0 at the bottom and MX above it
initialize_floorplan -site sf_site \
  -die_area [list 0 0 $die_width $die_height] \
  -core_area [list $core_x $row_height [expr {$core_x + $core_width}] [expr {2 * $row_height}]]

# make the rows again at the core's corner
# initialize_floorplan snaps the core to whole rows from the die's corner, which would leave a
# row's height of margin below the core.
set block [ord::get_db_block]
set site [[lindex [$block getRows] 0] getSite]
foreach row [$block getRows] {
  odb::dbRow_destroy $row
}
set dbu [$block getDbUnitsPerMicron]
set sites [expr {round($core_width / 0.48)}]
for {set index 0} {$index < $rows} {incr index} {
  set orient [expr {$index % 2 ? "MX" : "R0"}]
  odb::dbRow_create $block ROW_$index $site [expr {round($core_x * $dbu)}] \
    [expr {round(($core_y + $index * $row_height) * $dbu)}] $orient HORIZONTAL $sites [expr {round(0.48 * $dbu)}]
}
odb::Rect core [expr {round($core_x * $dbu)}] [expr {round($core_y * $dbu)}] \
  [expr {round(($core_x + $core_width) * $dbu)}] [expr {round(($core_y + $rows * $row_height) * $dbu)}]
$block setCoreArea core

# tracks on the cells' columns and Metal3 tracks
make_tracks Metal1 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal2 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal3 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal4 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal5 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42

# supplies, bias rails of taps and fill, and EN and EN_N of every always-on cell
add_global_connection -net VCC -pin_pattern {^VCC$} -power
add_global_connection -net VEE -pin_pattern {^VEE$} -ground
add_global_connection -net vbias -pin_pattern {^VBIAS$}
add_global_connection -net vcas -pin_pattern {^VCAS$}
add_global_connection -net VEE -pin_pattern {^EN_N$}
add_global_connection -net vcas -pin_pattern {^EN$}
global_connect

# bias nets are drawn by the flow, not routed
# Their pins run the whole width of every cell, and the detailed router's pin access stalls on them.
foreach name {vbias vcas} {
  [$block findNet $name] setSpecial
}

# taps at both ends of every row
if {$::env(TAP_CELL) ne ""} {
  tapcell -endcap_master $::env(TAP_CELL)
}

# global placement, pins on the placed cells, then placement again
global_placement -density $place_density -skip_io
foreach pair $port_pairs {
  set_io_pin_constraint -pin_names $pair -group -order
}
place_pins -hor_layers Metal3 -ver_layers Metal2 -corner_avoidance 2 -min_distance 0.96
global_placement -density $place_density
detailed_placement
check_placement -verbose

# fill the gaps
if {[llength $::env(FILL_CELLS)] > 0} {
  filler_placement $::env(FILL_CELLS)
  check_placement -verbose
}

# join the taps and fill
global_connect

write_db $::env(BLOCK_DIR)/1_place.odb
