# Single-cell power-up tests

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] files.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root moot]
package require moot
set kit [moot::kits::get ihp-sg13g2]
set netlist [file join $root build sg13g2 netlist puf_cell.spice]

# Run a script and return the message of its error and its code, or "no error".
proc error_of {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [list [lrange [dict get $options -errorcode] 0 1] $message]
    }
    return "no error"
}

# Run a deck in a scratch folder and return the folder.
proc run_deck {name deck} {
    global kit
    set folder [file join [temporaryDirectory] powerup_$name]
    moot::spice::run_all $kit [list [list $folder powerup $deck]] 1
    return $folder
}

# Repeated power-ups.
# Three power-ups of one SG13G2 cell at tt with a +5 mV offset, each a fresh tran after
# reset from the operating point at VDD = 0: each must start below 0.1 mV and end with
# Q high.

test powerup-1.1 {repeated power-ups each start below 0.1 mV and resolve alike} -body {
    set folder [run_deck repeated [moot::powerup::deck $kit tt 27 1.2 $netlist offset 0.005 repeats 3]]
    set results {}
    foreach k {1 2 3} {
        set rows [moot::powerup::read_run [file join $folder powerup_$k.txt]]
        moot::powerup::check_start "power-up $k" $rows
        lappend results [dict get [moot::powerup::window $rows 27] state]
    }
    file delete -force $folder
    return $results
} -result {1 1 1}

# A planted leftover state.
# The test adds an initial condition on Q to a copy of the deck. The operating point at
# the ramp start holds it, as charge left from an earlier power-up would. 0.11 mV must
# fail the start check and 0.09 mV must pass it.

proc leftover_deck {millivolts} {
    global kit netlist
    set lines [split [moot::powerup::deck $kit tt 27 1.2 $netlist offset 0.005] \n]
    set at [lsearch -exact $lines ".control"]
    join [linsert $lines $at ".ic v(Q)=${millivolts}m"] \n
}

test powerup-2.1 {a leftover of 0.11 mV on Q fails the start check} -body {
    set folder [run_deck leftover_high [leftover_deck 0.11]]
    set result [error_of {moot::powerup::check_start "power-up 1" [moot::powerup::read_run [file join $folder powerup_1.txt]]}]
    file delete -force $folder
    return $result
} -match glob -result {{MOOT RUN} {power-up 1 starts with 0.11 mV on a storage node, above the 0.1 mV limit*}}

test powerup-2.2 {a leftover of 0.09 mV on Q passes the start check} -body {
    set folder [run_deck leftover_low [leftover_deck 0.09]]
    set largest [moot::powerup::check_start "power-up 1" [moot::powerup::read_run [file join $folder powerup_1.txt]]]
    file delete -force $folder
    format %.3f [expr {1000 * $largest}]
} -result 0.090

test powerup-2.3 {a leftover on QB counts as one on Q} -body {
    set rows {{0 0 0.00001 -0.00011} {1e-8 0.001 0 0}}
    lindex [error_of {moot::powerup::check_start "power-up" $rows}] 0
} -result {MOOT RUN}

test powerup-2.4 {a run that does not start at time 0 fails} -body {
    error_of {moot::powerup::check_start "power-up" {{1e-9 0 0 0}}}
} -result {{MOOT RUN} {power-up does not start at time 0 but at 1e-9 s}}

test powerup-2.5 {a missing run output fails} -body {
    lindex [error_of {moot::powerup::read_run [file join [temporaryDirectory] no_powerup.txt]}] 0
} -result {MOOT RUN}

# The sense of the offset.
# A positive offset lowers the Q-side pull-down's gate and must give a one, a negative
# offset a zero, on both kits.

