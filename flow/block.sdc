# slipflop_block constraints (times in ps, loads in fF)

set period 100.0

# both phases of the differential clock
# The complement pins carry no arcs, so a latch fed by CLK_N is clocked only by a clock of its own.
create_clock -name clk -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports CLK]
create_clock -name clk_n -period $period -waveform [list [expr {$period / 2}] $period] [get_ports CLK_N]
set_propagated_clock [all_clocks]

# ports driven and loaded by cells of the library
set_input_transition 10 [all_inputs]
set_input_delay -clock clk [expr {0.2 * $period}] [get_ports {D D_N SI SI_N SE SE_N}]
set_output_delay -clock clk [expr {0.2 * $period}] [get_ports {Q Q_N}]
set_load 10 [all_outputs]
