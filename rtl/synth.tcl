# Quick sequencer synthesis to sky130_fd_sc_hd, for the tests

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out_dir build/rtl

# Keep clock, delay and special-purpose cells for hand instantiation
set dont_use {*clkbuf* *clkdly* *dlygate* *dlymetal* *clkinv* *probe* *lpflow* *macro* *_0 *_16 *_12}

# Read kit cells and design
yosys read_liberty -lib $liberty
yosys read_slang --top sram_sequencer rtl/sram_sequencer.sv
yosys hierarchy -check -top sram_sequencer

# Map to kit cells
yosys synth -top sram_sequencer -flatten
set dont_use_args {}
foreach pattern $dont_use { lappend dont_use_args -dont_use $pattern }
yosys dfflibmap -liberty $liberty {*}$dont_use_args
yosys abc -liberty $liberty {*}$dont_use_args
yosys opt_clean -purge

# Replace constants and feedthroughs with cells
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys insbuf -buf sky130_fd_sc_hd__buf_2 A X
yosys opt_clean -purge
yosys check -assert

# Write netlists and cell count
file mkdir $out_dir
yosys tee -o $out_dir/sram_sequencer.stat stat -liberty $liberty
yosys write_verilog -noattr -noexpr $out_dir/sram_sequencer.v
