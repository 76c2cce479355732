* Isolated-input latch sense amplifier

.subckt sense_amp bl blb se sa_pre_n dout vdd vss

* input pair, two fingers a side
xin_bl_a  int   bl  comm vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.55 ad=0.435 as=0.435 pd=3.58 ps=3.58
xin_bl_b  int   bl  comm vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.55 ad=0.435 as=0.435 pd=3.58 ps=3.58
xin_blb_a int_b blb comm vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.55 ad=0.435 as=0.435 pd=3.58 ps=3.58
xin_blb_b int_b blb comm vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.55 ad=0.435 as=0.435 pd=3.58 ps=3.58

* tail
xtail comm se vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled latch
xlatch_n   out   out_b int   vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch_n_b out_b out   int_b vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch_p   out   out_b vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatch_p_b out_b out   vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* latch precharge
xpre   out   sa_pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpre_b out_b sa_pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpre_eq out sa_pre_n out_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold latch, set by out low
xset_p1   hold   out    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xset_p2   hold   hold_b vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xset_n1   hold   out    set  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xset_n2   set    hold_b vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* hold latch, reset by out_b low
xreset_p1 hold_b out_b  vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xreset_p2 hold_b hold   vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xreset_n1 hold_b out_b  reset vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xreset_n2 reset  hold   vss   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output driver
xdrive_n dout hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive_p dout hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

.ends sense_amp
