* Row decoder and wordline drivers

* One row: NAND3 of wl_en and one line of each predecode group, then the driver
.subckt decoder_row pa pb wl_en se wl vdd vss

* NAND3
xnand_pen nand wl_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ wl_en falls last, so its pull-up turns the driver off at the end of a write; sixteen rows load wl_en, so it stays small
xnand_pa  nand pa    vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, pd lines settle before wl_en
xnand_pb  nand pb    vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, pd lines settle before wl_en
xnand_nen nand wl_en s1  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the predecode devices' width, to halve wl_en's gate load; the stack still turns the driver on within the wl_margin
xnand_na  s1   pa    s2  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um keeps the stack fast at sf, and the pd lines switch only with the address
xnand_nb  s2   pb    vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the device above

* Wordline driver, cut by se on a read
xdrv_pse wl_s se   vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series cut device at half the driver's width: the pair acts as 2 um, so the wordline rises slower and se cuts it on a smaller split, and se's load from sixteen rows halves
xdrv_p   wl   nand wl_s vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ the drawn wordline carries about 25 fF of wire and 32 access gates; 6 um keeps the write's wordline rise short with the cut device in series
xdrv_n   wl   nand vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds an unselected wordline low against bitline coupling
xdrv_nse wl   se   vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the selected wordline down within about 100 ps of se
.ends decoder_row

.subckt row_decoder pd_a0 pd_a1 pd_a2 pd_a3 pd_b0 pd_b1 pd_b2 pd_b3 wl_en se
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss

* Rows, row = 4 b + a
xrow0  pd_a0 pd_b0 wl_en se wl0  vdd vss decoder_row
xrow1  pd_a1 pd_b0 wl_en se wl1  vdd vss decoder_row
xrow2  pd_a2 pd_b0 wl_en se wl2  vdd vss decoder_row
xrow3  pd_a3 pd_b0 wl_en se wl3  vdd vss decoder_row
xrow4  pd_a0 pd_b1 wl_en se wl4  vdd vss decoder_row
xrow5  pd_a1 pd_b1 wl_en se wl5  vdd vss decoder_row
xrow6  pd_a2 pd_b1 wl_en se wl6  vdd vss decoder_row
xrow7  pd_a3 pd_b1 wl_en se wl7  vdd vss decoder_row
xrow8  pd_a0 pd_b2 wl_en se wl8  vdd vss decoder_row
xrow9  pd_a1 pd_b2 wl_en se wl9  vdd vss decoder_row
xrow10 pd_a2 pd_b2 wl_en se wl10 vdd vss decoder_row
xrow11 pd_a3 pd_b2 wl_en se wl11 vdd vss decoder_row
xrow12 pd_a0 pd_b3 wl_en se wl12 vdd vss decoder_row
xrow13 pd_a1 pd_b3 wl_en se wl13 vdd vss decoder_row
xrow14 pd_a2 pd_b3 wl_en se wl14 vdd vss decoder_row
xrow15 pd_a3 pd_b3 wl_en se wl15 vdd vss decoder_row
.ends row_decoder
