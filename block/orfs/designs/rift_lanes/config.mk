# ORFS design: rift_lanes (tests/cases/clusters/rift_lanes.v) on the rift12t
# platform, for flop clustering: `make clusters` runs it with CLUSTER_FLOPS=0
# and =1 as two FLOW_VARIANTs and compares them (python3 -m rift.block.clusters).
RIFT_DESIGN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = rift_lanes
export PLATFORM    = rift12t
export PLATFORM_DIR ?= $(abspath $(RIFT_DESIGN_DIR)/../../rift12t)

export VERILOG_FILES = $(abspath $(RIFT_DESIGN_DIR)/../../../../tests/cases/clusters/rift_lanes.v)
export SDC_FILE      = $(RIFT_DESIGN_DIR)/constraint.sdc

# The same fixed core for both runs, so cell area, wire length and power
# compare like for like: 28 rows of 4.08 um by 260 sites of 0.46 um, origin
# on the row/site grid (IFP-0028).
export DIE_AREA  = 0 0 128.80 122.40
export CORE_AREA = 4.60 4.08 124.20 118.32

export PLACE_DENSITY = 0.55

# Banks wider than the tap grid's gap (dffr4_1) cannot sit in a fixed tap
# grid: taps go in by latch-up reach after placement instead (platform
# RIFT_TAPS, rift/block/taps.py).
export RIFT_TAPS = reach

# 0 or 1, given on the command line by `make clusters`.
export CLUSTER_FLOPS ?= 0

# A free site beside every cell, so rift.block.taps always finds a tap site
# within reach (the rows would otherwise fill in runs of abutted flops).
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# repair_design fixes max capacitance with 20 % to spare: the reset net's
# input buffer ends at its limit once the reset flops stay single, since the
# estimate at repair is below the routed figure (10 % left input33/X at 0.06
# pF of 0.06 before the Liberty's pin charges were mended, and at 0.0665 of
# 0.06 after, one violation).
export CAP_MARGIN = 20
