# restria_search on sky130hd, for the stock flow
export DESIGN_NAME = restria_search
export DESIGN_NICKNAME = restria_search
export PLATFORM = sky130hd

export VERILOG_FILES = $(RESTRIA_ROOT)/rtl/restria_search.sv
export SDC_FILE = $(RESTRIA_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast Liberty of the IP's supply and temperature range
# ss at 1.60 V covers the 1.62 V low end at both temperature ends, and ff at 1.95 V the
# 1.98 V high end for hold.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export LIB_FILES = $(SLOW_LIB_FILES)
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
