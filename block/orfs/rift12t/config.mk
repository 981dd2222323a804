# OpenROAD-flow-scripts platform for rift12t: a 12-track (4.08 um) standard-cell
# library on SkyWater sky130A. Use as PLATFORM_DIR; every kit or ORFS file is
# read where it lies, nothing is copied here.
#
#   make -C $FLOW_HOME PLATFORM_DIR=<repo>/block/orfs/rift12t \
#        DESIGN_CONFIG=<repo>/block/orfs/designs/rift_shift/config.mk WORK_HOME=<out>
#
# RIFT_HOME is the repository root (two levels above this folder).

export PROCESS = 130

RIFT_PLATFORM_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export RIFT_HOME ?= $(abspath $(RIFT_PLATFORM_DIR)/../../..)
export PDK_ROOT ?= /opt/pdk
# An empty PDK is the default kit, as in rift.checks.pdk.
export PDK := $(or $(PDK),sky130A)

# Row, rail, strap and tap numbers come from the project's rule table and
# block settings (rift.block.flow), never typed here: RIFT_SITE,
# RIFT_RAIL_WIDTH, RIFT_STRAP_WIDTH/PITCH/OFFSET, RIFT_TAP_DISTANCE.
export RIFT_PYTHON ?= /usr/bin/python3
# The kit is checked (rift.checks.pdk) before ORFS makes a folder: a wrong PDK
# or PDK_ROOT stops the run in one line naming $PDK_ROOT/$PDK.
RIFT_KIT_ERROR := $(shell cd $(RIFT_HOME) && PDK_ROOT='$(PDK_ROOT)' PDK='$(PDK)' $(RIFT_PYTHON) -m rift.checks.pdk 2>&1 >/dev/null)
ifneq ($(RIFT_KIT_ERROR),)
$(error $(RIFT_KIT_ERROR))
endif
RIFT_GRID := $(shell cd $(RIFT_HOME) && $(RIFT_PYTHON) -m rift.block.flow --print-grid)
ifeq ($(RIFT_GRID),)
$(error $(RIFT_HOME): could not read the rift12t grid numbers (python3 -m rift.block.flow --print-grid))
endif
$(foreach kv,$(RIFT_GRID),$(eval export $(kv)))

#-----------------------------------------------------
# Tech/Libs
#-----------------------------------------------------
# The kit's hd tech LEF, read in place. Our SITE lives in our cell LEF.
export TECH_LEF = $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
export SC_LEF   = $(RIFT_HOME)/lef/rift12t.lef

export LIB_FILES = $(RIFT_HOME)/lib/rift12t__tt_025C_1v80.lib $(ADDITIONAL_LIBS)
# Slow corner, for a user who wants to sign off timing there (not read by the flow).
export RIFT_SS_LIB = $(RIFT_HOME)/lib/rift12t__ss_100C_1v60.lib

# Built by `make gds` in the repository; never committed.
export GDS_FILES = $(RIFT_HOME)/build/gds/rift12t.gds $(ADDITIONAL_GDS)

# The dual-edge flops carry clocked_on_also, which yosys' dfflibmap ignores:
# mapping a single-edge register onto them would be wrong. The banks
# (ff_bank) are never chosen by dfflibmap; OpenROAD's cluster_flops puts them
# in after global placement when CLUSTER_FLOPS=1 (docs/flops.md).
export DONT_USE_CELLS += rift12t__dedff_1 rift12t__dedffr_1

export FILL_CELLS ?= rift12t__decap_8 rift12t__decap_4 rift12t__fill_2 rift12t__fill_1

#-----------------------------------------------------
# Yosys
#-----------------------------------------------------
# One cell drives both constants.
export TIEHI_CELL_AND_PORT = rift12t__tie_1 HI
export TIELO_CELL_AND_PORT = rift12t__tie_1 LO

export MIN_BUF_CELL_AND_PORTS = rift12t__buf_1 A X

# Full adders found by extract_fa go onto fa_1 / ha_1 (our own map file; a
# design may clear it, as designs/gcd does after sky130hd's gcd). The rest of
# the logic is ABC's, onto the gates of rift/cells (gates, drives, arith).
export ADDER_MAP_FILE ?= $(RIFT_PLATFORM_DIR)/cells_adders.v

# The library has no latch and no clock gate: LATCH_MAP_FILE and
# CLKGATE_MAP_FILE stay unset, so an inferred latch or OPENROAD_CLKGATE fails
# `check -assert -mapped` instead of being faked.

export ABC_DRIVER_CELL = rift12t__buf_1
export ABC_LOAD_IN_FF = 5

#-----------------------------------------------------
# Floorplan
#-----------------------------------------------------
export PLACE_SITE = $(RIFT_SITE)

export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2

export MAKE_TRACKS ?= $(RIFT_PLATFORM_DIR)/make_tracks.tcl
export PDN_TCL ?= $(RIFT_PLATFORM_DIR)/pdn.tcl

export TAP_CELL_NAME = rift12t__tap_1
export TAPCELL_TCL ?= $(RIFT_PLATFORM_DIR)/tapcell.tcl
# grid: OpenROAD's tapcell checkerboard at floorplan. reach: taps where the
# placed cells need them (rift/block/taps.py), for designs with banks wider
# than the grid's gap (dffr4_1); see tapcell.tcl and reach_taps.tcl.
export RIFT_TAPS ?= grid
ifeq ($(RIFT_TAPS),reach)
export POST_GLOBAL_ROUTE_TCL ?= $(RIFT_PLATFORM_DIR)/reach_taps.tcl
export PRE_FILLCELL_TCL ?= $(RIFT_PLATFORM_DIR)/reach_taps.tcl
endif

#-----------------------------------------------------
# Place
#-----------------------------------------------------
export PLACE_DENSITY ?= 0.60

#-----------------------------------------------------
# CTS
#-----------------------------------------------------
# The clock buffers (balanced rise and fall) build the tree; the resizer's
# hold repair picks its delay buffer among all buffers, dlygate_1 included.
export CTS_BUF_LIST ?= rift12t__clkbuf_2 rift12t__clkbuf_4 rift12t__clkbuf_8

#-----------------------------------------------------
# Route
#-----------------------------------------------------
# Cell pins are on li1 (and met1); signals route on met1..met5.
export MIN_ROUTING_LAYER ?= met1
export MIN_CLK_ROUTING_LAYER ?= met3
export MAX_ROUTING_LAYER ?= met5

export FASTROUTE_TCL ?= $(RIFT_PLATFORM_DIR)/fastroute.tcl

#-----------------------------------------------------
# Final: RC extraction, GDS merge
#-----------------------------------------------------
# OpenRCX pattern rules for the sky130 metal stack, as ORFS ships them.
export RCX_RULES ?= $(FLOW_HOME)/platforms/sky130hd/rcx_patterns.rules

# KLayout tech: its LEF/DEF layer map holds the kit's layer numbers.
export KLAYOUT_TECH_FILE = $(FLOW_HOME)/platforms/sky130hd/sky130hd.lyt

# No density fill (USE_FILL defaults to 0) and no platform DRC/LVS deck here.

#-----------------------------------------------------
# IR drop
#-----------------------------------------------------
export PWR_NETS_VOLTAGES ?= VPWR 1.8
export GND_NETS_VOLTAGES ?= VGND 0.0
export IR_DROP_LAYER ?= met1

export REMOVE_CELLS_FOR_LEC = rift12t__tap_1
