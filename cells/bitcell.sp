* 6T bitcell

.subckt bitcell bl blb wl q qb vdda vss

* pull-downs
xpd_q  q  qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the access width, holds the read low level far below the trip point
xpd_qb qb q  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the access width, holds the read low level far below the trip point

* access devices
xpg_q  bl  wl q  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width keeps the cell ratio at 2, still gives the read current
xpg_qb blb wl qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width keeps the cell ratio at 2, still gives the read current

* pull-ups
xpu_q  q  qb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum hvt, loses to the access device on a write and cuts retention leakage
xpu_qb qb q  vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum hvt, loses to the access device on a write and cuts retention leakage

.ends bitcell
