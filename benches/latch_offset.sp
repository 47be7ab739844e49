Latch offset by a trim search

* Finds the input difference INP - INN at which the decision of this mismatch sample
* flips, by bisection to 0.1 mV, in one run: each trial sets the difference by
* alterparam and runs afresh after reset from the precharged state of
* benches/latch_bench.spice, and the run keeps its mismatch across reset. A trial
* reads a one where OUTP ends above OUTN by half the supply. Near the flip the latch
* can take nanoseconds to resolve, most at ss_cold, so a trial that has not resolved
* 4 ns after the clock edge runs again to 16 ns, and fails the run if it is still
* unresolved then. The search starts from 100 mV of each sign, which must decide a
* one and a zero, and prints offset_mv, the middle of the last interval, signed and
* input-referred.
xdut CLK INP INN OUTP OUTN VDD VSS sense_latch
.include "benches/latch_bench.spice"
.include "benches/latch_step.spice"

.control
* Keep the search in variables. Each tran makes a new plot, which hides the vectors of
* the one before.
set supply = "$&supply"
set step = "$&largest_step"
let resolved = 0.5 * $supply
set resolved = "$&resolved"
let short_stop = edge_time + 4e-9
let long_stop = edge_time + 16e-9
set stops = ( "$&short_stop" "$&long_stop" )

set low = -0.1
set high = 0.1
set trials = 0
set ones = 0
set trial = $low
while 1
  * Run one trial, longer where it has not resolved.
  alterparam difference = $trial
  set split = 0
  foreach stop $stops
    reset
    tran $step $stop 0 $step
    let last = length(time) - 1
    let split = v(OUTP)[last] - v(OUTN)[last]
    set split = "$&split"
    if abs($split) ge $resolved
      break
    end
  end
  if abs($split) lt $resolved
    echo "latch_offset: the trial at $trial V did not resolve in 16 ns, OUTP - OUTN = $split V"
    quit 1
  end
  let count = $trials + 1
  set trials = "$&count"

  * Check both ends first, then bisect.
  if $trials eq 1
    if $split gt 0
      echo "latch_offset: the offset lies beyond -100 mV, -100 mV decides a one"
      quit 1
    end
    set trial = $high
    continue
  end
  if $trials eq 2
    if $split lt 0
      echo "latch_offset: the offset lies beyond 100 mV, 100 mV decides a zero"
      quit 1
    end
  else
    if $split gt 0
      set high = $trial
    else
      set low = $trial
    end
  end
  if $high - $low le 1e-4
    break
  end
  let middle = ($low + $high) / 2
  set trial = "$&middle"
end

let offset = ($low + $high) / 2 * 1e3
echo "latch_offset: $trials trials, the decision flips between $low and $high V"
echo "offset_mv = $&offset"
.endc
.end
