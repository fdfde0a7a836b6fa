export DESIGN_NAME = vga_testctl
export DESIGN_NICKNAME = vga_testctl
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../logic/vga_testctl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# CORNERS
# The kit has no 1.98 V fast view and no 1.62 V slow view. The fast corner is ff 100 C 1.95 V,
# the fastest cells at the nearest supply, and the slow corner ss n40 C 1.60 V, whose cells are
# slower than those of the specification's 1.62 V at 0 C.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# FLOORPLAN
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.4

# REPAIR
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
