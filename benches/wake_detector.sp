* Wake detector: sleep current, response, trip level and the cell's read margin there

* Asleep until 50 ns (sense low, vdda 0.7 V below vdd), then a wake with vdda
* back in 3 ns, asleep again from 200 ns, and from 400 ns a slow vdda ramp of
* 0.35 mV/ns with sense high, which finds the trip.
.param low = {vdd - 0.7}

* supplies: detector core, array supply through the switch's resistance, bench logic
vdd vdd 0 {vdd}
vdda_source vdda_source 0 pwl(0 {low} 50n {low} 53n {vdd} 200n {vdd} 210n {low} 400n {low} 2400n {vdd})
rswitch vdda_source vdda 100
vddb vddb 0 {vdd}

* sense from a kit gate, as the sequencer drives it; ok loaded by a kit gate input
vsense_in sense_in 0 pwl(0 {vdd} 50n {vdd} 50.15n 0 200n 0 200.15n {vdd} 300n {vdd} 300.15n 0)
xsense sense_in 0 0 vddb vddb sense sky130_fd_sc_hd__inv_1
xdet vdd vdda sense ok 0 wake_detector
xload ok 0 0 vddb vddb load sky130_fd_sc_hd__inv_1

* cell at the trip level, wordline and bitlines at vdd through the driver resistance
vcell cell_supply 0 {vdd}
vwl wl_source 0 {vdd}
vbl bl_source 0 {vdd}
vblb blb_source 0 {vdd}
rwl wl_source wl 50
rbl bl_source bl 50
rblb blb_source blb 50
xcell bl blb wl q qb cell_supply 0 bitcell
rforce_q q force_q 1
rforce_qb qb force_qb 1e12
vforce_q force_q 0 0
vforce_qb force_qb 0 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

tran 10p 2500n 0 2n
meas tran vdd_level find v(vdd) at=1n
let half = vdd_level / 2

* detector current asleep, from vdd and vdda
* Currents are averaged, because the supply currents ring from one
* trapezoidal step to the next after an edge.
meas tran core_sleep avg i(vdd) from=10n to=45n
meas tran array_sleep avg i(vdda_source) from=10n to=45n
let sleep_na = -(core_sleep + array_sleep) * 1e9
echo "sleep_na = $&sleep_na"

* wake: sense rising to ok, and the current once ok is up
meas tran t_sense when v(sense)=half rise=1
meas tran t_ok when v(ok)=half rise=1
let respond_ns = (t_ok - t_sense) * 1e9
echo "respond_ns = $&respond_ns"
meas tran core_on avg i(vdd) from=100n to=190n
meas tran array_on avg i(vdda_source) from=100n to=190n
let enabled_ua = -(core_on + array_on) * 1e6
echo "enabled_ua = $&enabled_ua"

* ok back low once sense falls, then the trip on the slow ramp
meas tran ok_asleep find v(ok) at=390n
let ok_asleep_mv = ok_asleep * 1e3
echo "ok_asleep_mv = $&ok_asleep_mv"
meas tran t_trip when v(ok)=half rise=2
meas tran trip_level find v(vdda) at=t_trip
let trip_gap_mv = (vdd_level - trip_level) * 1e3
let trip_level_mv = trip_level * 1e3
set trip = $&trip_level
echo "trip_gap_mv = $&trip_gap_mv"
echo "trip_level_mv = $&trip_level_mv"
setplot const

* read butterfly of the cell at the trip level
alter vcell dc = $trip
dc vforce_q 0 $trip 2m
wrdata butterfly_q.txt v(q) v(qb)
alter rforce_q 1e12
alter rforce_qb 1
dc vforce_qb 0 $trip 2m
wrdata butterfly_qb.txt v(q) v(qb)
echo "curves written"
.endc

.end
