* column_read: reads of rows 0 and 15 of one column, split at sense enable

.include $ROOT/macro/column.sp

* column and strobe supplies, and the bench's own driver supply
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* clock pin through the bench's clock buffer, edges every 20 ns
vclk src_clk 0 pwl(0 0 9.925n 0 10.075n {vdd} 19.925n {vdd} 20.075n 0
+ 29.925n 0 30.075n {vdd} 39.925n {vdd} 40.075n 0
+ 49.925n 0 50.075n {vdd} 59.925n {vdd} 60.075n 0)
xdrv_clk src_clk 0 0 vddb vddb clk sky130_fd_sc_hd__clkbuf_4

* Strobes through the same kit cells as the sequencer's read path, so that
* wl_en, rd_go, pre_n and sa_pre_n keep the macro's relative timing at every corner.
xclock_buffer clk 0 0 vdd vdd clk_buf sky130_fd_sc_hd__clkbuf_16
xearly0 clk_buf 0 0 vdd vdd early0 sky130_fd_sc_hd__dlygate4sd3_1
xearly1 early0 0 0 vdd vdd clk_d sky130_fd_sc_hd__clkdlybuf4s25_1
xlate0 clk_d 0 0 vdd vdd late0 sky130_fd_sc_hd__dlygate4sd3_1
xlate1 late0 0 0 vdd vdd late1 sky130_fd_sc_hd__dlygate4sd3_1
xlate2 late1 0 0 vdd vdd clk_d2 sky130_fd_sc_hd__clkdlybuf4s25_1
xwl_and clk_d vdd 0 0 vdd vdd wl_gate sky130_fd_sc_hd__and2_1
xread_and clk_d vdd 0 0 vdd vdd read_gate sky130_fd_sc_hd__and2_1
xpre_gate clk_buf clk_d2 vdd vdd 0 0 vdd vdd pre_gate sky130_fd_sc_hd__o211a_1
xsense_gate clk_d clk_d2 vdd 0 0 vdd vdd sense_gate sky130_fd_sc_hd__o21a_1
xwl_driver wl_gate 0 0 vdd vdd wl_en sky130_fd_sc_hd__buf_12
xread_driver read_gate 0 0 vdd vdd rd_go sky130_fd_sc_hd__buf_4
xpre_driver pre_gate 0 0 vdd vdd pre_n sky130_fd_sc_hd__buf_16
xsense_driver sense_gate 0 0 vdd vdd sa_pre_n sky130_fd_sc_hd__buf_16

* one-hot lines: row 0, then row 15, then no row for a strobe on equal bitlines
vpd_low src_low 0 0
vpd_first src_first 0 pwl(0 {vdd} 25n {vdd} 25.15n 0)
vpd_second src_second 0 pwl(0 0 25n 0 25.15n {vdd} 45n {vdd} 45.15n 0)
xpd_a0 src_first 0 0 vddb vddb pd_a0 sky130_fd_sc_hd__buf_4
xpd_b0 src_first 0 0 vddb vddb pd_b0 sky130_fd_sc_hd__buf_4
xpd_a3 src_second 0 0 vddb vddb pd_a3 sky130_fd_sc_hd__buf_4
xpd_b3 src_second 0 0 vddb vddb pd_b3 sky130_fd_sc_hd__buf_4
xpd_a1 src_low 0 0 vddb vddb pd_a1 sky130_fd_sc_hd__buf_4
xpd_a2 src_low 0 0 vddb vddb pd_a2 sky130_fd_sc_hd__buf_4
xpd_b1 src_low 0 0 vddb vddb pd_b1 sky130_fd_sc_hd__buf_4
xpd_b2 src_low 0 0 vddb vddb pd_b2 sky130_fd_sc_hd__buf_4

* write data and enable held low through a read
xdin src_low 0 0 vddb vddb din sky130_fd_sc_hd__buf_2
xwen src_low 0 0 vddb vddb wen sky130_fd_sc_hd__buf_2

