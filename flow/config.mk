# sram_sequencer on sky130hd

export DESIGN_NAME = sram_sequencer
export DESIGN_NICKNAME = sram_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sram_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# Repair both corners
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Keep the hand-placed clock, delay and gate cells
export PRE_FLOORPLAN_TCL = $(PROJECT_ROOT)/flow/floorplan.tcl
export PRE_CTS_TCL = $(PROJECT_ROOT)/flow/cts.tcl

# Drive the macro's control lines from the sequencer's own drivers
export DONT_BUFFER_PORTS = 1

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
