# Power-up time step

# A deck that decides a state by regeneration steps across each cell's snap in steps
# shorter than the cell's regeneration time constant (design review, finding 13). Each
# cell carries a monitor: a B source that copies V(Q) - V(QB) onto a capacitor of its
# own. ngspice's truncation estimate on that capacitor's charge then follows the
# cell's growing mode, and for a mode that grows as exp(t / tau) under gear of order 2
# it allows a step of (27 trtol reltol)^(1/3) tau, 0.15 tau at trtol = 0.125 and the
# default reltol of 1e-3 (doc/step.md). Away from a snap the largest step of 10 ns holds.
# trtol = 1 gave 0.3 tau by that estimate and still let planted 1 mV cells of both kits
# cross their snap in one step, because ngspice's tolerance grows with the current of
# the step that jumps.
#
# This file stands alone, so that the benches can source it without the package.

namespace eval moot::step {
    variable largest 10e-9
    variable trtol 0.125
    # Take ngspice's truncation estimate as relative only for charges above 1 pC. That
    # leaves out the devices' own charges, femtocoulombs, which under the tight trtol
    # cut the steps of every bit line read. The monitors' 20 pF hold 1 pC at 50 mV of
    # difference, so they follow a cell from there, where its snap can begin, and leave
    # the noise of the first millivolts alone, which cut the steps of the noisy benches.
    variable chgtol 1e-12
    variable capacitance 2e-11
    # Judge steps once a cell's difference passes 50 mV. Below it a cell grows slowly,
    # with e-folding times of 40 ns or more at every corner (doc/step.md), while noise
    # and a cell that crosses zero change it by a large share of itself in a short step.
    # The steps that reversed cells started from 0.125 V and more. Allow at most half the
    # local e-folding time a step.
    variable floor 0.05
    variable growth_limit 0.5
}

# The settings at a scale of the steps: 1 as the benches run, 0.5 for the halving proof.
# The truncation step goes as the cube root of trtol, so trtol takes the cube of the
# scale. Returns a dict of largest and trtol.
proc moot::step::settings {{scale 1}} {
    variable largest
    variable trtol
    if {![string is double -strict $scale] || $scale <= 0 || $scale > 1} {
        error "a step scale lies above 0 and at most 1, not '$scale'"
    }
    dict create largest [expr {$largest * $scale}] trtol [expr {$trtol * $scale ** 3}]
}

# The option line of a regenerating deck. Gear, because the trapezoidal rule flipped a
# resolving cell in one step (design review R3.1). KLU, ngspice's other linear solver,
# because it took about a sixth off the extracted tile at ss_cold and, with the steps
# converged, left every state as the default solver did (doc/step.md).
proc moot::step::option_line {{scale 1} {extra ""}} {
    variable chgtol
    set trtol [dict get [settings $scale] trtol]
    string trim ".option method=gear trtol=[format %.6g $trtol] chgtol=[format %g $chgtol] klu $extra"
}

# The tran line, with its print step and stop time as given (a number or $variable).
# base, when given, takes the place of the largest step of 10 ns before the scale, for
# the trend's 100 us power-ups, whose noise step is longer (doc/noise.md).
proc moot::step::tran_line {print stop {scale 1} {base ""}} {
    set largest [dict get [settings $scale] largest]
    if {$base ne ""} {
        if {![string is double -strict $base] || $base <= 0} {
            error "a largest step is a positive time, not '$base'"
        }
        set largest [expr {$base * $scale}]
    }
    return "tran $print $stop 0 [format %.6g $largest]"
}

# The monitor lines of a list of cells, each {name q qb} with q and qb node names. With
# a gate node, the copy is multiplied by its voltage, which a bench drops from 1 to 0
# once the cells have resolved, so that the monitors leave a later read or write alone.
proc moot::step::monitor_lines {cells {gate ""}} {
    variable capacitance
    set lines {}
    foreach cell $cells {
        if {[llength $cell] != 3} {
            error "a monitored cell is {name q qb}, not '$cell'"
        }
        lassign $cell name q qb
        set copy "v($q) - v($qb)"
        if {$gate ne ""} {
            set copy "($copy) * v($gate)"
        }
        lappend lines "bmonitor_$name monitor_$name 0 v = $copy" \
            "cmonitor_$name monitor_$name 0 [format %g $capacitance]"
    }
    return $lines
}

# The largest change of V(Q) - V(QB) in one step, as ln(1 + |change| / |difference at
# the step's start|), over the steps that start with a difference between 50 mV and
# 90 % of the supply. A step of h across a growth of time constant tau gives h / tau,
# and a step that reverses a cell gives at least ln 2. table holds rows of time,
# V(VDD) and then V(Q) and V(QB) of each cell. Returns a dict of growth, time (of the
# step's start), cell (from 0) and the differences before and after, with growth 0 and
# cell -1 where no step starts in the band.
proc moot::step::growth {table} {
    variable floor
    if {[llength $table] < 2} {
        error "a step check needs two time points, not [llength $table]"
    }
    set width [llength [lindex $table 0]]
    if {$width < 4 || $width % 2 != 0} {
        error "a step check needs time, V(VDD) and pairs of V(Q), V(QB), not $width columns"
    }
    set result [dict create growth 0.0 time {} cell -1 before {} after {}]
    set previous ""
    foreach row $table {
        if {[llength $row] != $width} {
            error "a time point holds [llength $row] values, not $width"
        }
        foreach value $row {
            if {![string is double -strict $value]} {
                error "a time point holds '$value', not a number"
            }
        }
        if {$previous ne ""} {
            set supply [lindex $previous 1]
            set cell 0
            foreach {q qb} [lrange $previous 2 end] {q_next qb_next} [lrange $row 2 end] {
                set before [expr {$q - $qb}]
                if {abs($before) >= $floor && abs($before) < 0.9 * $supply} {
                    set after [expr {$q_next - $qb_next}]
                    set growth [expr {log(1.0 + abs($after - $before) / abs($before))}]
                    if {$growth > [dict get $result growth]} {
                        set result [dict create growth $growth time [lindex $previous 0] cell $cell before $before after $after]
                    }
                }
                incr cell
            }
        }
        set previous $row
    }
    return $result
}

# Fail a growth above the limit, naming the cell, its step and the run.
proc moot::step::check {result what} {
    variable growth_limit
    if {[dict get $result growth] > $growth_limit} {
        error [format "%s: cell %d changes from %.4g V to %.4g V in one step at %s s, a growth of %.3f above %.2f: the step is too long for its snap" \
            $what [dict get $result cell] [dict get $result before] [dict get $result after] [dict get $result time] \
            [dict get $result growth] $growth_limit]
    }
    return [dict get $result growth]
}
