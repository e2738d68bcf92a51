# Block dimensions and grid

set block_top slipflop_block
set row_height 20.58
set rows 3

# core on the 0.48 um columns and 0.42 um tracks, with room for the pins around it
set core_x 4.80
set core_y 5.04
set core_width 134.40
set die_width [expr {2 * $core_x + $core_width}]
set die_height [expr {2 * $core_y + $rows * $row_height}]

set place_density 0.75

set port_pairs {{CLK CLK_N} {D D_N} {SI SI_N} {SE SE_N} {Q Q_N}}
