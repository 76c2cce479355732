* Isolated-input latch sense amplifier

.subckt sense_amp bl blb se sa_pre_n dout vdd vss

* input pair
xin_bl  int   bl  comm vss sky130_fd_pr__nfet_01v8 w=6.4 l=0.25 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ 1.6 um2 is the most area the 15 fF bitline load allows, short and wide for a low overdrive
xin_blb int_b blb comm vss sky130_fd_pr__nfet_01v8 w=6.4 l=0.25 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ matches xin_bl

* tail
xtail comm se vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ long channel limits the current, so comm stays up and the pair gains over the latch mismatch

* cross-coupled latch
xlatch_n   out   out_b int   vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 0.9 um2 against mismatch, minimum length so it still regenerates fast
xlatch_n_b out_b out   int_b vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches xlatch_n
xlatch_p   out   out_b vdd   vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum length for regeneration speed, conducts only after the split has grown
xlatch_p_b out_b out   vdd   vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xlatch_p

* latch precharge
xpre       out   sa_pre_n vdd   vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ restores the wider latch drains in a 0.5 ns precharge at ss, so no decision carries over
xpre_b     out_b sa_pre_n vdd   vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ matches xpre
xpre_int   int   sa_pre_n vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores the larger int node within 0.5 ns at ss, so no decision carries over
xpre_int_b int_b sa_pre_n vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches xpre_int

* Buffer the latch nodes so that the hold latch state never loads one side more.
xset_n   set   out   vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ strong pull-down puts the threshold low, below the common dip
xset_p   set   out   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps the threshold low
xreset_n reset out_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches xset_n
xreset_p reset out_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xset_p

* hold latch, hold = nor(reset, hold_b)
xhold_n1  hold   reset  vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, set and reset pull hold down alone
xhold_n2  hold   hold_b vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xhold_p1  hold_m reset  vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair at twice minimum for a fair rising edge
xhold_p2  hold   hold_b hold_m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xhold_p1

* hold latch, hold_b = nor(set, hold)
xholdb_n1 hold_b set    vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xhold_n1
xholdb_n2 hold_b hold   vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xholdb_p1 holdb_m set   vdd     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xhold_p1
xholdb_p2 hold_b hold   holdb_m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xhold_p1

* output driver
xdrive_n dout hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ flop D input and 4 fF of wire in well under 100 ps
xdrive_p dout hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the NMOS for equal edges

.ends sense_amp
