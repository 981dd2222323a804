# ORFS design: rift_shift on the rift12t platform.
RIFT_DESIGN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = rift_shift
export PLATFORM    = rift12t
export PLATFORM_DIR ?= $(abspath $(RIFT_DESIGN_DIR)/../../rift12t)

export VERILOG_FILES = $(RIFT_DESIGN_DIR)/rift_shift.v
export SDC_FILE      = $(RIFT_DESIGN_DIR)/constraint.sdc

# A fixed core: 8 rows of 4.08 um by 90 sites of 0.46 um (41.4 um), so the
# checkerboard taps and two met4 straps (pitch 27.6) both show up. Core
# origin on the row/site grid (IFP-0028).
export DIE_AREA  = 0 0 50.60 40.80
export CORE_AREA = 4.60 4.08 46.00 36.72

export PLACE_DENSITY = 0.50
