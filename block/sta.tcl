# sta -no_init -exit block/sta.tcl
# Setup and hold of the routed block at one corner, on the extracted SPEF.
# Environment: LIBERTY, NETLIST (routed, without power pins), TOP, SDC, SPEF, CLOCK_PERIOD, CORNER.
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design $::env(TOP)
read_sdc $::env(SDC)
read_spef $::env(SPEF)
set_propagated_clock [all_clocks]
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -violators
puts "RIFT_STA corner $::env(CORNER)"
puts "RIFT_STA period $::env(CLOCK_PERIOD)"
puts "RIFT_STA setup_wns [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "RIFT_STA hold_wns [sta::format_time [sta::worst_slack_cmd min] 4]"
puts "RIFT_STA setup_tns [sta::format_time [sta::total_negative_slack_cmd max] 4]"
