# openroad -exit -no_init block/orfs/measure.tcl
# What rift.block.clusters (and rift.block.gcd) read from one finished ORFS
# run: the worst setup and hold slack and the power at tt on the routed
# design with its OpenRCX parasitics, twice (the clock alone; the clock and
# the data), and its core area. (The netlist with power pins for block LVS
# comes from the DEF: pwr_netlist.tcl.)
#
# What it reads, and why so. The timing network is the flat routed netlist
# (NETLIST, 6_final.v, linked flat on the run's LEF and the tt Liberty), not
# 6_final.odb: a design ORFS ran with OPENROAD_HIERARCHICAL=1 keeps its
# module hierarchy in the ODB, and OpenROAD 26Q2 timing that hierarchical
# database leaves drivers of routed nets that cross into or lie inside a
# module unannotated by the SPEF OpenRCX wrote, silently (measured
# 2026-12-17: gcd 69 drivers on rift12t, 64 of them with routed wires,
# every dpath register output among them; 73 on sky130hd, 68 routed;
# gcd_clusters 69). 6_final.odb itself is read beside it, as a second
# database no timing is attached to, for the core box and for the routed
# wires each driver's net has.
#
# Every driver OpenSTA reports unannotated (report_parasitic_annotation
# -report_unannotated, printed here whole) is looked up in 6_final.odb and
# named on a RIFT_UNANNOTATED line with what the database says of it: its
# pin has no net ("no net": a tie cell's unused output, a CTS dummy load's
# output), or its net has no routed wire ("unrouted": a net made by
# abutment, or left unrouted), or its net has routed wires ("routed"), or
# it is not in the database at all. A driver with routed wires is one whose
# net in 6_final.odb has a dbWire (the detailed router's wires, the nets
# OpenRCX extracts). The measurement fails (exit 1, one RIFT_ERROR line
# naming the design, the SPEF and those drivers) when any unannotated
# driver is routed or not in the database, or when any driver is annotated
# only in part; nothing is reported for such a run. Measured 2026-12-17 on
# the flat netlists: gcd 5 drivers without parasitics on each platform (two
# tie cells' unused LO, three CTS dummy loads' outputs: no net), gcd_clusters
# 4 (two tie LO, two dummy loads), rift_lanes (flat, so the same either way)
# 14 unclustered and 7 clustered, all CTS dummy loads' outputs, no net
# either. tests/test_measure_annotation.py damages a small routed
# design's SPEF and netlist to see the measurement fail.
#
# Environment: ODB (6_final.odb), NETLIST (6_final.v), TOP (its top module),
# LEFS (the run's tech LEF, then its cell LEFs), LIBERTY (tt), SDC
# (6_final.sdc), SPEF (6_final.spef), CLOCK_PORT, RESET_PORTS (active low)
# and RESET_HIGH_PORTS (active high), each held inactive, ACTIVITY (data
# inputs, transitions per clock period), REGISTER_ACTIVITY (optional, 1:
# register outputs too), CLAIMED_SDC (the constraint the design names,
# where it lies: its clocks are printed beside the ones ORFS applied, read
# back from the tool).
proc print_clocks {what} {
  foreach clock [all_clocks] {
    set ports {}
    foreach source [get_property $clock sources] { lappend ports [get_full_name $source] }
    puts "RIFT_CLOCK $what [get_name $clock] [get_property $clock period] $ports"
  }
}

# The routed database, apart from the timing network.
set routed [odb::dbDatabase_create]
odb::read_db $routed $::env(ODB)
set chip [$routed getChip]
if { $chip eq "NULL" || [$chip getBlock] eq "NULL" } {
  puts "RIFT_ERROR $::env(TOP): $::env(ODB) holds no design"
  exit 1
}
set block [$chip getBlock]

foreach lef $::env(LEFS) { read_lef $lef }
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design $::env(TOP)
read_sdc $::env(SDC)
print_clocks applied
read_spef $::env(SPEF)
set_propagated_clock [all_clocks]

