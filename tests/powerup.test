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
# At ss_cold the SG13G2 cell with a +5 mV offset resolves to a one.

test powerup-3.2 {the SG13G2 cell at ss_cold resolves with its offset} -body {
    set corner [moot::kits::corner $kit ss_cold]
    set folder [run_deck ss_cold_gear [moot::powerup::deck $kit ss -40 [dict get $corner vdd] $netlist offset 0.005]]
    set state [dict get [moot::powerup::window [moot::powerup::read_run [file join $folder powerup_1.txt]] -40] state]
    file delete -force $folder
    return $state
} -result 1

# The step across the snap.
# At ss_cold a cell snaps with a regeneration time constant of about 0.6 ns, and a step
# longer than that reverses it (design review, finding 13). The deck writer must resolve
# a planted 1 mV offset on the pull-down and on the pull-up, each of both signs, in its
# own sense on both kits. The old setting, a copy of the same decks without the monitor
# and with ngspice's default trtol, must get at least one of them wrong, which shows that
# the case can fail.

proc ::planted_states {name old} {
    global root
    set entry [moot::kits::get $name]
    set cell [file join $root build [dict get $entry folder] netlist puf_cell.spice]
    set corner [moot::kits::corner $entry ss_cold]
    set jobs {}
    foreach {offset pullup} {0.001 0 -0.001 0 0 0.001 0 -0.001} {
        set deck [moot::powerup::deck $entry [dict get $corner process] [dict get $corner temp] \
            [dict get $corner vdd] $cell offset $offset offset_pullup $pullup]
        if {$old} {
            set deck [regsub -all -line {^[bc]monitor_.*\n} $deck ""]
            set deck [regsub -line {^\.option method=gear .*$} $deck ".option method=gear"]
        }
        lappend jobs [list [file join [temporaryDirectory] planted_${name}_${old}_${offset}_$pullup] powerup $deck]
    }
    moot::spice::run_all $entry $jobs 2
    set states {}
    foreach job $jobs {
        set rows [moot::powerup::read_run [file join [lindex $job 0] powerup_1.txt]]
        lappend states [dict get [moot::powerup::window $rows [dict get $corner temp]] state]
        file delete -force [lindex $job 0]
    }
    return $states
}

foreach name {sky130 ihp-sg13g2} {
    test powerup-3.3.$name "planted 1 mV offsets at ss_cold resolve in their own sense on $name" -body {
        set states [::planted_states $name 0]
        puts "powerup: $name at ss_cold, pull-down +1, -1 mV and pull-up +1, -1 mV end in states $states"
        return $states
    } -result {1 0 1 0}

    test powerup-3.5.$name "the old setting gets a planted 1 mV offset at ss_cold wrong on $name" -body {
        set states [::planted_states $name 1]
        set wrong [moot::tile::errors [list $states] {{1 0 1 0}}]
        puts "powerup: without the monitor, $name ends in states $states, $wrong of 4 against their offsets"
        expr {$wrong > 0}
    } -result 1
}

test powerup-3.6 {the deck monitors its cell and sets trtol} -body {
    set deck [split [moot::powerup::deck $kit tt 27 1.2 $netlist] \n]
    list [lsearch -inline -glob $deck "bmonitor_*"] [lsearch -inline -glob $deck ".option *"] [lsearch -inline -glob $deck "tran *"]
} -result {{bmonitor_dut monitor_dut 0 v = v(Q) - v(QB)} {.option method=gear trtol=0.125 chgtol=1e-12 klu} {tran 1e-08 1e-05 0 1e-08}}

test powerup-3.7 {halving the steps halves the largest step and takes an eighth of trtol} -body {
    set deck [split [moot::powerup::deck $kit tt 27 1.2 $netlist scale 0.5] \n]
    list [lsearch -inline -glob $deck ".option *"] [lsearch -inline -glob $deck "tran *"]
} -result {{.option method=gear trtol=0.015625 chgtol=1e-12 klu} {tran 5e-09 1e-05 0 5e-09}}

test powerup-3.4 {a netlist without the Q-side pull-down fails} -setup {
    set broken [makeFile [string map {"XMpulldown_q Q QB" "XMpulldown_q Q QX"} [read_file $netlist]] no_pulldown.spice]
} -body {
    error_of {moot::powerup::offset_cell $kit $broken}
} -cleanup {
    removeFile no_pulldown.spice
} -match glob -result {{MOOT INPUT} {*puf_cell has 0 pulldowns from Q gated by QB, not 1}}

test powerup-3.8 {a power-up whose step reverses the cell fails its step check} -body {
    set rows {{0 0 0 0} {1e-8 0.5 0.3 0.2} {2e-8 0.5 0.2 0.3}}
    lindex [error_of {moot::powerup::check_steps "power-up" $rows}] 0
} -result {MOOT RUN}

# The regeneration time constant by hand.
# A difference of 1 mV that grows as exp(t / 20 ns), sampled every 1 ns, has an
# e-folding time of 20 ns; where it grows as exp(t / 5 ns) instead, 5 ns is picked,
# whichever comes first.

proc growing {segments} {
    set rows {}
    set time 0.0
    set difference 1e-3
    foreach {tau count} $segments {
        for {set k 0} {$k < $count} {incr k} {
            lappend rows [list $time 1.0 [expr {0.5 + $difference / 2}] [expr {0.5 - $difference / 2}]]
            set time [expr {$time + 1e-9}]
            set difference [expr {$difference * exp(1e-9 / $tau)}]
        }
    }
    return $rows
}

test powerup-5.1 {an exponential of 20 ns gives an e-folding time of 20 ns} -body {
    format %.4f [expr {1e9 * [dict get [moot::regen::efold [growing {20e-9 40}] 10 1e-3 0.9] tau]}]
} -result 20.0000

test powerup-5.2 {the faster of two growths is picked in either order} -body {
    list [format %.3f [expr {1e9 * [dict get [moot::regen::efold [growing {20e-9 30 5e-9 15}] 10 1e-3 0.9] tau]}]] \
        [format %.3f [expr {1e9 * [dict get [moot::regen::efold [growing {5e-9 15 20e-9 30}] 10 1e-3 0.9] tau]}]]
} -result {5.000 5.000}

test powerup-5.3 {the ceiling leaves out the growth above it} -body {
    set rows [growing {20e-9 30 5e-9 40}]
    format %.3f [expr {1e9 * [dict get [moot::regen::efold $rows 10 1e-3 0.004 1] tau]}]
} -result 20.000

test powerup-5.4 {a difference that never grows, a garbled row and a span of 0 fail} -body {
    list [error_of {moot::regen::efold {{0 1 0.5 0.5} {1e-9 1 0.5 0.5} {2e-9 1 0.5 0.5}} 1 1e-3 0.9}] \
        [lindex [error_of {moot::regen::efold {{0 1 0.5 0.49} {1e-9 1 x 0.48}} 1 1e-3 0.9}] 0] \
        [lindex [error_of {moot::regen::efold [growing {20e-9 40}] 0 1e-3 0.9}] 0]
} -result {{{MOOT RUN} {the cell's difference never grows between 0.001 V and its ceiling}} {MOOT RUN} {MOOT INPUT}}

test powerup-5.5 {the largest step in the snap band by hand} -body {
    set rows {{0 1 0.5 0.45} {2e-9 1 0.55 0.4} {3e-9 1 0.7 0.3} {7e-9 1 0.96 0.04} {20e-9 1 1 0}}
    format %.3g [moot::regen::largest_step $rows 0.1]
} -result 4e-09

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
