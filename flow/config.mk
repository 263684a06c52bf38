export DESIGN_NAME = catro_logic
export PLATFORM    = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(DESIGN_DIR)/rtl/catro_*.sv))
export SDC_FILE      = $(DESIGN_DIR)/catro.sdc
export SYNTH_HDL_FRONTEND = slang

# the full adder cells ripple too slowly at the slow corner, so ABC maps
# the arithmetic as plain logic
export ADDER_MAP_FILE =

# ABC maps at the typical corner, where these cells look fast, but at
# ss_n40C_1v60 an or4 or maj3 takes over 1 ns
export DONT_USE_CELLS = sky130_fd_sc_hd__or3* sky130_fd_sc_hd__or4* sky130_fd_sc_hd__maj3*

# The flow repairs at -40 C, where ss is slowest and ff fastest at these
# supplies. The script then times each corner at 100 C as well.
export LIB_DIR        = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.55

export SETUP_SLACK_MARGIN = 0.7
export HOLD_SLACK_MARGIN  = 0.1
export TNS_END_PERCENT    = 100

# every step that legalises placement
export PRE_DETAIL_PLACE_TCL             = $(DESIGN_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(DESIGN_DIR)/padding.tcl
export PRE_CTS_TCL                      = $(DESIGN_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(DESIGN_DIR)/padding.tcl
