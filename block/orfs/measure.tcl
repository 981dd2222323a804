# openroad -exit -no_init block/orfs/measure.tcl
# What rift.block.clusters reads from one finished ORFS run: the worst setup
# and hold slack and the power at tt
# on the routed design with its OpenRCX parasitics, twice (the clock alone;
# the clock and the data), and its core area. (The netlist with power pins
# for block LVS comes from the DEF: pwr_netlist.tcl.)
# Environment: ODB (6_final.odb), LIBERTY (tt), SDC (6_final.sdc), SPEF
# (6_final.spef), CLOCK_PORT, RESET_PORTS (active low) and RESET_HIGH_PORTS
# (active high), each held inactive, ACTIVITY (data inputs, transitions per
# clock period), REGISTER_ACTIVITY (optional, 1: register outputs too),
# CLAIMED_SDC (the constraint the design names, where it lies: its clocks are
# printed beside the ones ORFS applied, read back from the tool).
proc print_clocks {what} {
  foreach clock [all_clocks] {
    set ports {}
    foreach source [get_property $clock sources] { lappend ports [get_full_name $source] }
    puts "RIFT_CLOCK $what [get_name $clock] [get_property $clock period] $ports"
  }
}
read_db $::env(ODB)
read_liberty $::env(LIBERTY)
read_sdc $::env(SDC)
print_clocks applied
read_spef $::env(SPEF)
set_propagated_clock [all_clocks]
set core [[ord::get_db_block] getCoreArea]
set dbu [[ord::get_db_block] getDbUnitsPerMicron]
puts "RIFT_CORE [expr {double([$core dx]) / $dbu}] [expr {double([$core dy]) / $dbu}]"
puts "RIFT_SLACK setup"
report_worst_slack -max -digits 3
puts "RIFT_SLACK hold"
report_worst_slack -min -digits 3

set resets_low $::env(RESET_PORTS)
set resets_high [expr {[info exists ::env(RESET_HIGH_PORTS)] ? $::env(RESET_HIGH_PORTS) : {}}]
set data {}
foreach port [all_inputs] {
  set name [get_full_name $port]
  if { $name ne $::env(CLOCK_PORT) && [lsearch -exact [concat $resets_low $resets_high] $name] < 0 } {
    lappend data $port
  }
}
# Resets stay inactive (active-low ones high, active-high ones low): never
# reset during the measurement.
foreach name $resets_low {
  set_power_activity -input_ports [get_ports $name] -activity 0 -duty 1
}
foreach name $resets_high {
  set_power_activity -input_ports [get_ports $name] -activity 0 -duty 0
}

# The clock's own cost: every data input still, so only the clock tree and
# the flops' clock pins switch.
set_power_activity -input_ports $data -activity 0
puts "RIFT_POWER clock_only"
report_power -digits 6

set_power_activity -input_ports $data -activity $::env(ACTIVITY)
# REGISTER_ACTIVITY=1: every register output at ACTIVITY too. OpenSTA's
# vectorless propagation through a register's feedback (a hold mux, an
# enable flop) gives activities that depend on how the library builds the
# register, so platforms compare only with the registers' activity fixed.
if { [info exists ::env(REGISTER_ACTIVITY)] && $::env(REGISTER_ACTIVITY) } {
  set_power_activity -pins [get_pins -of_objects [all_registers] -filter "direction==output"] \
    -activity $::env(ACTIVITY)
}
puts "RIFT_POWER active"
report_power -digits 6

# Last, over what ORFS applied: the clocks of the constraint the design claims.
delete_clock [all_clocks]
read_sdc $::env(CLAIMED_SDC)
print_clocks claimed

puts "RIFT_MEASURE DONE"
