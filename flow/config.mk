# arkgap test-access register, stock flow on ihp-sg13g2

# Paths count from the project's root, one folder above this file
ARKGAP_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME = tar
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(ARKGAP_ROOT)/rtl/tar.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(ARKGAP_ROOT)/flow/constraint.sdc

# Floorplan
# Core edges lie on the track grids (0.48 um across, 0.42 um up) and on whole rows (3.78 um) from the die's origin.
export DIE_AREA = 0 0 100.8 102.06
export CORE_AREA = 20.16 22.68 80.64 79.38
export MAKE_TRACKS = $(ARKGAP_ROOT)/flow/make_tracks.tcl

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Clock tree
# The Liberty's fanout limit of 8 binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 60

# Route
export FASTROUTE_TCL = $(ARKGAP_ROOT)/flow/fastroute.tcl
export OR_SEED = 1

# Decap cells break the kit's rule M1.b, so fill cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
