* cell_snm: read butterfly of the bitcell

* read bias
vdda vdda 0 {vdd}
vwl  wl   0 {vdd}
vbl  bl   0 {vdd}
vblb blb  0 {vdd}

xcell bl blb wl q qb vdda 0 bitcell

* forcing paths, one closed at a time
rforce_q  q  force_q  1e-3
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
alter rforce_qb 1e-3
dc vforce_qb 0 $vmax 2m
wrdata butterfly_qb.txt v(q) v(qb)
echo "curves written"
quit
.endc

.end
