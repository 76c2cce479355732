# Routed sequencer timing at one corner

read_liberty $::env(SEQ_LIBERTY)
read_verilog $::env(SEQ_VERILOG)
link_design sram_sequencer
read_sdc $::env(SEQ_SDC)
read_spef $::env(SEQ_SPEF)
set_propagated_clock [all_clocks]

# Check that every net has its wire load
report_parasitic_annotation -report_unannotated

# Print the worst paths, then the figures
report_checks -path_delay max -format full_clock_expanded -digits 3 -group_path_count 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# Print the worst setup and hold path of each data input
# A path into a data latch borrows time, and its margin to the closing edge
# is the time it could still borrow.
foreach port [get_ports {cs we sleep addr[*] din[*]}] {
  foreach delay {max min} {
    puts "input [get_full_name $port] $delay"
    report_checks -from $port -path_delay $delay -format full -digits 4
  }
}
