# sram_sequencer constraints

set period 10.0
create_clock -name clk -period $period [get_ports clk]
set_clock_transition 0.15 [get_clocks clk]

# Input setup and hold at the clk pin, as the datasheet states them
set input_setup 2.5
set input_hold 0.0

# Inputs come from rising-edge flops of the SoC. They may change at the edge
# itself and must settle input_setup before the next one.
set inputs [delete_from_list [all_inputs] [get_ports {clk rst_n}]]
set_input_delay -max [expr {$period - $input_setup}] -clock clk $inputs
set_input_delay -min $input_hold -clock clk $inputs
set_input_transition 0.15 [delete_from_list [all_inputs] [get_ports clk]]

# rst_n is asserted asynchronously and released through a two-flop
# synchronizer, so its edge has no timing relation to clk.
set_false_path -from [get_ports rst_n]

# Row decoder, column and wire load of each line
set_load 0.05 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Latch clock of the precharge and data latches
# latch_open and data_open fall with the clk pin and rise once clk_d2 falls,
# so the latches close through the A pin alone. The B arc only opens them, and what they pass goes
# out on unconstrained outputs, so it is disabled. Through it the hold check
# closes the latches 4 ns late. A generated clock on the gate does the same,
# but in the flow's two-corner timing run its latency mixes the corners.
set_disable_timing -from B -to Y [get_cells latch_gate]
set_disable_timing -from B -to Y [get_cells data_latch_gate]

# Detector output
# vdda_ok rises once the array supply has recovered, at any time in the
# cycle, and only the ready flop samples it.
set_false_path -from [get_ports vdda_ok]
