# trim_sar on sky130hd; FLOW_INPUTS is the run's own copy of this folder and the RTL
export DESIGN_NAME = trim_sar
export PLATFORM    = sky130hd

export VERILOG_FILES = $(FLOW_INPUTS)/trim_sar.sv
export SDC_FILE      = $(FLOW_INPUTS)/trim_sar.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_CLOCK_PERIOD_IN_PS = 500000

# Corners
SKY130HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

# Repair
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Legalisation hooks
export PRE_DETAIL_PLACE_TCL = $(FLOW_INPUTS)/pad_tie.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_INPUTS)/pad_tie.tcl
export PRE_CTS_TCL = $(FLOW_INPUTS)/pad_tie.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_INPUTS)/pad_tie.tcl

# Routing
export OR_SEED = 7