* Wordline drivers and sense-enable chain from kit cells, so that the column is
* the only own block in the bench. Rows 0 and 15 are driven as the macro's
* decoder drives them: a NAND3 of the one-hot lines and wl_en, then a NOR2 of
* that with se, whose series PMOS pair is the wordline driver and whose se
* input cuts the wordline. The other rows are held low. se comes from rd_go
* through kit delay cells and a driver of the macro's strength (12 um PMOS),
* chosen so that se follows the wordline a little sooner than the macro's
* chain at tt (0.19 ns against 0.22 ns at half swing). Kit cells do not track
* the cell's read current as the macro's chain does, so se comes later than
* the macro's at ss and sf and sooner at fs; macro_read judges the macro's
* own chain on this extracted column.
xnand0 pd_a0 pd_b0 wl_en 0 0 vdd vdd nand0 sky130_fd_sc_hd__nand3_2
xnand15 pd_a3 pd_b3 wl_en 0 0 vdd vdd nand15 sky130_fd_sc_hd__nand3_2
xwl0 nand0 se 0 0 vdd vdd wl0 sky130_fd_sc_hd__nor2_8
xwl15 nand15 se 0 0 vdd vdd wl15 sky130_fd_sc_hd__nor2_8
xwl1 src_low 0 0 vdd vdd wl1 sky130_fd_sc_hd__buf_1
xwl2 src_low 0 0 vdd vdd wl2 sky130_fd_sc_hd__buf_1
xwl3 src_low 0 0 vdd vdd wl3 sky130_fd_sc_hd__buf_1
xwl4 src_low 0 0 vdd vdd wl4 sky130_fd_sc_hd__buf_1
xwl5 src_low 0 0 vdd vdd wl5 sky130_fd_sc_hd__buf_1
xwl6 src_low 0 0 vdd vdd wl6 sky130_fd_sc_hd__buf_1
xwl7 src_low 0 0 vdd vdd wl7 sky130_fd_sc_hd__buf_1
xwl8 src_low 0 0 vdd vdd wl8 sky130_fd_sc_hd__buf_1
xwl9 src_low 0 0 vdd vdd wl9 sky130_fd_sc_hd__buf_1
xwl10 src_low 0 0 vdd vdd wl10 sky130_fd_sc_hd__buf_1
xwl11 src_low 0 0 vdd vdd wl11 sky130_fd_sc_hd__buf_1
xwl12 src_low 0 0 vdd vdd wl12 sky130_fd_sc_hd__buf_1
xwl13 src_low 0 0 vdd vdd wl13 sky130_fd_sc_hd__buf_1
xwl14 src_low 0 0 vdd vdd wl14 sky130_fd_sc_hd__buf_1
xse_delay0 rd_go 0 0 vdd vdd se_d0 sky130_fd_sc_hd__dlygate4sd1_1
xse_delay1 se_d0 0 0 vdd vdd se_d1 sky130_fd_sc_hd__buf_1
xse_driver se_d1 0 0 vdd vdd se sky130_fd_sc_hd__buf_12

* column under test, array supply awake at vdd
xcol wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n sa_pre_n se din wen dout vdd vdd 0 column

* dout load, a kit flip-flop input
xload 0 dout 0 0 vddb vddb load_q sky130_fd_sc_hd__dfxtp_1

* The other fifteen columns of the macro load the shared lines with their
* gates, drawn here as kit devices with source and drain tied, and with the
* wire that the drawn column extracts for each line (1.59 fF of wordline,
* 1.15 fF of se, 1.11 fF of pre_n and 1.87 fF of sa_pre_n a column). In a
* selected row one access device of each cell has its source at 0 V and the
* other at the array supply.
xload_wl0_on 0 wl0 0 0 sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=12.88 ps=12.88
xload_wl0_off vdd wl0 vdd 0 sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=12.88 ps=12.88
xload_wl15_on 0 wl15 0 0 sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=12.88 ps=12.88
xload_wl15_off vdd wl15 vdd 0 sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=12.88 ps=12.88
xload_se 0 se 0 0 sky130_fd_pr__nfet_01v8 w=22.5 l=0.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
xload_pre vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=42.6 l=0.15 ad=12.354 as=12.354 pd=85.78 ps=85.78
xload_sa_pre vdd sa_pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=75.6 l=0.15 ad=21.924 as=21.924 pd=152.78 ps=152.78
* The other fourteen rows of the decoder load se with their wordline cut
* devices (6 um PMOS and 1 um NMOS a row) and wl_en with their NAND3
* inputs (1.68 um PMOS and 2 um NMOS a row).
xload_se_rows_p vdd se vdd vdd sky130_fd_pr__pfet_01v8 w=84 l=0.15 ad=24.36 as=24.36 pd=168.58 ps=168.58
xload_se_rows_n 0 se 0 0 sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
xload_wl_en_p vdd wl_en vdd vdd sky130_fd_pr__pfet_01v8 w=23.52 l=0.15 ad=6.8208 as=6.8208 pd=47.62 ps=47.62
xload_wl_en_n 0 wl_en 0 0 sky130_fd_pr__nfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
cwire_wl0 wl0 0 23.8f
cwire_wl15 wl15 0 23.8f
cwire_se se 0 17.3f
cwire_pre pre_n 0 16.7f
cwire_sa_pre sa_pre_n 0 28.1f
cwire_wl_en wl_en 0 6.4f

