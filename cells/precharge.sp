* Bitline precharge and equalizer

.subckt precharge bl blb pre_n vdd

* precharge
xpre_bl  bl  pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores a bitline written to 0 V within the precharge phase
xpre_blb blb pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xpre_bl

* equalizer
xeq bl pre_n blb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ leaves the pair equal to well under the offset before the next read

.ends precharge
