# Post-route timing of the block at one corner

read_liberty $::env(LIB)
read_verilog $::env(BLOCK_DIR)/6_timing.v
link_design slipflop_block
read_spef $::env(BLOCK_DIR)/6_final.spef
read_sdc $::env(SDC)

# cells that no Liberty describes
foreach instance [get_cells *] {
  if {[get_property $instance liberty_cell] eq "NULL"} {
    puts "untimed: [get_full_name $instance] [get_property $instance ref_name]"
  }
}

# worst paths and slacks
puts "corner: $::env(CORNER)"
report_checks -path_delay max -format full_clock_expanded -fields {slew cap input_pin} -digits 2
report_checks -path_delay min -format full_clock_expanded -fields {slew cap input_pin} -digits 2
report_worst_slack -max -digits 2
report_worst_slack -min -digits 2
report_clock_min_period
report_check_types -violators -max_delay -min_delay -digits 2
puts "timing: done"
