* Bitcell hold butterfly at the retention level

* array supply held at the level that hold_level.sp finds for this corner
* and draw, with the header asleep on it
vdd vdd 0 {vdd}
vdda vdda 0 {level}
vsleep sleep_source 0 {vdd}
rsleep sleep_source sleep_q 50
xheader vdd vdda sleep_q header

* wordline low, bitlines held at vdd by the precharge, through the driver resistance
vwl  wl_source  0 0
vbl  bl_source  0 {vdd}
vblb blb_source 0 {vdd}
rwl  wl_source  wl  50
rbl  bl_source  bl  50
rblb blb_source blb 50

* The header comes first here as in hold_level.sp. Each kit device draws
* its mismatch in the order of the deck, so this cell then takes the draw
* of that array's first cell, which is part of the level.
xcell bl blb wl q qb vdda 0 bitcell

* forcing paths, one closed at a time
rforce_q  q  force_q  1
rforce_qb qb force_qb 1e12
vforce_q  force_q  0 0
vforce_qb force_qb 0 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* find the sweep end from the array supply
op
let vtop = v(vdda)
set vmax = $&vtop
echo "sweep 0 to $vmax V"

* force q, read qb
dc vforce_q 0 $vmax 1m
wrdata butterfly_q.txt v(q) v(qb)

* force qb, read q
alter rforce_q  1e12
alter rforce_qb 1
dc vforce_qb 0 $vmax 1m
wrdata butterfly_qb.txt v(q) v(qb)
echo "curves written"
quit
.endc

.end
