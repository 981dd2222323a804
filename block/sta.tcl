# sta -no_init -exit block/sta.tcl
# The timing sign-off of a netlist at one Liberty corner: setup and hold,
# and every pin's max slew, max capacitance and (where the Liberty sets one)
# max fanout check, each with the number the tool itself counts, so that a
# report read wrongly cannot pass for a clean one (rift.block.flow reads it).
# Environment: LIBERTY, NETLIST (without power pins), TOP, SDC, CORNER,
# APPLIED_SDC (where the constraints as OpenSTA applied them are written
# back), and SPEF: the parasitics, or empty for none (the loads are then the
# pins' and the SDC's alone, and no annotation is reported or judged).
# With a SPEF, OpenSTA's report of the drivers it left without parasitics,
# or with a load without, is printed whole between markers: rift.block.flow
# fails the run on one whose net the routed DEF gives routed wires (sta has
# no database to ask; rift/block/annotation.py says what may be left).
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design $::env(TOP)
read_sdc $::env(SDC)
if { $::env(SPEF) ne "" } {
  read_spef $::env(SPEF)
  puts "RIFT_STA annotation begin"
  report_parasitic_annotation -report_unannotated
  puts "RIFT_STA annotation end"
}
set_propagated_clock [all_clocks]
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -violators

# What was applied, read back from the tool rather than from our inputs.
write_sdc -no_timestamp -digits 6 $::env(APPLIED_SDC)
foreach lib [get_libs *] {
  puts "RIFT_STA liberty [get_name $lib] [get_property $lib filename]"
}
foreach port [all_inputs] { puts "RIFT_STA port input [get_full_name $port]" }
foreach port [all_outputs] { puts "RIFT_STA port output [get_full_name $port]" }
puts "RIFT_STA spef [expr {$::env(SPEF) eq "" ? "none" : $::env(SPEF)}]"
puts "RIFT_STA corner $::env(CORNER)"

# Every checked pin, one line each (not only the violators), between markers.
puts "RIFT_STA checks begin"
report_check_types -max_slew -max_capacitance -max_fanout -max_count 1000000 -digits 6 -no_line_splits
puts "RIFT_STA checks end"
puts "RIFT_STA violations max_slew [sta::max_slew_violation_count]"
puts "RIFT_STA violations max_capacitance [sta::max_capacitance_violation_count]"
puts "RIFT_STA violations max_fanout [sta::max_fanout_violation_count]"
puts "RIFT_STA setup_wns [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "RIFT_STA hold_wns [sta::format_time [sta::worst_slack_cmd min] 4]"
puts "RIFT_STA setup_tns [sta::format_time [sta::total_negative_slack_cmd max] 4]"
puts "RIFT_STA done"
