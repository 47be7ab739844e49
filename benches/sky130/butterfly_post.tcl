# Butterfly margins of the bitcell

# Reads hold_q.txt, hold_qb.txt, read_q.txt and read_qb.txt from $SIGNOFF_DIR. Each holds
# the forced node in its first column and the other node in its second, so the files
# ending in _q give the inverter from Q to QB (inverter 1) and those ending in _qb the
# inverter from QB to Q (inverter 2). Prints hold_snm_mv, read_snm_mv and psnm_mv.
#
# Each of these fails the run with one line and no figure: a missing variable, a missing
# or empty file, a line that is not two numbers, a forced column that does not rise, does
# not span 0 to VDD within 1 mV or steps by more than 5 mV, a read column that rises by
# more than 0.1 mV, an eye whose largest square is under 1 mV (closed), and an inverter
# with no point of slope -1 on either side of its transition.
#
# Linear interpolation is meant to keep each figure within 1 mV for steps of 5 mV or
# less. On the tt schematic curves, steps of 5 mV and 0.5 mV gave figures 0.1 mV apart.

# Set the limits in volts. The step limit allows 1 uV over 5 mV for the drop across
# the forcing resistor.
set max_step 0.005001
set span_tolerance 0.001
set rise_tolerance 0.0001
set closed_below 0.001
set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

proc fail {reason} {
    puts stderr "butterfly_post: $reason"
    exit 1
}

# Read the environment.
foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists ::env($name)]} {
        fail "$name is not set"
    }
}
set folder $::env(SIGNOFF_DIR)
set vdd $::env(SIGNOFF_VDD)
if {![regexp "^$number\$" $vdd] || $vdd <= 0} {
    fail "SIGNOFF_VDD is not a positive number: '$vdd'"
}

# Read one curve as a list of {forced other} pairs, checked against the limits above.
proc read_curve {name} {
    global folder vdd number max_step span_tolerance rise_tolerance
    set path [file join $folder $name]
    if {![file exists $path]} {
        fail "$name is missing in $folder"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set points {}
    set line_number 0
    foreach line [split [string trimright $text \n] \n] {
        incr line_number
        if {![regexp "^\\s*($number)\\s+($number)\\s*\$" $line -> forced other]} {
            fail "$name line $line_number is not two numbers: '$line'"
        }
        lappend points [list [expr {double($forced)}] [expr {double($other)}]]
    }
    if {[llength $points] == 0} {
        fail "$name is empty"
    }

    # Check the span and the steps of the forced column.
    set first [lindex $points 0 0]
    set last [lindex $points end 0]
    if {abs($first) > $span_tolerance || abs($last - $vdd) > $span_tolerance} {
        fail [format "%s spans %.4f to %.4f V, not 0 to %.4f V within %.1f mV" \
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
                fail [format "%s forced column does not rise at %.4f V" $name $forced]
            }
            if {$step > $max_step} {
                fail [format "%s steps by %.3f mV at %.4f V, more than 5 mV (too few points)" \
                    $name [expr {$step * 1000}] $forced]
            }
            if {$other - $previous_other > $rise_tolerance} {
                fail [format "%s is not an inverter: its output rises by %.3f mV at %.4f V" \
                    $name [expr {($other - $previous_other) * 1000}] $forced]
            }
        }
        set previous $point

        # Clamp rises within the tolerance, so that each 45 degree line meets the curve once.
        set lowest [expr {min($lowest, $other)}]
        lappend clamped [list $forced $lowest]
    }
    return $clamped
}

# Interpolate linearly in a list of {u v} pairs sorted by u.
proc interpolate {pairs u} {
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

# Find the largest square in each eye by Seevinck's method.
# The plane has x = Q and y = QB. Rotated by 45 degrees, u = (x - y) / sqrt 2 and
# v = (x + y) / sqrt 2, so each curve is a function v(u), and the distance in v between
# the curves at one u is the diagonal of a square with a corner on each. In the eye of
# Q low (upper left) inverter 1 lies above inverter 2, in the eye of Q high below it.
# Both curves are piecewise linear, so the distance is too, and its largest value lies
# on a vertex of one curve.
proc eyes {mode inverter1 inverter2} {
    global closed_below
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
            fail "$mode eye of $eye is closed: no square fits"
        }
        if {$side < $closed_below} {
            fail [format "%s eye of %s is closed: its largest square is %.3f mV, under %.1f mV" \
                $mode $eye [expr {$side * 1000}] [expr {$closed_below * 1000}]]
        }
    }
    return [list $q_low $q_high]
}

# Find the points of slope -1 of one inverter: {V_IL V_OH V_IH V_OL}.
# The slope of each step sits at its middle, and the crossing of -1 is interpolated
# between the middles of two steps, at the first and at the last step steeper than -1.
proc critical_points {name curve} {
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
        fail "$name has no point of slope -1"
    }
    if {$first == 0 || $last == [llength $steep] - 1} {
        fail "$name is steeper than -1 at an end of its sweep, so it has no point of slope -1 there"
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

# Read the four curves.
foreach mode {hold read} {
    set curve($mode,1) [read_curve ${mode}_q.txt]
    set curve($mode,2) [read_curve ${mode}_qb.txt]
}

# Take the smaller eye in hold and in read.
set hold [eyes hold $curve(hold,1) $curve(hold,2)]
set read [eyes read $curve(read,1) $curve(read,2)]

# Form the four PUF noise margins from the hold curves and take the least.
lassign [critical_points hold_q.txt $curve(hold,1)] v_il v_oh v_ih v_ol
lassign [critical_points hold_qb.txt $curve(hold,2)] v_il2 v_oh2 v_ih2 v_ol2
set margins [list \
    [expr {$v_oh - $v_ih2}] \
    [expr {$v_il - $v_ol2}] \
    [expr {$v_oh2 - $v_ih}] \
    [expr {$v_il2 - $v_ol}]]

set psnm [tcl::mathfunc::min {*}$margins]

# Print only once every figure is known.
puts [format "hold_snm_mv = %.2f" [expr {1000 * [tcl::mathfunc::min {*}$hold]}]]
puts [format "read_snm_mv = %.2f" [expr {1000 * [tcl::mathfunc::min {*}$read]}]]
puts [format "psnm_mv = %.2f" [expr {1000 * $psnm}]]
