# Floorplan hook of the sequencer flow

source $::env(PROJECT_ROOT)/flow/keep_cells.tcl

# Connect supplies first, because global_connect skips dont_touch cells
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {VPWR} -power
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {VPB}
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {VGND} -ground
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {VNB}
global_connect

# Keep the clock, delay, gate and driver cells and the delay chains' nets
keep_hand_cells 1
