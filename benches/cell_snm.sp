* Bitcell read butterfly

* supply
vdda vdda 0 {vdd}

* wordline and bitlines held high through the driver resistance
vwl  wl_source  0 {vdd}
vbl  bl_source  0 {vdd}
vblb blb_source 0 {vdd}
rwl  wl_source  wl  50
rbl  bl_source  bl  50
rblb blb_source blb 50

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

* find the sweep end from the supply
op
let vtop = v(vdda)
set vmax = $&vtop
echo "sweep 0 to $vmax V"

* force q, read qb
dc vforce_q 0 $vmax 2m
wrdata butterfly_q.txt v(q) v(qb)

* force qb, read q
alter rforce_q  1e12
alter rforce_qb 1
dc vforce_qb 0 $vmax 2m
wrdata butterfly_qb.txt v(q) v(qb)
echo "curves written"

* take the read current at the sweep end, where q sits at its read level
let last = length(v(q)) - 1
let iread_ua = -i(vbl)[last] * 1e6
let vread_mv = v(q)[last] * 1000
print iread_ua vread_mv
quit
.endc

.end
