* Bitline write driver with keepers

.subckt write_driver bl blb din wen vdd vss

* local data inverter
xinv_n din_n din vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, din settles long before wen
xinv_p din_n din vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for equal edges

* bl pull-down, wen AND NOT din
xen_bl   bl      wen   pull_bl vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stack of two stays stronger than the cell's access device, so bl reaches near 0 V
xdata_bl pull_bl din_n vss     vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as xen_bl

* blb pull-down, wen AND din
xen_blb   blb      wen pull_blb vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as xen_bl
xdata_blb pull_blb din vss      vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as xen_bl

* keepers
xkeep_bl  bl  blb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the high bitline and stays off for a read split
xkeep_blb blb bl  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xkeep_bl

.ends write_driver
