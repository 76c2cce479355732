* Bitline precharge and equalizer

.subckt precharge bl blb pre_n vdd vss

* precharge
xpre_bl  bl  pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores a bitline written to 0 V within the precharge phase
xpre_blb blb pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xpre_bl

* equalizer
xeq bl pre_n blb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ leaves the pair equal to well under the offset before the next read

* bitline load
* The input pair's channels take about 15 fC from each bitline when the amplifier
* fires. On a 24 fF bitline of sixteen cells that pulled both bitlines down by up to
* 0.58 V, most of a partial-swing read.
xcap_bl  bl  vss bl  vdd sky130_fd_pr__pfet_01v8 w=2 l=1.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 22 fF while the bitline stays above its threshold, which takes a third off the kickback; a wider one costs more in every write than it saves in the reads
xcap_blb blb vss blb vdd sky130_fd_pr__pfet_01v8 w=2 l=1.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xcap_bl
.ends precharge
