# Square-law fit tests

package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root moot]
package require moot

# Sample a square-law device: a list of {x id} with x the gate or the drain magnitude.
proc square_law {vth beta lambda sweep fixed} {
    set points {}
    for {set i 0} {$i <= 360} {incr i} {
        set x [expr {$i * 0.005}]
        if {$sweep eq "gate"} {
            set vgs $x
            set vds $fixed
        } else {
            set vgs $fixed
            set vds $x
        }
        lappend points [list $x [moot::model::current [dict create vth $vth beta $beta lambda $lambda] $vgs $vds]]
    }
    return $points
}

# Run a script and return the message of its run error, or "no error".
proc run_error_of {script} {
    if {[catch {uplevel 1 $script} message options]} {
        if {[lrange [dict get $options -errorcode] 0 1] ne {MOOT RUN}} {
            return "not a run error: $message"
        }
        return $message
    }
    return "no error"
}

# A square-law device gives back its own parameters: Vth = 0.5 V, beta = 200 uA/V2,
# lambda = 0.3 /V, with the transfer sweep at 0.9 V and the output sweep at 0.8 V.

test fit-1.1 {lambda of a square-law output sweep} -body {
    format %.6f [moot::fit::lambda [square_law 0.5 2e-4 0.3 drain 0.8] 1.8]
} -result 0.300000

test fit-1.2 {Vth and beta of a square-law transfer sweep} -body {
    lassign [moot::fit::threshold [square_law 0.5 2e-4 0.3 gate 0.9] 0.3 0.9] vth beta
    format "%.4f %.2f" $vth [expr {$beta * 1e6}]
} -result {0.5000 200.00}

test fit-1.3 {a transfer sweep read without lambda gives beta times (1 + lambda Vds)} -body {
    lassign [moot::fit::threshold [square_law 0.5 2e-4 0.3 gate 0.9] 0.0 0.9] vth beta
    format "%.4f %.2f" $vth [expr {$beta * 1e6}]
} -result {0.5000 254.00}

test fit-1.4 {an output sweep of fewer than ten points above half the supply fails} -body {
    run_error_of {moot::fit::lambda [lrange [square_law 0.5 2e-4 0.3 drain 0.8] 0 188] 1.8}
} -result {the output sweep has 9 points above half the supply, fewer than 10}

test fit-1.5 {a transfer sweep that never rises fails} -body {
    set flat [lmap point [square_law 0.5 2e-4 0.3 gate 0.9] {list [lindex $point 0] 1e-6}]
    run_error_of {moot::fit::threshold $flat 0.3 0.9}
} -result {the transfer sweep does not rise}

# Sweep tables from ngspice.

test fit-2.1 {a sweep line with a missing column fails} -setup {
    set path [makeFile "0.0 1e-9 2e-9\n0.005 1e-9\n" short_line.txt]
} -body {
    run_error_of {moot::spice::read_table $path 3}
} -cleanup {
    removeFile short_line.txt
} -match glob -result {*short_line.txt line 2 has 2 columns, not 3}

test fit-2.2 {a sweep line with a word fails} -setup {
    set path [makeFile "0.0 1e-9 nan\n" word_line.txt]
} -body {
    run_error_of {moot::spice::read_table $path 3}
} -cleanup {
    removeFile word_line.txt
} -match glob -result {*word_line.txt line 1 holds 'nan', not a number}

test fit-2.3 {a sweep that ngspice did not write fails} -body {
    run_error_of {moot::spice::read_table [file join [temporaryDirectory] no_sweep.txt] 3}
} -match glob -result {the simulation wrote no *no_sweep.txt}

cleanupTests
