# Butterfly geometry

# The largest square in each eye of two inverter curves, and the points of slope -1 of
# one curve. The butterfly bench's post script and the model both use these, so this
# file stands alone: it needs nothing else of the package, and it raises plain errors.
#
# A curve is a list of {input output} pairs, inputs rising. Inverter 1 has Q as input
# and QB as output, inverter 2 has QB as input and Q as output.

namespace eval moot::butterfly {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    # Set the limits in volts. The step limit allows 1 uV over 5 mV for the drop across
    # the bench's forcing resistor.
    variable max_step 0.005001
    variable span_tolerance 0.001
    variable rise_tolerance 0.0001
    variable closed_below 0.001
}

# Read one bench curve file of {forced other} lines, checked against the limits:
# the forced column must rise, span 0 to VDD within 1 mV and step by at most 5 mV, and
# the other column may rise by at most 0.1 mV a step. Rises within that tolerance are
# clamped, so that each 45 degree line meets the curve once.
proc moot::butterfly::read_curve {path vdd} {
    variable number
    variable max_step
    variable span_tolerance
    variable rise_tolerance
    set name [file tail $path]
    if {![file exists $path]} {
        error "$name is missing in [file dirname $path]"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set points {}
    set line_number 0
    foreach line [split [string trimright $text \n] \n] {
        incr line_number
        if {![regexp "^\\s*($number)\\s+($number)\\s*\$" $line -> forced other]} {
            error "$name line $line_number is not two numbers: '$line'"
        }
        lappend points [list [expr {double($forced)}] [expr {double($other)}]]
    }
    if {[llength $points] == 0} {
        error "$name is empty"
    }

    # Check the span and the steps of the forced column.
    set first [lindex $points 0 0]
    set last [lindex $points end 0]
    if {abs($first) > $span_tolerance || abs($last - $vdd) > $span_tolerance} {
        error [format "%s spans %.4f to %.4f V, not 0 to %.4f V within %.1f mV" \
            $name $first $last $vdd [expr {$span_tolerance * 1000}]]
    }
    set lowest [lindex $points 0 1]
    set previous {}
    set clamped {}
    foreach point $points {
        lassign $point forced other
        if {$previous ne ""} {
            lassign $previous previous_forced previous_other
            set step [expr {$forced - $previous_forced}]
            if {$step <= 0} {
                error [format "%s forced column does not rise at %.4f V" $name $forced]
            }
            if {$step > $max_step} {
                error [format "%s steps by %.3f mV at %.4f V, more than 5 mV (too few points)" \
                    $name [expr {$step * 1000}] $forced]
            }
            if {$other - $previous_other > $rise_tolerance} {
                error [format "%s is not an inverter: its output rises by %.3f mV at %.4f V" \
                    $name [expr {($other - $previous_other) * 1000}] $forced]
            }
        }
        set previous $point
        set lowest [expr {min($lowest, $other)}]
        lappend clamped [list $forced $lowest]
    }
    return $clamped
}

# Interpolate linearly in a list of {u v} pairs sorted by u.
proc moot::butterfly::interpolate {pairs u} {
    set low 0
    set high [expr {[llength $pairs] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $pairs $middle 0] <= $u} {
            set low $middle
        } else {
            set high $middle
        }
    }
    lassign [lindex $pairs $low] u0 v0
    lassign [lindex $pairs $high] u1 v1
    if {$u1 == $u0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($u - $u0) / ($u1 - $u0)}]
}

