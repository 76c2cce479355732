# Clock tree hook of the sequencer flow

source $::env(PROJECT_ROOT)/flow/keep_cells.tcl

# Leave the hand-placed clock buffer and gates to drive every clock pin. A tree
# below the clock buffer balances the flops against the delay chain's input and
# puts about 2 ns of buffers ahead of the predecode flops, which the wordline
# delay is not sized for. The clk pin drives the clock buffer and the two
# latch gates alone and gets no tree either.
set skipped [list clk]
foreach net [kept_nets] {
  lappend skipped [$net getName]
}
set_cts_config -skip_nets $skipped
