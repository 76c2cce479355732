* sa_offset: sense-amplifier input offset by bisection

* The bisection resolves tens of microvolts, so the tolerance is tighter than the default
.option reltol=1e-4

.param dv=0.06
.param drop_bl={max(-dv, 0)}
.param drop_blb={max(dv, 0)}

vsupply vdd 0 {vdd}

* bitlines split from the precharge level through a cell-like source
vsplit_bl  split_bl  0 pwl(0 {vdd} 1n {vdd} 1.3n {vdd - drop_bl})
vsplit_blb split_blb 0 pwl(0 {vdd} 1n {vdd} 1.3n {vdd - drop_blb})
rsplit_bl  split_bl  bl  5k
rsplit_blb split_blb blb 5k
cbl  bl  0 35f
cblb blb 0 35f

* latch released with the split, fired once it has settled, then precharged again
* se stays high for 2.5 ns, far longer than in the macro, so that a probe a few
* microvolts from the offset still resolves before the latch is read.
vpre_in pre_in 0 pwl(0 0 1n 0 1.1n {vdd} 5.5n {vdd} 5.6n 0)
vse_in  se_in  0 pwl(0 0 2.5n 0 2.6n {vdd} 5n {vdd} 5.1n 0)
xbuf_pre pre_in 0 0 vdd vdd sa_pre_n sky130_fd_sc_hd__buf_2
xbuf_se  se_in  0 0 vdd vdd se       sky130_fd_sc_hd__buf_2

xsa bl blb se sa_pre_n dout vdd 0 sense_amp

* dout load, a flop input and the wire to the macro edge
xload 0 dout 0 0 vdd vdd load_q sky130_fd_sc_hd__dfxtp_1
cwire dout 0 4f

* start the hold latch at dout low
.ic v(xsa.hold)=0 v(xsa.hold_b)={vdd}

.control
set lo = -0.06
set hi = 0.06
set read_at = 4.5n
set held_at = 6.5n

* try both ends of the range, then halve it ten times
* Each probe sits 10 uV above the midpoint so that a mismatch-free latch is
* never fired at exactly zero, where it cannot decide.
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
  tran 5p $held_at 0 5p

  * read the latch late in se and dout after the next precharge
  linearize v(vdd) v(xsa.out) v(xsa.out_b) v(dout)
  let read_index = floor($read_at / 5p + 0.5)
  let held_index = floor($held_at / 5p + 0.5)
  let supply = v(vdd)[read_index]
  let out = v(xsa.out)[read_index]
  let out_b = v(xsa.out_b)[read_index]
  let data = v(dout)[read_index]
  let held = v(dout)[held_index]
  let out_pre = v(xsa.out)[held_index]
  let out_b_pre = v(xsa.out_b)[held_index]

  * refuse any trial short of a full-swing decision held through precharge
  let bad = 0
  if abs(out - out_b) lt 0.9 * supply
    echo "Error: latch not resolved at dv = $trial V"
    let bad = 1
  end
  if data gt 0.1 * supply and data lt 0.9 * supply
    echo "Error: dout not at a rail at dv = $trial V"
    let bad = 1
  end
  if abs(held - data) gt 0.1 * supply
    echo "Error: dout lost through precharge at dv = $trial V"
    let bad = 1
  end
  if out_pre lt 0.9 * supply or out_b_pre lt 0.9 * supply
    echo "Error: latch not precharged at dv = $trial V"
    let bad = 1
  end
  let decision = data gt 0.5 * supply
  let latched = out_b gt out
  if decision ne latched
    echo "Error: dout disagrees with the latch at dv = $trial V"
    let bad = 1
  end
  if bad gt 0
    quit 1
  end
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
