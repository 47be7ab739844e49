Latch decision at 50 mV of each sign

* Decides twice, with INP 50 mV above INN and then 50 mV below, each decision a fresh
* run after reset from the precharged state of benches/latch_bench.spice. A decision
* is right when, 2 ns after the clock edge, the output of its sign stands above 90 %
* of the supply and the other below 10 %. Prints errors, the wrong decisions of the
* two, and time_ps, from the clock edge at 50 % to the rising output at 90 % of the
* supply, the slower of the two signs. A wrong or unfinished decision leaves time_ps
* unprinted.
xdut CLK INP INN OUTP OUTN VDD VSS sense_latch
.include "benches/latch_bench.spice"
.include "benches/latch_step.spice"

.control
* Keep the tally in variables. Each tran makes a new plot, which hides the vectors of
* the one before.
set supply = "$&supply"
set step = "$&largest_step"
let stop = edge_time + 2e-9
set stop = "$&stop"
let half = $supply / 2
let high = 0.9 * $supply
let low = 0.1 * $supply
set half = "$&half"
set high = "$&high"
set low = "$&low"
set errors = 0
set slowest = 0

foreach difference 0.05 -0.05
  alterparam difference = $difference
  reset
  tran $step $stop 0 $step
  let last = length(time) - 1
  let final_p = v(OUTP)[last]
  let final_n = v(OUTN)[last]
  if $difference gt 0
    let right = (final_p gt $high) and (final_n lt $low)
  else
    let right = (final_n gt $high) and (final_p lt $low)
  end
  if right
    meas tran clock_t when v(CLK)=$half rise=1
    if $difference gt 0
      meas tran output_t when v(OUTP)=$high rise=1
    else
      meas tran output_t when v(OUTN)=$high rise=1
    end
    let decision_ps = (output_t - clock_t) * 1e12
    echo "latch_decide: difference $difference V, OUTP $&final_p V, OUTN $&final_n V, $&decision_ps ps"
    if decision_ps gt $slowest
      set slowest = "$&decision_ps"
    end
  else
    echo "latch_decide: difference $difference V, wrong or unfinished, OUTP $&final_p V, OUTN $&final_n V"
    let count = $errors + 1
    set errors = "$&count"
    set failed = 1
  end
end

echo "errors = $errors"
if $?failed
  echo "latch_decide: time_ps is not printed, a decision failed"
else
  echo "time_ps = $slowest"
end
.endc
.end
