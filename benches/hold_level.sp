* Array supply level in retention, header feeding the array

* core supply, and the header's sleep input held high as in sleep
vdd vdd 0 {vdd}
vsleep sleep_source 0 {vdd}
rsleep sleep_source sleep_q 50
xheader vdd vdda sleep_q header

* wordlines low, bitlines held at vdd by the precharge, through the driver resistance
vwl  wl_source  0 0
vbl  bl_source  0 {vdd}
vblb blb_source 0 {vdd}
rwl  wl_source  wl  50
rbl  bl_source  bl  50
rblb blb_source blb 50

* One row of the array, every cell storing 0. The low node is hinted at
* ground and the high node near the level, so that no cell starts at its
* metastable point and draws crowbar current from vdda.
.subckt hold_row bl blb wl vdda vss
xc0  bl blb wl q0  qb0  vdda vss bitcell
xc1  bl blb wl q1  qb1  vdda vss bitcell
xc2  bl blb wl q2  qb2  vdda vss bitcell
xc3  bl blb wl q3  qb3  vdda vss bitcell
xc4  bl blb wl q4  qb4  vdda vss bitcell
xc5  bl blb wl q5  qb5  vdda vss bitcell
xc6  bl blb wl q6  qb6  vdda vss bitcell
xc7  bl blb wl q7  qb7  vdda vss bitcell
xc8  bl blb wl q8  qb8  vdda vss bitcell
xc9  bl blb wl q9  qb9  vdda vss bitcell
xc10 bl blb wl q10 qb10 vdda vss bitcell
xc11 bl blb wl q11 qb11 vdda vss bitcell
xc12 bl blb wl q12 qb12 vdda vss bitcell
xc13 bl blb wl q13 qb13 vdda vss bitcell
xc14 bl blb wl q14 qb14 vdda vss bitcell
xc15 bl blb wl q15 qb15 vdda vss bitcell
.nodeset v(q0)=0 v(qb0)={0.6*vdd} v(q1)=0 v(qb1)={0.6*vdd} v(q2)=0 v(qb2)={0.6*vdd}
.nodeset v(q3)=0 v(qb3)={0.6*vdd} v(q4)=0 v(qb4)={0.6*vdd} v(q5)=0 v(qb5)={0.6*vdd}
.nodeset v(q6)=0 v(qb6)={0.6*vdd} v(q7)=0 v(qb7)={0.6*vdd} v(q8)=0 v(qb8)={0.6*vdd}
.nodeset v(q9)=0 v(qb9)={0.6*vdd} v(q10)=0 v(qb10)={0.6*vdd} v(q11)=0 v(qb11)={0.6*vdd}
.nodeset v(q12)=0 v(qb12)={0.6*vdd} v(q13)=0 v(qb13)={0.6*vdd} v(q14)=0 v(qb14)={0.6*vdd}
.nodeset v(q15)=0 v(qb15)={0.6*vdd}
.ends hold_row

* the 256 cells of the array on the header
xrow0  bl blb wl vdda 0 hold_row
xrow1  bl blb wl vdda 0 hold_row
xrow2  bl blb wl vdda 0 hold_row
xrow3  bl blb wl vdda 0 hold_row
xrow4  bl blb wl vdda 0 hold_row
xrow5  bl blb wl vdda 0 hold_row
xrow6  bl blb wl vdda 0 hold_row
xrow7  bl blb wl vdda 0 hold_row
xrow8  bl blb wl vdda 0 hold_row
xrow9  bl blb wl vdda 0 hold_row
xrow10 bl blb wl vdda 0 hold_row
xrow11 bl blb wl vdda 0 hold_row
xrow12 bl blb wl vdda 0 hold_row
xrow13 bl blb wl vdda 0 hold_row
xrow14 bl blb wl vdda 0 hold_row
xrow15 bl blb wl vdda 0 hold_row

.control
op
let level = v(vdda)
let iret_na = -i(vdd) * 1e9

* write both nodes of every cell for the check of their states
set nodes = ( )
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    set nodes = ( $nodes xrow{$row}.q{$bit} xrow{$row}.qb{$bit} )
  end
end
set wr_singlescale
set wr_vecnames
wrdata array_cells.txt $nodes
echo "level_v = $&level"
echo "iret_na = $&iret_na"
rusage everything
.endc

.end
