# ORFS design of the block that places bislice_lane3 between two register
# stages. Paths count from the project's root, two folders up.
BLOCK_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(BLOCK_DIR)/../..)

export DESIGN_NAME = bislice_block
export DESIGN_NICKNAME = bislice_block
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(BLOCK_DIR)/bislice_block.v
export SDC_FILE = $(BLOCK_DIR)/bislice_block.sdc
export BLOCK_SDC = $(SDC_FILE)

# The lane as a hard macro
LANE = bislice_lane3
export ADDITIONAL_LEFS = $(PROJECT_DIR)/cells/$(LANE)/$(LANE).lef
export ADDITIONAL_GDS = $(PROJECT_DIR)/build/gds/$(LANE).gds
export ADDITIONAL_TYP_LIBS = $(PROJECT_DIR)/lib/bislice_tt_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(PROJECT_DIR)/lib/bislice_ss_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(ADDITIONAL_TYP_LIBS)

# The library's Liberty holds every slice, and the buffers read as buffers
export DONT_USE_CELLS += bislice_*

# Repair at the slow and the fast corner
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# Floorplan on the template's grids
export DIE_AREA = 0 0 172.8 151.2
export CORE_AREA = 19.2 18.9 153.6 132.3
export MAKE_TRACKS = $(BLOCK_DIR)/make_tracks.tcl
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/floorplan_hooks.tcl
export MACRO_PLACEMENT_TCL = $(BLOCK_DIR)/macro_placement.tcl
export MACRO_PLACE_HALO = 4.8 3.78
export TAPCELL_TCL = $(BLOCK_DIR)/tapcell.tcl
export PDN_TCL = $(BLOCK_DIR)/pdn.tcl
export PLACE_DENSITY = 0.35

# Port budgets follow the clock tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(BLOCK_DIR)/post_cts.tcl
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill cells only, since decap cells break M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
