* cell_write: static write margin of the bitcell

vdda vdda 0 {vdd}
vwl  wl   0 {vdd}

* bl falls first, then blb, each over 40 ns
vbl  bl  0 pwl(0 {vdd} 2n {vdd} 42n 0 44n 0 45n {vdd} 100n {vdd})
vblb blb 0 pwl(0 {vdd} 50n {vdd} 90n 0 92n 0 93n {vdd} 100n {vdd})

xcell bl blb wl q qb vdda 0 bitcell

* start from q = 1
.ic v(q)={vdd} v(qb)=0

.control
tran 20p 95n 0 50p uic

* flip points, q falling then q rising
meas tran t_q_fall when v(q)=v(qb) cross=1
meas tran t_q_rise when v(q)=v(qb) cross=2
meas tran bl_flip  find v(bl)  at=t_q_fall
meas tran blb_flip find v(blb) at=t_q_rise

* check each flip happened in its own ramp
if t_q_fall > 44e-9
  echo "error: q fell after the bl ramp"
  quit 1
end
if t_q_rise < 50e-9
  echo "error: q rose before the blb ramp"
  quit 1
end

let write_bl_mv = bl_flip * 1000
let write_blb_mv = blb_flip * 1000
let write_mv = min(write_bl_mv, write_blb_mv)
print write_bl_mv write_blb_mv
print write_mv
quit
.endc

.end
