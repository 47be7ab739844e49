# Latch row patterns

# The islands of each row of the latch, placed about the axis x = 0, and the dummies at
# their ends. The pattern procs are plain Tcl, so that the tests can check them.

# Place islands in a row, left to right with the given gaps, centred on x = 0 or, when
# right is given, ending there, and draw them. Returns the list of islands.
proc place_row {kind y0 width length rows gaps {right ""}} {
    set total 0.0
    foreach items $rows {
        set total [expr {$total + [island_width $length $items]}]
    }
    foreach gap $gaps {
        set total [expr {$total + $gap}]
    }
    if {$right eq ""} {
        set x [expr {-[grid_down [expr {$total / 2.0}]]}]
    } else {
        set x [expr {$right - $total}]
    }
    set islands {}
    foreach items $rows gap [concat $gaps 0] {
        set island [draw_island $kind $x $y0 $width $length $items]
        lappend islands $island
        set x [expr {[dict get $island x1] + $gap}]
    }
    return $islands
}

# Draw the dummies of a row, one island gap beyond its outer islands, with their pads
# at the given sides. Returns the outer edges of the two taps.
proc row_dummies {islands pads} {
    set first [lindex $islands 0]
    set last [lindex $islands end]
    set kind [dict get $first kind]
    set y0 [dict get $first y0]
    set width [expr {[dict get $first y1] - $y0}]
    set length [dict get $first length]
    set dummy_width [island_width $length {dummy dummy dummy}]
    lassign $pads left_pad right_pad
    set left [draw_dummy $kind [expr {[dict get $first x0] - $::rule(diff_space) - $dummy_width}] $y0 $width $length left $left_pad]
    set right [draw_dummy $kind [expr {[dict get $last x1] + $::rule(diff_space)}] $y0 $width $length right $right_pad]
    list [dict get $left tap] [dict get $right tap]
}

# Items and gaps of a row of paired islands, each one finger of p's device, a shared
# column and one finger of n's, all alike so that each is its own mirror with p and n
# exchanged. An odd count splits the middle island into its two halves about the axis.
proc pair_row {count left gate_left shared gate_right right gap centre_gap} {
    set side {}
    for {set k 0} {$k < $count / 2} {incr k} {
        lappend side [list $left $gate_left $shared $gate_right $right]
    }
    set rows $side
    set gaps [lrepeat [expr {[llength $side]}] $gap]
    if {$count % 2 == 1} {
        lappend rows [list $left $gate_left $shared]
        lappend gaps $centre_gap
        lappend rows [list $shared $gate_right $right]
        if {[llength $side] > 0} {
            lappend gaps $gap
        }
    } elseif {[llength $side] > 0} {
        lset gaps end $centre_gap
    }
    foreach items $side {
        lappend rows $items
        lappend gaps $gap
    }
    list $rows [lrange $gaps 0 [expr {[llength $rows] - 2}]]
}

# Items and gaps of the cross-coupled n pair: 2 count islands of one finger, A and B in
# turn, A with drain_p on its left and B its mirror with drain_n on its right. The row
# starts so that latch_p and latch_n face each other across the axis, where the
# crossings of the latch tracks stand, and no drain column does.
proc single_row {count gap centre_gap} {
    set rows {}
    set gaps {}
    set first [expr {$count % 2}]
    for {set j 0} {$j < 2 * $count} {incr j} {
        if {$j % 2 != $first} {
            lappend rows {drain_p latch_n latch_p}
        } else {
            lappend rows {latch_n latch_p drain_n}
        }
        lappend gaps [expr {$j == $count - 1 ? $centre_gap : $gap}]
    }
    list $rows [lrange $gaps 0 end-1]
}

# Items of one island of switches sharing a gate, from the column nearest the axis:
# first, then second and first in turn after each finger.
proc switch_island {count first gate second} {
    set items [list $first]
    for {set k 0} {$k < $count} {incr k} {
        lappend items $gate [expr {$k % 2 == 0 ? $second : $first}]
    }
    return $items
}

