# The demo block's one clock. Inputs and outputs are budgeted a fifth of the period.
set period $::env(CLOCK_PERIOD)
create_clock -name clk -period $period [get_ports clk]
set_input_delay  [expr {$period / 5.0}] -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay [expr {$period / 5.0}] -clock clk [all_outputs]
set_driving_cell -lib_cell rift12t__buf_1 -pin X [all_inputs]
set_load 0.005 [all_outputs]