* even rows hold a 1 and odd rows a 0, so the reads of rows 0 and 15
* discharge each bitline once
.ic v(xcol.q0)={vdd*1} v(xcol.q1)={vdd*0} v(xcol.q2)={vdd*1} v(xcol.q3)={vdd*0} v(xcol.q4)={vdd*1} v(xcol.q5)={vdd*0} v(xcol.q6)={vdd*1} v(xcol.q7)={vdd*0} v(xcol.q8)={vdd*1} v(xcol.q9)={vdd*0} v(xcol.q10)={vdd*1} v(xcol.q11)={vdd*0} v(xcol.q12)={vdd*1} v(xcol.q13)={vdd*0} v(xcol.q14)={vdd*1} v(xcol.q15)={vdd*0}

.control
save v(vdd) v(clk) v(se) v(xcol.xsa.out) v(xcol.xsa.out_b) v(wl0) v(wl15) v(xcol.bl) v(xcol.blb) v(dout)
tran 10p 70n 0 50p
let supply = v(vdd)[0]
let half = supply / 2

* split at se, both reads
meas tran bl_first find v(xcol.bl) when v(se)=$&half rise=1
meas tran blb_first find v(xcol.blb) when v(se)=$&half rise=1
meas tran bl_second find v(xcol.bl) when v(se)=$&half rise=2
meas tran blb_second find v(xcol.blb) when v(se)=$&half rise=2
let split_first_mv = (bl_first - blb_first) * 1000
let split_second_mv = (blb_second - bl_second) * 1000
let split_mv = min(split_first_mv, split_second_mv)

* wordline to se, at half swing
meas tran wl_first when v(wl0)=$&half rise=1
meas tran se_first when v(se)=$&half rise=1
let wl_to_se_ns = (se_first - wl_first) * 1e9

* read data before each next edge
meas tran dout_first find v(dout) at=29n
meas tran dout_second find v(dout) at=49n
let errors = (dout_first lt 0.9 * supply) + (dout_second gt 0.1 * supply)

* Kickback on equal bitlines: se fires with no row selected. The change of
* the bitline difference up to the latch decision is the part that the
* decision sees; the change over the next nanosecond includes what the
* resolved latch couples back.
meas tran se_dry when v(se)=$&half rise=3
meas tran bl_dry find v(xcol.bl) when v(se)=$&half rise=3
meas tran blb_dry find v(xcol.blb) when v(se)=$&half rise=3
let out_low = (v(xcol.xsa.out) + v(xcol.xsa.out_b) - abs(v(xcol.xsa.out) - v(xcol.xsa.out_b))) / 2
meas tran decide_dry when out_low=$&half fall=3
let bitline_difference = v(xcol.bl) - v(xcol.blb)
let kick_start = se_dry
let kick_decide = decide_dry
let kick_stop = se_dry + 1n
meas tran decide_max max bitline_difference from=$&kick_start to=$&kick_decide
meas tran decide_min min bitline_difference from=$&kick_start to=$&kick_decide
meas tran late_max max bitline_difference from=$&kick_start to=$&kick_stop
meas tran late_min min bitline_difference from=$&kick_start to=$&kick_stop
meas tran bl_dip min v(xcol.bl) from=$&kick_start to=$&kick_stop
let offset_before = bl_dry - blb_dry
let kick_diff_mv = max(abs(decide_max - offset_before), abs(decide_min - offset_before)) * 1000
let kick_late_mv = max(abs(late_max - offset_before), abs(late_min - offset_before)) * 1000
let decide_ps = (decide_dry - se_dry) * 1e12
let kick_mv = (bl_dry - bl_dip) * 1000

echo "split_first_mv = $&split_first_mv"
echo "split_second_mv = $&split_second_mv"
echo "split_mv = $&split_mv"
echo "wl_to_se_ns = $&wl_to_se_ns"
echo "errors = $&errors"
echo "kick_mv = $&kick_mv"
echo "kick_diff_mv = $&kick_diff_mv"
echo "kick_late_mv = $&kick_late_mv"
echo "decide_ps = $&decide_ps"
.endc

.end
