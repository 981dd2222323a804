current_design rift_shift
set clk_period 5.0
create_clock -name clk -period $clk_period [get_ports clk]
set_input_delay  [expr 0.2 * $clk_period] -clock clk [get_ports rst_n]
set_output_delay [expr 0.2 * $clk_period] -clock clk [all_outputs]
