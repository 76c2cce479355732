* column_offset: input offset of the sense amplifier on the column's own bitlines

.include $ROOT/macro/column.sp

* The bisection resolves tens of microvolts, so the tolerance is tighter than the default
.option reltol=1e-4

.param dv=0.06

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* precharge off from the start, latch released at 0.5 ns, se through kit delay cells at 1 ns
vpre src_pre 0 {vdd}
vsa_pre src_sa_pre 0 pwl(0 0 0.5n 0 0.6n {vdd})
vrd_go src_rd_go 0 pwl(0 0 1n 0 1.1n {vdd})
vlow src_low 0 0
xpre_driver src_pre 0 0 vddb vddb pre_n sky130_fd_sc_hd__buf_16
xsense_driver src_sa_pre 0 0 vddb vddb sa_pre_n sky130_fd_sc_hd__buf_16
xread_driver src_rd_go 0 0 vddb vddb rd_go sky130_fd_sc_hd__buf_4
xdin src_low 0 0 vddb vddb din sky130_fd_sc_hd__buf_2
xwen src_low 0 0 vddb vddb wen sky130_fd_sc_hd__buf_2

* no row selected, so the bitlines keep the split set at the start; the
* wordlines are held low by kit cells as the decoder's pull-downs hold them
xwl0 src_low 0 0 vdd vdd wl0 sky130_fd_sc_hd__buf_1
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
xwl15 src_low 0 0 vdd vdd wl15 sky130_fd_sc_hd__buf_1

* se through the kit delay cells and driver of column_read, loaded with the
* decoder's sixteen wordline cut devices (6 um PMOS and 1 um NMOS a row)
xse_delay0 rd_go 0 0 vdd vdd se_d0 sky130_fd_sc_hd__dlygate4sd1_1
xse_delay1 se_d0 0 0 vdd vdd se_d1 sky130_fd_sc_hd__buf_1
xse_driver se_d1 0 0 vdd vdd se sky130_fd_sc_hd__buf_12
xload_se_rows_p vdd se vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=0.15 ad=27.84 as=27.84 pd=192.58 ps=192.58
xload_se_rows_n 0 se 0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

xcol wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n sa_pre_n se din wen dout vdd vdd 0 column

* dout load, a kit flip-flop input
xload 0 dout 0 0 vddb vddb load_q sky130_fd_sc_hd__dfxtp_1

* floating bitlines start split by dv, cells in alternating states
.ic v(xcol.bl)={vdd - max(-dv, 0)} v(xcol.blb)={vdd - max(dv, 0)}
.ic v(xcol.q0)={vdd} v(xcol.q1)=0 v(xcol.q2)={vdd} v(xcol.q3)=0 v(xcol.q4)={vdd} v(xcol.q5)=0
.ic v(xcol.q6)={vdd} v(xcol.q7)=0 v(xcol.q8)={vdd} v(xcol.q9)=0 v(xcol.q10)={vdd} v(xcol.q11)=0
.ic v(xcol.q12)={vdd} v(xcol.q13)=0 v(xcol.q14)={vdd} v(xcol.q15)=0

.control
set lo = -0.06
set hi = 0.06

* try both ends, then halve the range ten times, 10 uV off the midpoint
let count = 0
while count lt 12
  set count = "$&count"
  if $count = 0
    set trial = $hi
  end
  if $count = 1
    set trial = $lo
  end
  if $count gt 1
    let mid = ($lo + $hi) / 2 + 10u
    set trial = "$&mid"
  end
  alterparam dv = $trial
  reset
  save v(vdd) v(dout)
  tran 5p 4n 0 20p

  * dout must sit at a rail
  let supply = v(vdd)[0]
  let data = v(dout)[length(v(dout)) - 1]
  if data gt 0.1 * supply and data lt 0.9 * supply
    echo "Error: dout not at a rail at dv = $trial V"
    quit 1
  end
  let decision = data gt 0.5 * supply
  set decision = "$&decision"
  echo "trial $count: dv = $trial V, dout = $decision"

  * both ends must read opposite values
  if $count = 0
    set decision_hi = $decision
  end
  if $count = 1
    if $decision = $decision_hi
      echo "Error: dout = $decision at both ends, offset outside +-60 mV or a stuck output"
      quit 1
    end
  end

  * keep the half that holds the flip
  if $count gt 1
    if $decision = $decision_hi
      set hi = $trial
    else
      set lo = $trial
    end
  end
  destroy all
  let count = $count + 1
end

let offset_mv = ($lo + $hi) / 2 * 1000
echo "offset_mv = $&offset_mv"
quit
.endc

.end
