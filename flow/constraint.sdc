# sram_sequencer constraints

set period 10.0
create_clock -name clk -period $period [get_ports clk]
set_clock_transition 0.15 [get_clocks clk]

# Inputs change at the falling clock edge before the edge that samples them
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay [expr {$period / 2}] -clock clk $inputs
set_input_transition 0.15 $inputs

# Row decoder, column and wire load of each line
set_load 0.05 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Latch clock of the precharge and data latches
# clk_any rises with clk_buf and falls with clk_d2, so the latches close through
# the A pin alone. The B arc only opens them, and what they pass goes out on
# unconstrained outputs, so it is disabled. Through it the hold check closes
# the latches 4 ns late. A generated clock on the gate does the same, but in
# the flow's two-corner timing run its latency mixes the corners.
set_disable_timing -from B -to X [get_cells clock_any_gate]

# Detector output
# vdda_ok rises once the array supply has recovered, at any time in the
# cycle, and only the ready flop samples it.
set_false_path -from [get_ports vdda_ok]
