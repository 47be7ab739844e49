# Power-up time step tests

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] files.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root moot step.tcl]

# Run a script and return its error message, or "no error".
proc error_of {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# Settings and deck lines.

test step-1.1 {the bench settings and their halving} -body {
    list [moot::step::settings] [moot::step::settings 0.5]
} -result {{largest 1e-8 trtol 0.125} {largest 5e-9 trtol 0.015625}}

test step-1.2 {a scale of 0, above 1 or not a number fails} -body {
    list [error_of {moot::step::settings 0}] [error_of {moot::step::settings 1.5}] [error_of {moot::step::settings half}]
} -result {{a step scale lies above 0 and at most 1, not '0'} {a step scale lies above 0 and at most 1, not '1.5'} {a step scale lies above 0 and at most 1, not 'half'}}

test step-1.3 {the option and tran lines} -body {
    list [moot::step::option_line] [moot::step::option_line 0.5 seed=3] [moot::step::tran_line 1n {$stop}] [moot::step::tran_line 1n 2e-06 0.5]
} -result {{.option method=gear trtol=0.125 chgtol=1e-12 klu} {.option method=gear trtol=0.015625 chgtol=1e-12 klu seed=3} {tran 1n $stop 0 1e-08} {tran 1n 2e-06 0 5e-09}}

test step-1.6 {a tran line on a longer largest step, as the trend's 100 us power-ups take, and halved} -body {
    list [moot::step::tran_line 1n {$stop} 1 1e-7] [moot::step::tran_line 1n {$stop} 0.5 1e-7]
} -result {{tran 1n $stop 0 1e-07} {tran 1n $stop 0 5e-08}}

test step-1.7 {a largest step of 0 or not a number fails} -body {
    list [error_of {moot::step::tran_line 1n 1e-6 1 0}] [error_of {moot::step::tran_line 1n 1e-6 1 long}]
} -result {{a largest step is a positive time, not '0'} {a largest step is a positive time, not 'long'}}

test step-1.4 {a monitor a cell, gated or not} -body {
    concat [moot::step::monitor_lines {{a q1 qb1}}] [moot::step::monitor_lines {{b x.q x.qb}} gate]
} -result {{bmonitor_a monitor_a 0 v = v(q1) - v(qb1)} {cmonitor_a monitor_a 0 2e-11} {bmonitor_b monitor_b 0 v = (v(x.q) - v(x.qb)) * v(gate)} {cmonitor_b monitor_b 0 2e-11}}

test step-1.5 {a monitored cell without both nodes fails} -body {
    error_of {moot::step::monitor_lines {{a q1}}}
} -result {a monitored cell is {name q qb}, not 'a q1'}

# The growth by hand.
# A difference that grows as exp(t / tau) with tau = 20 ns over a step of 10 ns grows by
# exp(0.5): a growth of 0.5, half the e-folding time. One cell holds still; the rows are
# time, V(VDD), then V(Q) and V(QB) of each cell.

proc grown {factor} {
    list {0 1.0 0.6 0.5 0.8 0.5} [list 1e-8 1.0 [expr {0.5 + 0.1 * $factor}] 0.5 0.8 0.5]
}

test step-2.1 {a growth of exp(0.5) in one step is 0.5} -body {
    format %.6f [dict get [moot::step::growth [grown [expr {exp(0.5)}]]] growth]
} -result 0.500000

test step-2.2 {just past the limit fails and just under it passes} -body {
    list [string match "*growth of 0.501 above 0.50*" [error_of {moot::step::check [moot::step::growth [grown [expr {exp(0.501)}]]] run}]] \
        [format %.3f [moot::step::check [moot::step::growth [grown [expr {exp(0.499)}]]] run]]
} -result {1 0.499}

test step-2.3 {a reversal from 100 mV counts as at least ln 2} -body {
    set result [moot::step::growth {{0 1.0 0.6 0.5} {1e-8 1.0 0.495 0.5}}]
    list [format %.4f [dict get $result growth]] [expr {[dict get $result growth] > log(2)}]
} -result {0.7178 1}

test step-2.4 {the larger of two cells is picked in either order} -body {
    set one {{0 1.0 0.1 0 0.15 0} {1e-8 1.0 0.12 0 0.225 0}}
    set two {{0 1.0 0.15 0 0.1 0} {1e-8 1.0 0.225 0 0.12 0}}
    list [dict get [moot::step::growth $one] cell] [dict get [moot::step::growth $two] cell] \
        [format %.4f [dict get [moot::step::growth $one] growth]] [format %.4f [dict get [moot::step::growth $two] growth]]
} -result {1 0 0.4055 0.4055}

test step-2.5 {the larger of two steps is picked in either order} -body {
    set early {{0 1.0 0.1 0} {1e-8 1.0 0.15 0} {2e-8 1.0 0.18 0}}
    set late {{0 1.0 0.1 0} {1e-8 1.0 0.12 0} {2e-8 1.0 0.18 0}}
    list [dict get [moot::step::growth $early] time] [dict get [moot::step::growth $late] time]
} -result {0 1e-8}

test step-2.6 {steps from under 50 mV and from 90 % of the supply do not count} -body {
    set low {{0 1.0 0.0499 0} {1e-8 1.0 0.5 0}}
    set high {{0 1.0 0.9 0} {1e-8 1.0 -0.9 0}}
    set edge {{0 1.0 0.0500 0} {1e-8 1.0 0.0525 0}}
    list [dict get [moot::step::growth $low] cell] [dict get [moot::step::growth $high] cell] \
        [format %.4f [dict get [moot::step::growth $edge] growth]]
} -result {-1 -1 0.0488}

test step-2.7 {a garbled or short table fails} -body {
    list [error_of {moot::step::growth {{0 1.0 0.1 0}}}] \
        [error_of {moot::step::growth {{0 1.0 0.1 0} {1e-8 1.0 x 0}}}] \
        [error_of {moot::step::growth {{0 1.0 0.1 0} {1e-8 1.0 0.1}}}] \
        [error_of {moot::step::growth {{0 1.0 0.1} {1e-8 1.0 0.1}}}] \
        [error_of {moot::step::growth {}}]
} -result {{a step check needs two time points, not 1} {a time point holds 'x', not a number} {a time point holds 3 values, not 4} {a step check needs time, V(VDD) and pairs of V(Q), V(QB), not 3 columns} {a step check needs two time points, not 0}}

cleanupTests
