# Block routing and its outputs

source [file join [file dirname [info script]] settings.tcl]

read_db $::env(BLOCK_DIR)/3_bias.odb

# signal routing on Metal2 to Metal5
set_routing_layers -signal Metal2-Metal5
global_route -guide_file $::env(BLOCK_DIR)/route.guide -verbose
detailed_route -output_drc $::env(BLOCK_DIR)/route_drc.rpt -or_seed 1 -verbose 1
check_antennas -report_file $::env(BLOCK_DIR)/antenna.rpt

# outputs, and a netlist without the taps and fill for timing
write_db $::env(BLOCK_DIR)/6_final.odb
write_def $::env(BLOCK_DIR)/6_final.def
write_verilog $::env(BLOCK_DIR)/6_final.v
write_verilog -remove_cells [concat $::env(TAP_CELL) $::env(FILL_CELLS)] $::env(BLOCK_DIR)/6_timing.v

# parasitics of the routed wires
define_process_corner -ext_model_index 0 X
# OpenRCX crashes on a rules file that is not there, so stop first
if {![file isfile $::env(RCX_RULES)]} {
    puts stderr "route: no extraction rules at $::env(RCX_RULES); set FLOW_HOME"
    exit 1
}
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(BLOCK_DIR)/6_final.spef