# Find the largest square in each eye by Seevinck's method: {Q_low Q_high} in volts.
# The plane has x = Q and y = QB. Rotated by 45 degrees, u = (x - y) / sqrt 2 and
# v = (x + y) / sqrt 2, so each curve is a function v(u), and the distance in v between
# the curves at one u is the diagonal of a square with a corner on each. In the eye of
# Q low (upper left) inverter 1 lies above inverter 2, in the eye of Q high below it.
# Both curves are piecewise linear, so the distance is too, and its largest value lies
# on a vertex of one curve.
proc moot::butterfly::eyes {mode inverter1 inverter2} {
    variable closed_below
    set root2 [expr {sqrt(2.0)}]
    set rotated1 {}
    foreach point $inverter1 {
        lassign $point x y
        lappend rotated1 [list [expr {($x - $y) / $root2}] [expr {($x + $y) / $root2}]]
    }
    set rotated2 {}
    foreach point [lreverse $inverter2] {
        lassign $point y x
        lappend rotated2 [list [expr {($x - $y) / $root2}] [expr {($x + $y) / $root2}]]
    }

    set low [expr {max([lindex $rotated1 0 0], [lindex $rotated2 0 0])}]
    set high [expr {min([lindex $rotated1 end 0], [lindex $rotated2 end 0])}]
    set q_low 0.0
    set q_high 0.0
    foreach pair [concat $rotated1 $rotated2] {
        set u [lindex $pair 0]
        if {$u < $low || $u > $high} continue
        set distance [expr {[interpolate $rotated1 $u] - [interpolate $rotated2 $u]}]
        set q_low [expr {max($q_low, $distance / $root2)}]
        set q_high [expr {max($q_high, -$distance / $root2)}]
    }

    foreach {eye side} [list "Q low" $q_low "Q high" $q_high] {
        if {$side <= 0} {
            error "$mode eye of $eye is closed: no square fits"
        }
        if {$side < $closed_below} {
            error [format "%s eye of %s is closed: its largest square is %.3f mV, under %.1f mV" \
                $mode $eye [expr {$side * 1000}] [expr {$closed_below * 1000}]]
        }
    }
    return [list $q_low $q_high]
}

# Find the points of slope -1 of one curve: {V_IL V_OH V_IH V_OL}.
# The slope of each step sits at its middle, and the crossing of -1 is interpolated
# between the middles of two steps, at the first and at the last step steeper than -1.
proc moot::butterfly::critical_points {name curve} {
    set middles {}
    set slopes {}
    foreach point0 [lrange $curve 0 end-1] point1 [lrange $curve 1 end] {
        lassign $point0 x0 y0
        lassign $point1 x1 y1
        lappend middles [expr {($x0 + $x1) / 2}]
        lappend slopes [expr {($y1 - $y0) / ($x1 - $x0)}]
    }
    set steep [lmap s $slopes {expr {$s <= -1}}]
    set first [lsearch -exact $steep 1]
    set last [expr {[llength $steep] - 1 - [lsearch -exact [lreverse $steep] 1]}]
    if {$first < 0} {
        error "$name has no point of slope -1"
    }
    if {$first == 0 || $last == [llength $steep] - 1} {
        error "$name is steeper than -1 at an end of its sweep, so it has no point of slope -1 there"
    }

    set points {}
    foreach {outer inner} [list [expr {$first - 1}] $first [expr {$last + 1}] $last] {
        set s0 [lindex $slopes $outer]
        set s1 [lindex $slopes $inner]
        set m0 [lindex $middles $outer]
        set m1 [lindex $middles $inner]
        set input [expr {$m0 + (-1 - $s0) * ($m1 - $m0) / ($s1 - $s0)}]
        lappend points $input [interpolate $curve $input]
    }
    return $points
}

# Find the trip point of one curve, where its output equals its input.
proc moot::butterfly::trip_point {name curve} {
    foreach point0 [lrange $curve 0 end-1] point1 [lrange $curve 1 end] {
        lassign $point0 x0 y0
        lassign $point1 x1 y1
        if {$y0 >= $x0 && $y1 <= $x1} {
            set d0 [expr {$y0 - $x0}]
            set d1 [expr {$y1 - $x1}]
            if {$d0 == $d1} {
                return $x0
            }
            return [expr {$x0 + ($x1 - $x0) * $d0 / ($d0 - $d1)}]
        }
    }
    error "$name never crosses its input"
}

# Form the four PUF noise margins of section 4.3.2 from the points of both inverters,
# each {V_IL V_OH V_IH V_OL}: {NM_H NM_L NM'_H NM'_L}.
proc moot::butterfly::margins {points1 points2} {
    lassign $points1 v_il v_oh v_ih v_ol
    lassign $points2 v_il2 v_oh2 v_ih2 v_ol2
    list [expr {$v_oh - $v_ih2}] [expr {$v_il - $v_ol2}] \
        [expr {$v_oh2 - $v_ih}] [expr {$v_il2 - $v_ol}]
}
