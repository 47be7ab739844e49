# Regeneration time constant

# moot regen measures how fast the drawn cell regenerates while it powers up, and sets
# the step of the power-up decks beside it (design review, finding 13). One cell with a
# planted offset powers up twice: at a fixed step of a 500 000th of the ramp, 20 ps for
# the 10 us ramp and far below any time constant of the cell, and at the step control of
# moot::step, as the benches run it. From the
# fine run it takes the regeneration time constant, the shortest e-folding time of
# |V(Q) - V(QB)| over ten points while the difference lies between 1 mV and 90 % of the
# supply, and the same below 0.1 V, where the cell is still close to linear. From the
# bench run it takes the largest step growth of moot::step::growth and the largest
# step taken while the difference lies between 0.1 V and 90 % of the supply.

namespace eval moot::regen {
    variable fine_points 500000
    variable span 10
    variable low 1e-3
    variable linear 0.1
}

# The shortest e-folding time of |V(Q) - V(QB)| over span points of rows {time vdd q
# qb}, while the difference lies between low and a ceiling, the ceiling a fraction of
# the supply or an absolute voltage. Returns a dict of tau, supply and difference at
# the start of that span, failing where the difference never grows in the band.
proc moot::regen::efold {rows span low ceiling {absolute 0}} {
    if {![string is integer -strict $span] || $span < 1} {
        moot::input_error "the span of an e-folding time is a whole number of points, not '$span'"
    }
    set count [llength $rows]
    set best ""
    for {set i 0} {$i + $span < $count} {incr i} {
        lassign [lindex $rows $i] start supply q qb
        lassign [lindex $rows [expr {$i + $span}]] end end_supply end_q end_qb
        foreach value [list $start $supply $q $qb $end $end_supply $end_q $end_qb] {
            if {![moot::is_number $value]} {
                moot::run_error "a power-up row holds '$value', not a number"
            }
        }
        set before [expr {abs($q - $qb)}]
        set after [expr {abs($end_q - $end_qb)}]
        set top [expr {$absolute ? $ceiling : $ceiling * $end_supply}]
        if {$before < $low || $after >= $top || $after <= $before || $end <= $start} continue
        set tau [expr {($end - $start) / log($after / $before)}]
        if {$best eq "" || $tau < [dict get $best tau]} {
            set best [dict create tau $tau supply $supply difference $before]
        }
    }
    if {$best eq ""} {
        moot::run_error "the cell's difference never grows between [format %g $low] V and its ceiling"
    }
    return $best
}

# The largest step while the difference lies between a floor and 90 % of the supply.
proc moot::regen::largest_step {rows floor} {
    set largest 0.0
    set previous ""
    foreach row $rows {
        if {$previous ne ""} {
            lassign $previous time supply q qb
            set difference [expr {abs($q - $qb)}]
            if {$difference >= $floor && $difference < 0.9 * $supply} {
                set largest [expr {max($largest, [lindex $row 0] - $time)}]
            }
        }
        set previous $row
    }
    return $largest
}

# Run moot regen at one corner and ramp; returns the dict it writes.
proc moot::regen::run {options command_line} {
    variable fine_points
    variable span
    variable low
    variable linear
    set kit [dict get $options kit]
    set corner [moot::kits::corner $kit [dict get $options corner]]
    dict with corner {}
    set netlist [dict get $options netlist]
    moot::compare::check_netlist $kit $netlist [dict get $options sizes]
    foreach key {ramp offset} {
        if {![moot::is_number [dict get $options $key]]} {
            moot::input_error "--$key '[dict get $options $key]' is not a number"
        }
    }
    set ramp [dict get $options ramp]
    set offset [dict get $options offset]
    if {$ramp <= 0 || $offset == 0} {
        moot::input_error "--ramp must be positive and --offset other than 0"
    }
    set folder [dict get $options output]
    set fine_step [expr {$ramp / $fine_points}]

    # Power the cell up at the fine step and as the benches do.
    set fine [file join $folder fine]
    set bench [file join $folder bench]
    moot::progress regen [format "%s %s: one cell with %.3g mV on its pull-down, %g s ramp, at a step of %g s and as the benches step" \
        [dict get $kit name] $name [expr {1000 * $offset}] $ramp $fine_step]
    moot::spice::run_all $kit [list \
        [list $fine powerup [moot::powerup::deck $kit $process $temp $vdd $netlist ramp $ramp offset $offset largest $fine_step]] \
        [list $bench powerup [moot::powerup::deck $kit $process $temp $vdd $netlist ramp $ramp offset $offset]]] \
        [dict get $options jobs]
    set fine_rows [moot::powerup::read_run [file join $fine powerup_1.txt]]
    set bench_rows [moot::powerup::read_run [file join $bench powerup_1.txt]]
    set state [dict get [moot::powerup::window $fine_rows $temp] state]
    set bench_state [dict get [moot::powerup::window $bench_rows $temp] state]
    set expected [expr {$offset > 0 ? 1 : 0}]
    if {$state != $expected} {
        moot::run_error "the fine run ends in state $state against its offset of [format %g $offset] V"
    }

    # Measure and compare.
    set fastest [efold $fine_rows $span $low 0.9]
    set near_linear [efold $fine_rows $span $low $linear 1]
    set growth [moot::step::growth $bench_rows]
    set step [largest_step $bench_rows $linear]
    set result [dict create tau [dict get $fastest tau] tau_supply [dict get $fastest supply] \
        tau_difference [dict get $fastest difference] tau_linear [dict get $near_linear tau] \
        growth [dict get $growth growth] snap_step $step state $state bench_state $bench_state]
    moot::progress regen [format "regeneration time constant %.3g ns at %.3f V and %.0f mV of difference; %.3g ns below %.0f mV" \
        [expr {1e9 * [dict get $fastest tau]}] [dict get $fastest supply] [expr {1000 * [dict get $fastest difference]}] \
        [expr {1e9 * [dict get $near_linear tau]}] [expr {1000 * $linear}]]
    moot::progress regen [format "the bench step: largest growth %.3f a step, largest step %.3g ns from %.0f mV to 90 %% of the supply, state %d (fine run %d)" \
        [dict get $growth growth] [expr {1e9 * $step}] [expr {1000 * $linear}] $bench_state $state]
    set lines [list "# Regeneration time constant, [dict get $kit name] $name, generated by $command_line" \
        "kit [dict get $kit name]" "corner $name" "ramp $ramp" "offset $offset"]
    dict for {key value} $result {
        lappend lines "$key $value"
    }
    moot::write_text [file join $folder regen.tcl] "[join $lines \n]\n"
    moot::progress regen "wrote [file join $folder regen.tcl]"
    if {$bench_state != $state} {
        moot::run_error "the bench's step ends the cell in state $bench_state, the fine step in $state"
    }
    return $result
}
