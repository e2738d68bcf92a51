# VCC and VEE grid of the placed block

source [file join [file dirname [info script]] settings.tcl]

read_db $::env(BLOCK_DIR)/1_place.odb
source $::env(BLOCK_DIR)/straps.tcl

# followpins on the cells' Metal1 rails, Metal4 straps, two rows of cuts a level at each crossing
set_voltage_domain -power VCC -ground VEE
define_pdn_grid -name core -pins {Metal4}
add_pdn_stripe -grid core -layer Metal1 -width $rail_width -followpins
add_pdn_stripe -grid core -layer Metal4 -nets VEE -width $strap_width -pitch $strap_pitch -offset $vee_offset \
  -extend_to_core_ring
add_pdn_stripe -grid core -layer Metal4 -nets VCC -width $strap_width -pitch $strap_pitch -offset $vcc_offset \
  -extend_to_core_ring
add_pdn_connect -grid core -layers {Metal1 Metal4} -max_rows 2
pdngen

write_db $::env(BLOCK_DIR)/2_grid.odb
