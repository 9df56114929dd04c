# busmux at 500 MHz
current_design busmux

set clk_period 2.0
create_clock -name CLK -period $clk_period [get_ports CLK]

set data_inputs [delete_from_list [all_inputs] [get_ports CLK]]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $data_inputs
set_load 0.010 [all_outputs]
set_input_delay [expr {0.2 * $clk_period}] -clock CLK $data_inputs
set_output_delay [expr {0.2 * $clk_period}] -clock CLK [all_outputs]

# No hold multicycle on the domino RS and D pins. Each of them is driven by an input latch that is
# transparent while CLK is low, so it is launched at CLK fall and the Liberty's hold_falling rule
# already holds it. The line `set_multicycle_path -hold -1 -rise_from [get_clocks CLK]` would match
# no path here, and an exception that matches no path is an error in the timing sign-off.
