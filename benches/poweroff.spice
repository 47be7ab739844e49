* Bitcell power-off and discharge

* Power the cell up from 0 V, write one state, switch the supply off and hold it at VSS,
* pulse the word line with both bit lines at VSS, wait 1 us, and power the cell up again.
* The short wait shows that the pulse alone erases the written state. A long wait would
* hide a missing pulse at tt and ff_hot, where leakage clears the state within 1 ms.
* The deck runs twice, writing 0 and then 1, so that one run writes against the fingerprint.
* Run it with mismatch samples. The schematic cell without mismatch has no fingerprint of its
* own, only one that rounding picks, so the deck stops with an error when mismatch is off.
xdut BL BLB WL Q QB VDD VSS puf_cell

.param supply = {vdd}
.param wait = 1e-6
.param ramp_start = {24.3e-6 + wait}

* Lower gmin far below the cell's leakage. ngspice puts gmin across every junction, and its
* default of 1e-12 S drains a storage node of about 2 fF in milliseconds. The tolerances
* follow charges of attocoulombs. Word line edges of 10 ns, or an abstol of 1e-18 A, stopped
* some runs at an edge with a timestep too small. An abstol of 1e-16 A moves the leftover by
* less than 0.3 %.
.option gmin=1e-18 abstol=1e-16 chgtol=1e-20 vntol=1e-9 reltol=1e-4 method=gear

* Ramp the supply in 10 us, switch it off in 1 us at 22 us, ramp it again after the wait.
* The source holds VDD at VSS while it is off, as a power switch that pulls the rail down.
vsupply VDD 0 pwl(0 0 10u {supply} 22u {supply} 23u 0 {ramp_start} 0 {ramp_start + 10e-6} {supply})
vss VSS 0 0

* Keep both bit lines on VDD, so at VSS while the supply is off, except in the write window.
vdata data 0 0
vwindow window 0 pwl(0 0 16u 0 16.1u 1 20u 1 20.1u 0)
* Drive them through 100 Ohm, as a driver would. Ideal sources alone stopped a run at the
* end of a write with a timestep too small.
bbl BL_drive 0 V = v(VDD) * (1 - v(window) * (1 - v(data)))
bblb BLB_drive 0 V = v(VDD) * (1 - v(window) * v(data))
rbl BL_drive BL 100
rblb BLB_drive BLB 100

* Write at 17 us. Discharge at 24 us for 100 ns, from a word line supply that stays on.
vwl WL 0 pwl(0 0 17u 0 17.1u {supply} 19u {supply} 19.1u 0 24u 0 24.1u {supply} 24.2u {supply} 24.3u 0)

* Force time points every 20 ns through both ramps. With its largest step at a thousandth of
* the wait, ngspice would otherwise step across the decision and return a wrong state.
vtick_first tick_first 0 pulse(0 1 0 1n 1n 9n 20n 750)
vtick_second tick_second 0 pulse(0 1 {ramp_start} 1n 1n 9n 20n 750)

* Carry the supply and the wait into the control block as node voltages. The kit's deck
* puts its mismatch switch on mismatch_node.
vlevel level_node 0 {supply}
vwait wait_node 0 {wait}

.control
set num_threads=1

* Read the supply and the wait, and refuse a run without mismatch.
op
if v(mismatch_node) eq 0
  echo "poweroff: mismatch is off, run with mismatch samples"
  quit 1
end
let supply_v = v(level_node)
let wait_s = v(wait_node)
let stop_s = 24.3e-6 + wait_s + 20e-6
let step_max = max(wait_s / 1000, 10e-9)
set supply = "$&supply_v"
set stop = "$&stop_s"
set step = "$&step_max"
echo "supply_v = $supply"

* Run once for each written state.
foreach written 0 1
  alter vdata dc = $written
  tran 10n $stop 0 $step

  * Stop when the run ended early.
  let last_t = time[length(time) - 1]
  if last_t lt 0.999 * $stop
    echo "poweroff: the run with $written written stopped at $&last_t s"
    quit 1
  end

  * Read the fingerprint of the first power-up.
  meas tran first_q find v(q) at=15u
  meas tran first_qb find v(qb) at=15u
  let balance = abs(first_q - first_qb)
  if balance lt 0.5 * $supply
    echo "poweroff: the first power-up did not resolve, run with mismatch samples"
    quit 1
  end
  let fingerprint = first_q gt first_qb

  * Check the write.
  meas tran written_q find v(q) at=21u
  let wrote = written_q gt 0.5 * $supply
  if wrote ne $written
    echo "poweroff: the write of $written failed"
    quit 1
  end

  * Read both nodes at the start of the second ramp.
  meas tran ramp_t when v(tick_second)=0.5 rise=1
  let start_t = ramp_t - 0.5e-9
  set start = "$&start_t"
  meas tran start_q find v(q) at=$start
  meas tran start_qb find v(qb) at=$start

  * Read the state once the second ramp has ended.
  let end_t = start_t + 19e-6
  set end = "$&end_t"
  meas tran end_q find v(q) at=$end
  meas tran end_qb find v(qb) at=$end
  let state = end_q gt end_qb
  if abs(end_q - end_qb) lt 0.5 * $supply
    echo "poweroff: the second power-up did not resolve"
    quit 1
  end

  let left_mv = max(abs(start_q), abs(start_qb)) * 1e3
  let left_diff = start_q - start_qb
  set fingerprint_$written = "$&fingerprint"
  set state_$written = "$&state"
  set left_mv_$written = "$&left_mv"
  set left_diff_$written = "$&left_diff"
  echo "written $written: fingerprint $&fingerprint, state after the off time $&state, V(Q) $&start_q V, V(QB) $&start_qb V at the ramp start"
end

* Both runs draw the same cell, so their first power-ups must agree.
if $fingerprint_0 ne $fingerprint_1
  echo "poweroff: the two first power-ups disagree"
  quit 1
end

* Restored means that each run came back in the state written before it.
let restored = ($state_0 eq 0) and ($state_1 eq 1)
let changed = ($state_0 ne $fingerprint_0) or ($state_1 ne $fingerprint_0)
let residual = max($left_mv_0, $left_mv_1)
let memory = abs($left_diff_0 - $left_diff_1) * 1e6
echo "fingerprint = $fingerprint_0"
echo "restored = $&restored"
echo "changed = $&changed"
echo "residual_mv = $&residual"
echo "memory_uv = $&memory"
.endc
