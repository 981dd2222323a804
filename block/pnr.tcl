# openroad -exit -no_init block/pnr.tcl
# Place and route the demo block on the rift12t row, one visible step at a time.
# Environment (set by rift.block.flow, or by hand):
#   SITE      the row site (rift12t_site)
#   TECH_LEF  the kit tech LEF (layers, vias), read where it lies
#   CELL_LEF  lef/rift12t.lef (SITE rift12t_site and the cells)
#   LIBERTY_CORNERS  "corner Liberty corner Liberty ...": our Liberty at every
#             corner, so that repair_design holds each net to its limits at all
#             of them (ss binds the max transition)
#   NETLIST   the yosys netlist
#   TOP       top module              SDC      clock constraints
#   PYTHON    the project's Python (runs rift.block.taps)
#   RAIL_WIDTH    met1 followpin width (the cells' rail width)
#   STRAP_WIDTH, STRAP_PITCH, STRAP_OFFSET  met4 straps
#   UTILIZATION, CORE_MARGIN_X, CORE_MARGIN_Y, PLACE_DENSITY  floorplan and placement
#   REPAIR_MARGIN  percent of the slew and capacitance limits repair_design
#             keeps free after placement, for what routing adds to its estimate
#   RCX_RULES     OpenRCX rules for sky130 (ORFS's sky130hd file, where it lies)
#   OUT       output folder
#   THREADS   threads OpenROAD may use (the cores this process may run on)
set out $::env(OUT)
file mkdir $out
proc step {name} { puts "== [clock format [clock seconds] -format %H:%M:%S] $name" }

proc connect_rails {} {
    # VPB and VNB are explicit pins of every cell: tie them here, where the block is built.
    add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPWR(_[0-9]+)?$} -power
    add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPB$}
    add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VGND(_[0-9]+)?$} -ground
    add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VNB$}
    global_connect
}

step "read"
read_lef $::env(TECH_LEF)
read_lef $::env(CELL_LEF)
define_corners {*}[dict keys $::env(LIBERTY_CORNERS)]
dict for {corner liberty} $::env(LIBERTY_CORNERS) {
    read_liberty -corner $corner $liberty
}
read_verilog $::env(NETLIST)
link_design $::env(TOP)
read_sdc $::env(SDC)
source $::env(BLOCK_DIR)/rc.tcl

step "floorplan"
# Core origin on whole rows and sites (IFP-0028): the margins are whole rows and sites.
initialize_floorplan -site $::env(SITE) -utilization $::env(UTILIZATION) -aspect_ratio 1 \
    -core_space "$::env(CORE_MARGIN_Y) $::env(CORE_MARGIN_X) $::env(CORE_MARGIN_Y) $::env(CORE_MARGIN_X)"
source $::env(BLOCK_DIR)/tracks.tcl
place_pins -hor_layers met3 -ver_layers met2 -min_distance 2

step "pdngen"
connect_rails
set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name core -voltage_domains CORE -pins met4
add_pdn_stripe -grid core -layer met1 -width $::env(RAIL_WIDTH) -followpins
add_pdn_stripe -grid core -layer met4 -width $::env(STRAP_WIDTH) -pitch $::env(STRAP_PITCH) \
    -offset $::env(STRAP_OFFSET) -extend_to_boundary
add_pdn_connect -grid core -layers {met1 met4}
pdngen

step "place"
# A free site to the right of every cell, so that rift.block.taps finds a
# tap site within reach everywhere: flops without taps inside (dff_1) that
# abut in a run longer than twice the reach leave none otherwise. The
# padding goes when the taps go in.
set_placement_padding -global -left 0 -right 1
global_placement -density $::env(PLACE_DENSITY)

step "repair"
# Max slew and capacitance at every corner. An input port gets a buffer of its
# own: the SDC's driving cell would otherwise drive every load of the port's
# net (en reaches every enable pin). Our buffers only: the clock buffers stay
# for the clock tree, the delay gate for what it is.
estimate_parasitics -placement
set_dont_use {rift12t__clkbuf_* rift12t__dlygate_*}
buffer_ports -inputs
repair_design -slew_margin $::env(REPAIR_MARGIN) -cap_margin $::env(REPAIR_MARGIN)
unset_dont_use {rift12t__clkbuf_* rift12t__dlygate_*}
connect_rails
detailed_placement
check_placement -verbose

step "cts"
clock_tree_synthesis -buf_list {rift12t__clkbuf_2 rift12t__clkbuf_4 rift12t__clkbuf_8} -root_buf rift12t__clkbuf_8 \
    -sink_clustering_enable
connect_rails
set_propagated_clock [all_clocks]
estimate_parasitics -placement
detailed_placement
check_placement -verbose
report_checks -path_delay min_max -format full_clock_expanded

step "global route"
set_routing_layers -signal met1-met4 -clock met1-met4
global_route -congestion_report_file $out/congestion.rpt -allow_congestion
repair_antennas rift12t__diode_2 -iterations 3
connect_rails
detailed_placement
check_placement -verbose

step "taps"
# After every step that places instances (cells, clock buffers, antenna
# diodes): taps go into free sites wherever diffusion is out of latch-up
# reach of every tap (rift/block/taps.py says why not a fixed tapcell grid).
set_placement_padding -global -left 0 -right 0
write_def $out/placed.def
exec $::env(PYTHON) -m rift.block.taps $out/placed.def $out/taps.tcl >@ stdout
source $out/taps.tcl
connect_rails
check_placement -verbose

step "fillers"
filler_placement {rift12t__decap_8 rift12t__decap_4 rift12t__fill_2 rift12t__fill_1}
connect_rails
check_placement -verbose

step "detailed route"
# Its pin access alone took 4 minutes on one thread (64 unique instance
# patterns of the banks and buffers): the router gets every core this
# process may use. Placement stays on one thread, where it took under a
# second; with 8 threads on a busy machine it took 29 s.
set_thread_count $::env(THREADS)
detailed_route -output_drc $out/route_drc.rpt -verbose 1
check_antennas -report_file $out/antenna.rpt

step "parasitics"
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $out/$::env(TOP).spef

step "write"
write_def $out/$::env(TOP).def
write_db $out/$::env(TOP).odb
# For STA: the logic only. For LVS: every instance with its power pins.
write_verilog $out/$::env(TOP).v
write_verilog -include_pwr_gnd $out/$::env(TOP).pwr.v
report_design_area
