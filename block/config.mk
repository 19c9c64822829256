BLOCK_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(BLOCK_DIR)))
KIT_LIB = $(PLATFORM_DIR)/lib/sg13g2_stdcell

export DESIGN_NAME = adder_rows
export DESIGN_NICKNAME = adder_rows
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(BLOCK_DIR)/adder_rows.v
export SDC_FILE = $(BLOCK_DIR)/adder_rows.sdc

# row cells
export ROW_CELLS = aoi21_x1 oai21_x1 carry_direct_x1
export ADDITIONAL_LEFS = $(foreach cell,$(ROW_CELLS),$(PROJECT_DIR)/lef/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(ROW_CELLS),$(PROJECT_DIR)/build/gds/$(cell).gds)
export ADDITIONAL_LIBS = $(PROJECT_DIR)/lib/fastcarry_tt_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(PROJECT_DIR)/lib/fastcarry_ss_1p08V_125C.lib

# The library has no fast corner, so the fast one is the typical corner of kit and row cells.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)_slow_1p08V_125C.lib $(ADDITIONAL_SLOW_LIBS)
export FAST_LIB_FILES = $(KIT_LIB)_typ_1p20V_25C.lib $(ADDITIONAL_LIBS)
export LIB_FILES = $(FAST_LIB_FILES)
export HOLD_SLACK_MARGIN = 0.05

# floorplan
# At 40% the core came out 52.3 um wide, too narrow for the platform's TopMetal1 straps (PDN-0185).
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(BLOCK_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(BLOCK_DIR)/fastroute.tcl
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/keep_row_cells.tcl

# clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fill, without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
