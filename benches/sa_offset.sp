* sa_offset: input offset of the sense amplifier by bisection

.param dv=0
.param drop_bl={max(-dv, 0)}
.param drop_blb={max(dv, 0)}

vsupply vdd 0 {vdd}

* bitlines, precharged, then split through a cell-like source impedance
vsplit_bl  split_bl  0 pwl(0 {vdd} 0.2n {vdd} 0.5n {vdd - drop_bl})
vsplit_blb split_blb 0 pwl(0 {vdd} 0.2n {vdd} 0.5n {vdd - drop_blb})
rsplit_bl  split_bl  bl  5k
rsplit_blb split_blb blb 5k
cbl  bl  0 35f
cblb blb 0 35f

* sa_pre_n released at 1 ns, se fired at 3 ns, both through kit buffers
vpre_in pre_in 0 pwl(0 0 1n 0 1.1n {vdd})
vse_in  se_in  0 pwl(0 0 3n 0 3.1n {vdd})
xbuf_pre pre_in 0 0 vdd vdd sa_pre_n sky130_fd_sc_hd__buf_2
xbuf_se  se_in  0 0 vdd vdd se       sky130_fd_sc_hd__buf_2

xsa bl blb se sa_pre_n dout vdd 0 sense_amp

* dout load, a flop input and its wire
xload 0 dout 0 0 vdd vdd load_q sky130_fd_sc_hd__dfxtp_1
cwire dout 0 4f

* hold latch starts at dout low
.ic v(xsa.hold)=0 v(xsa.hold_b)={vdd}

.control
set resolve_time = 4n
set lo = -0.06
set hi = 0.06
set steps = 10

* check both ends of the range, then bisect
let step = 0
while step < $steps + 2
  set step = "$&step"
  if step = 0
    set trial = $hi
  else
    if step = 1
      set trial = $lo
    else
      let mid = ($lo + $hi) / 2
      set trial = "$&mid"
    end
  end
  alterparam dv = $trial
  reset
  tran 5p $resolve_time 0 5p
  let last = length(time) - 1
  let supply = v(vdd)[last]
  let out = v(xsa.out)[last]
  let out_b = v(xsa.out_b)[last]
  let data = v(dout)[last]

  * refuse a latch that has not resolved or a dout that disagrees
  if abs(out - out_b) < 0.8 * supply
    echo "Error: latch did not resolve at dv $trial V"
    quit 1
  end
  if data > 0.1 * supply & data < 0.9 * supply
    echo "Error: dout not at a rail at dv $trial V"
    quit 1
  end
  let result = data gt 0.5 * supply
  if result = (out gt out_b)
    echo "Error: dout disagrees with the latch at dv $trial V"
    quit 1
  end
  set result = "$&result"

  * keep the half that holds the flip
  if $step = 0
    if $result = 0
      echo "Error: offset above the search range"
      quit 1
    end
  end
  if $step = 1
    if $result = 1
      echo "Error: offset below the search range"
      quit 1
    end
  end
  if $step > 1
    if $result = 1
      set hi = $trial
    else
      set lo = $trial
    end
  end
  echo "step $step: dv $trial V reads $result"
  destroy all
  let step = $step + 1
end

let offset_mv = ($lo + $hi) / 2 * 1000
print offset_mv
quit
.endc

.end