test powerup-3.1 {the offset's sign sets the power-up state on both kits} -body {
    set states {}
    foreach name {ihp-sg13g2 sky130} folder {sg13g2 sky130} {
        set entry [moot::kits::get $name]
        set cell [file join $root build $folder netlist puf_cell.spice]
        set vdd [moot::kits::typical_supply $entry]
        set jobs {}
        foreach offset {0.005 -0.005} sign {plus minus} {
            lappend jobs [list [file join [temporaryDirectory] powerup_sense_${name}_$sign] powerup \
                [moot::powerup::deck $entry tt 27 $vdd $cell offset $offset]]
        }
        moot::spice::run_all $entry $jobs 2
        foreach job $jobs {
            set rows [moot::powerup::read_run [file join [lindex $job 0] powerup_1.txt]]
            lappend states [dict get [moot::powerup::window $rows 27] state]
            file delete -force [lindex $job 0]
        }
    }
    return $states
} -result {1 0 1 0}

# Integration.
# At ss_cold the SG13G2 cell with a +5 mV offset resolves to a one. With ngspice's
# default trapezoidal rule the deck of the first offset cell, which had no pull-up
# source, jumped to a zero in one step while resolving, which is why the power-up decks
# integrate with gear. The trapezoidal case takes that cell back in a copy of the deck:
# with the pull-up source in place, at 0 V, the same run happened to resolve right.

test powerup-3.2 {the SG13G2 cell at ss_cold resolves with its offset} -body {
    set corner [moot::kits::corner $kit ss_cold]
    set folder [run_deck ss_cold_gear [moot::powerup::deck $kit ss -40 [dict get $corner vdd] $netlist offset 0.005]]
    set state [dict get [moot::powerup::window [moot::powerup::read_run [file join $folder powerup_1.txt]] -40] state]
    file delete -force $folder
    return $state
} -result 1

test powerup-3.3 {without gear the same deck jumps to the other state} -body {
    set corner [moot::kits::corner $kit ss_cold]
    set deck [moot::powerup::deck $kit ss -40 [dict get $corner vdd] $netlist offset 0.005]
    set deck [string map {".option method=gear\n" "" " QB_pullup_gate " " QB "} $deck]
    set deck [regsub -line {^voffset_pullup .*$} $deck "* no pull-up source"]
    set folder [run_deck ss_cold_trapezoidal $deck]
    set state [dict get [moot::powerup::window [moot::powerup::read_run [file join $folder powerup_1.txt]] -40] state]
    file delete -force $folder
    return $state
} -result 0

test powerup-3.4 {a netlist without the Q-side pull-down fails} -setup {
    set broken [makeFile [string map {"XMpulldown_q Q QB" "XMpulldown_q Q QX"} [read_file $netlist]] no_pulldown.spice]
} -body {
    error_of {moot::powerup::offset_cell $kit $broken}
} -cleanup {
    removeFile no_pulldown.spice
} -match glob -result {{MOOT INPUT} {*puf_cell has 0 pulldowns from Q gated by QB, not 1}}

# The window by hand.
# At 27 C, 4 UT is 103.5 mV. The rows cross it between 0.4 and 0.5 V of supply, and
# reach 90 % of the supply at 0.6 V. The early row at 0.1 V has a difference of 95 mV,
# 95 % of its supply but under 4 UT, which must not count as resolved.

test powerup-4.1 {the decision and resolve supplies by hand} -body {
    set rows {
        {0 0 0 0}
        {1e-7 0.1 0.095 0}
        {2e-7 0.2 0.05 0.0}
        {3e-7 0.3 0.1 0.0}
        {4e-7 0.4 0.2 0.1}
        {5e-7 0.5 0.3 0.15}
        {6e-7 0.6 0.56 0.01}
    }
    dict get [moot::powerup::window $rows 27] decision
} -result 0.5

test powerup-4.2 {resolve comes at or after the decision} -body {
    set rows {
        {0 0 0 0}
        {1e-7 0.1 0.095 0}
        {5e-7 0.5 0.3 0.15}
        {6e-7 0.6 0.01 0.56}
    }
    set window [moot::powerup::window $rows 27]
    list [dict get $window resolve] [dict get $window state]
} -result {0.6 0}

cleanupTests
