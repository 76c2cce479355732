# Sequencer delays for the timed testbench

set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Read the corner, the netlist and any extracted wires
read_liberty $lib_dir/sky130_fd_sc_hd__$::env(SEQ_CORNER).lib
read_verilog $::env(SEQ_NETLIST)
link_design sram_sequencer
if {[info exists ::env(SEQ_SPEF)]} {
  read_spef $::env(SEQ_SPEF)
}

# Load each output with an estimate of the gates it drives in the macro
set_load 0.030 [get_ports {pd_a[*] pd_b[*]}]
set_load 0.030 [get_ports wl_en]
set_load 0.150 [get_ports pre_n]
set_load 0.100 [get_ports {sa_pre_n wen}]
set_load 0.005 [get_ports {rd_go din_q[*] ready}]
set_load 0.200 [get_ports sleep_q]
set_input_transition 0.1 [all_inputs]

write_sdf -divider . -include_typ -digits 4 $::env(SEQ_SDF)
