* Bitcell write margin

* supply and wordline
vdda vdda 0 {vdd}
vwl  wl_source 0 {vdd}
rwl  wl_source wl 50

* ramp bl down first, then blb, each over 40 ns through the driver resistance
vbl  bl_source  0 pwl(0 {vdd} 2n {vdd} 42n 0 44n 0 45n {vdd} 100n {vdd})
vblb blb_source 0 pwl(0 {vdd} 50n {vdd} 90n 0 92n 0 93n {vdd} 100n {vdd})
rbl  bl_source  bl  50
rblb blb_source blb 50

* column bitline estimate
cbl  bl  0 35f
cblb blb 0 35f

xcell bl blb wl q qb vdda 0 bitcell

* start from q = 1
.ic v(q)={vdd} v(qb)=0

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* ramp slowly so that each flip is quasi-static
tran 20p 95n 0 20p
wrdata write_ramp.txt v(bl) v(blb) v(q) v(qb)
echo "ramps written"
quit
.endc

.end