# ---------------------------------------------------------------- annotation

# What 6_final.odb says of one driver OpenSTA named (its path name, as the
# report prints it): {no_net}, {unrouted NET LOADS}, {routed NET LOADS} or
# {missing}; LOADS counts the net's other pins.
proc routed_facts {block name} {
  set cut [string last "/" $name]
  if { $cut < 0 } {
    set term [$block findBTerm $name]
    if { $term eq "NULL" } { return [list missing] }
  } else {
    set inst [$block findInst [string range $name 0 [expr {$cut - 1}]]]
    if { $inst eq "NULL" } { return [list missing] }
    set term [$inst findITerm [string range $name [expr {$cut + 1}] end]]
    if { $term eq "NULL" } { return [list missing] }
  }
  set net [$term getNet]
  if { $net eq "NULL" } { return [list no_net] }
  # the net's other pins: its loads (and any other driver)
  set loads [expr {[llength [$net getITerms]] + [llength [$net getBTerms]] - 1}]
  if { [$net getWire] eq "NULL" } { return [list unrouted [$net getName] $loads] }
  return [list routed [$net getName] $loads]
}

sta::with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
puts "RIFT_ANNOTATION report begin"
puts -nonewline $annotation
puts "RIFT_ANNOTATION report end"
set section ""
set counts [dict create]
set named [dict create unannotated {} partial {}]
set loads_of [dict create]
foreach line [split $annotation "\n"] {
  if { [regexp {^Found (\d+) unannotated drivers\.$} $line -> n] } {
    set section unannotated
    dict set counts unannotated $n
  } elseif { [regexp {^Found (\d+) partially unannotated drivers\.$} $line -> n] } {
    set section partial
    dict set counts partial $n
  } elseif { [regexp {^ (\S+)$} $line -> pin] && $section ne "" } {
    dict lappend named $section $pin
  } elseif { [regexp {^  (\S+)$} $line -> load] && $section eq "partial" && [info exists pin] } {
    # an unannotated load of the partial driver named above it
    dict lappend loads_of $pin $load
  } elseif { [string trim $line] ne "" } {
    puts "RIFT_ERROR $::env(TOP): $::env(SPEF): annotation report line not understood: $line"
    exit 1
  }
}
foreach section {unannotated partial} {
  if { ![dict exists $counts $section] \
         || [dict get $counts $section] != [llength [dict get $named $section]] } {
    puts "RIFT_ERROR $::env(TOP): $::env(SPEF): the annotation report's $section drivers were not read"
    exit 1
  }
}
puts "RIFT_ANNOTATION unannotated [dict get $counts unannotated] partial [dict get $counts partial]"
set bad {}
foreach section {unannotated partial} {
  foreach pin [dict get $named $section] {
    set facts [routed_facts $block $pin]
    puts "RIFT_UNANNOTATED $section $pin [join $facts { }]"
    set kind [lindex $facts 0]
    if { $kind eq "missing" } {
      lappend bad "$pin (not in $::env(ODB): its wires unknown)"
    } elseif { $section eq "partial" } {
      set loads [expr {[dict exists $loads_of $pin] ? [join [dict get $loads_of $pin] { }] : "?"}]
      lappend bad "$pin (net [lindex $facts 1], [lindex $facts 0]; its load(s) $loads without parasitics)"
    } elseif { $kind eq "routed" } {
      lappend bad "$pin (net [lindex $facts 1], routed to [lindex $facts 2] loads)"
    }
  }
}
if { [llength $bad] } {
  puts "RIFT_ERROR $::env(TOP): $::env(SPEF) leaves [llength $bad] driver(s) with routed wires\
        without parasitics: [join $bad {, }]"
  exit 1
}

# ---------------------------------------------------------------- figures

set core [$block getCoreArea]
set dbu [$block getDbUnitsPerMicron]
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
