export DESIGN_NAME = obt_counter
export DESIGN_NICKNAME = obt_counter
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/obt_counter.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# TIMING CORNERS
# The kit's views nearest the supply and junction range: ss at 1.60 V, 100 C and -40 C, and ff at
# 1.95 V, -40 C. The cold ss view is its own corner, because temperature inversion can make it the
# slower one, and one corner with both views would hold two cells of every name.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow slow_cold fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export SLOW_COLD_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
export TNS_END_PERCENT = 100
