Bitcell butterfly

* Force one storage node through its port with a DC sweep and read the other,
* in hold (word line off) and in read (word line on), both bit lines at the supply.
* One cell serves all four sweeps, since a second cell would draw its own mismatch.
* ngspice cannot remove a source, so each node is forced through a resistor
* that is switched between 1 mOhm (forced) and 1e15 Ohm (free).
xdut BL BLB WL Q QB VDD VSS puf_cell

vsupply VDD 0 {vdd}
vss VSS 0 0
vbl BL 0 {vdd}
vblb BLB 0 {vdd}
vwl WL 0 0
vforce_q force_q 0 0
vforce_qb force_qb 0 0
rforce_q force_q Q 1m
rforce_qb force_qb QB 1e15

.control
* Read the supply and set a step of VDD / 900.
* Each sweep stops half a step past the supply, because a step printed to a few
* digits can add up to just over the supply and drop the last point.
op
let supply_v = v(vdd)
let step_v = supply_v / 900
let stop_v = supply_v + step_v / 2
set supply = "$&supply_v"
set step = "$&step_v"
set stop = "$&stop_v"
echo "supply_v = $supply"

* Each file holds the forced node in its first column and the other node in its second.
* Hold, force Q.
alter vwl dc = 0
alter rforce_q = 1m
alter rforce_qb = 1e15
dc vforce_q 0 $stop $step
let forced = v(q)
let other = v(qb)
setscale forced
wrdata hold_q.txt other

* Hold, force QB.
alter rforce_q = 1e15
alter rforce_qb = 1m
dc vforce_qb 0 $stop $step
let forced = v(qb)
let other = v(q)
setscale forced
wrdata hold_qb.txt other

* Read, force QB.
alter vwl dc = $supply
dc vforce_qb 0 $stop $step
let forced = v(qb)
let other = v(q)
setscale forced
wrdata read_qb.txt other

* Read, force Q.
alter rforce_q = 1m
alter rforce_qb = 1e15
dc vforce_q 0 $stop $step
let forced = v(q)
let other = v(qb)
setscale forced
wrdata read_q.txt other
.endc
.end
