# PFM selector on sky130hd

export DESIGN_NAME = pfm_selector
export DESIGN_NICKNAME = pfm_selector
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../../rtl/pfm_selector.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# Time and repair at the slow and fast corners
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
# The core must be wider than the met4 and met5 strap pitch (27.2 um) of the
# platform's power grid, so the die is far larger than the cells need.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.35

# Fix the router's seed
export OR_SEED = 1

export MAX_REPAIR_ANTENNAS_ITER_DRT = 3

