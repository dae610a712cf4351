# OpenROAD-flow-scripts configuration of the Wardix demonstration block

BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
WARDIX_ROOT := $(abspath $(BLOCK_DIR)/..)
WARDIX_CELLS := $(sort $(basename $(notdir $(wildcard $(WARDIX_ROOT)/lef/*.lef))))

export DESIGN_NAME = wardix_block
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(BLOCK_DIR)/wardix_block.v
export SDC_FILE = $(BLOCK_DIR)/constraint.sdc

# Read once here: the platform's own reading is expanded again at every use, in every sub-make.
export ABC_CLOCK_PERIOD_IN_PS := $(shell awk '$$1 == "set" && $$2 == "clk_period" { print $$3 * 1000 }' $(SDC_FILE))

# Wardix views
export ADDITIONAL_LEFS = $(WARDIX_CELLS:%=$(WARDIX_ROOT)/lef/%.lef)
export ADDITIONAL_LIBS = $(WARDIX_ROOT)/lib/wardix_typ_1p20V_25C.lib
export ADDITIONAL_GDS = $(WARDIX_CELLS:%=$(WARDIX_ROOT)/build/gds/%.gds)

# The platform builds LIB_FILES from its typical corner and never reads ADDITIONAL_LIBS.
export ADDITIONAL_TYP_LIBS = $(ADDITIONAL_LIBS)

# The Wardix cells are only ever instantiated by hand.
export DONT_USE_CELLS += $(WARDIX_CELLS)

# floorplan
# The core's corner lies on the row grid, 36 sites and 5 rows from the die's, so the rows
# start there unmoved. 15 rows are the fewest that leave the platform's PDN room for its
# TopMetal2 straps.
export DIE_AREA = 0 0 92.16 94.50
export CORE_AREA = 17.28 18.90 74.88 75.60
export MAKE_TRACKS = $(BLOCK_DIR)/make_tracks.tcl
export IO_CONSTRAINTS = $(BLOCK_DIR)/pins.tcl
export PLACE_DENSITY = 0.60

# The power ring runs along the die edge, and the via stacks where the rails meet it leave
# no room for pins on the west and east sides.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# route and finish
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED = 1

ifeq ($(NUM_CORES),)
export NUM_CORES := $(shell nproc)
endif
