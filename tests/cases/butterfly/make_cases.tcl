# Butterfly test case generator

# Writes the curve files that tests/butterfly.test feeds to benches/butterfly_post.tcl,
# one folder a case, into OUTDIR (by default the folder of this script):
#
#     tclsh tests/cases/butterfly/make_cases.tcl [OUTDIR]
#
# Each case holds hold_q.txt and read_q.txt (inverter 1, Q to QB) and hold_qb.txt and
# read_qb.txt (inverter 2, QB to Q), one line "forced other" a point, printed with %.6f.
# The hand calculation of each expected figure is in tests/butterfly.test.

set vdd 1.8
set curve_names {hold_q hold_qb read_q read_qb}

# Read the output folder.
if {[llength $argv] > 1} {
    puts stderr "usage: tclsh make_cases.tcl ?OUTDIR?"
    exit 2
}
if {[llength $argv] == 1} {
    set outdir [file normalize [lindex $argv 0]]
} else {
    set outdir [file dirname [file normalize [info script]]]
}

# Model the inverters. Each returns the output for the input x.

# Hold VDD up to start, fall in a straight line to floor at end, then stay at floor.
proc knee {start end floor x} {
    global vdd
    if {$x <= $start} {
        return $vdd
    }
    if {$x >= $end} {
        return $floor
    }
    return [expr {$vdd - ($vdd - $floor) * ($x - $start) / ($end - $start)}]
}

# Fall from VDD in a straight line of the given gain.
proc straight {gain x} {
    global vdd
    return [expr {$vdd - $gain * $x}]
}

# Follow a square law about the trip point, with slope -1 at trip / 2 and (VDD + trip) / 2.
proc square_law {trip x} {
    global vdd
    if {$x <= $trip} {
        return [expr {$vdd - $x * $x / $trip}]
    }
    return [expr {($vdd - $x) * ($vdd - $x) / ($vdd - $trip)}]
}

# Make the forced grids.

# Space count points evenly from 0 to VDD.
proc even_grid {count} {
    global vdd
    set forced {}
    for {set i 0} {$i < $count} {incr i} {
        lappend forced [expr {$i * $vdd / ($count - 1)}]
    }
    return $forced
}

# Take 0, then every step from offset while below VDD, then VDD.
proc offset_grid {offset step} {
    global vdd
    set forced [list 0.0]
    for {set k 0} {$offset + $k * $step < $vdd} {incr k} {
        lappend forced [expr {$offset + $k * $step}]
    }
    lappend forced $vdd
    return $forced
}

# Sample a model on a grid as a list of {forced other} pairs.
proc sample {forced model} {
    set points {}
    foreach x $forced {
        lappend points [list $x [{*}$model $x]]
    }
    return $points
}

# Edit the points.

# Find the point forced to x. Compare within 1 nV, since the grid values are computed.
proc point_at {points x} {
    set index 0
    foreach point $points {
        if {abs([lindex $point 0] - $x) < 1e-9} {
            return $index
        }
        incr index
    }
    error "no point forced to $x"
}

proc move_first {points x} {
    lset points 0 0 $x
    return $points
}

proc move_last {points x} {
    lset points end 0 $x
    return $points
}

proc raise_output {points x amount} {
    set index [point_at $points $x]
    lset points $index 1 [expr {[lindex $points $index 1] + $amount}]
    return $points
}

proc repeat_point {points x} {
    set index [point_at $points $x]
    return [linsert $points $index [lindex $points $index]]
}

# Format points as the text of a curve file.
proc curve_text {points} {
    set text ""
    foreach point $points {
        append text [format "%.6f %.6f\n" {*}$point]
    }
    return $text
}

# Garble one line by writing the first "00" of its output as the letters "OO".
proc garble {text line_number} {
    set lines [split $text \n]
    set index [expr {$line_number - 1}]
    lassign [lindex $lines $index] forced other
    regsub {00} $other OO other
    lset lines $index "$forced $other"
    return [join $lines \n]
}

# Write one case folder from a dict of curve name to text. Remove curve files the case omits.
proc write_case {name curves} {
    global outdir curve_names
    set folder [file join $outdir $name]
    file mkdir $folder
    foreach curve $curve_names {
        set path [file join $folder $curve.txt]
        if {![dict exists $curves $curve]} {
            file delete $path
            continue
        }
        set channel [open $path w]
        fconfigure $channel -translation lf
        puts -nonewline $channel [dict get $curves $curve]
        close $channel
    }
    puts "make_cases: $name, [join [lmap curve [dict keys $curves] {string cat $curve.txt}] {, }]"
}

# Build the base curves at 5 mV steps, with a hold SNM of 710 mV and a read SNM of 400 mV.
set grid [even_grid 361]
set models [dict create \
    hold_q {knee 0.7 0.9 0.0} \
    hold_qb {knee 0.8 1.0 0.0} \
    read_q {knee 0.5 0.9 0.2} \
    read_qb {knee 0.6 1.0 0.2}]
set base {}
dict for {curve model} $models {
    dict set base $curve [curve_text [sample $grid $model]]
}

puts "make_cases: writing into $outdir"

# Make the eye of Q low the smaller.
write_case left_small $base

# Make the eye of Q high the smaller by swapping the inverters in both modes.
write_case right_small [dict create \
    hold_q [dict get $base hold_qb] \
    hold_qb [dict get $base hold_q] \
    read_q [dict get $base read_qb] \
    read_qb [dict get $base read_q]]

# Sample the base curves at 2 mV steps.
set fine_grid [even_grid 901]
set fine {}
dict for {curve model} $models {
    dict set fine $curve [curve_text [sample $fine_grid $model]]
}
write_case fine_step $fine

# Put the least PSNM margin on each of its four names, with square-law inverters.
# Hold and read take the same curves.
foreach {name trip1 trip2} {
    psnm_low_primed 0.9 0.8
    psnm_low_unprimed 0.8 0.9
    psnm_high_unprimed 1.0 1.1
    psnm_high_primed 1.1 1.0
} {
    set inverter1 [curve_text [sample $grid [list square_law $trip1]]]
    set inverter2 [curve_text [sample $grid [list square_law $trip2]]]
    write_case $name [dict create \
        hold_q $inverter1 hold_qb $inverter2 read_q $inverter1 read_qb $inverter2]
}

# Stay just inside every limit. End 0.5 mV short of VDD, start at 0.5 mV, rise 0.05 mV once.
write_case inside_limits [dict replace $base \
    hold_qb [curve_text [move_last [sample $grid [dict get $models hold_qb]] 1.7995]] \
    read_q [curve_text [move_first [sample $grid [dict get $models read_q]] 0.0005]] \
    read_qb [curve_text [raise_output [sample $grid [dict get $models read_qb]] 1.5 0.00005]]]

# Step by 5.014 mV with 360 points.
write_case one_point_too_few [dict replace $base \
    hold_q [curve_text [sample [even_grid 360] [dict get $models hold_q]]]]

# Stop 1.5 mV short of VDD.
write_case short_of_vdd [dict replace $base \
    hold_qb [curve_text [move_last [sample $grid [dict get $models hold_qb]] 1.7985]]]

# Start 1.5 mV above 0.
write_case late_start [dict replace $base \
    read_q [curve_text [move_first [sample $grid [dict get $models read_q]] 0.0015]]]

# Raise the output by 0.15 mV once.
write_case output_rises [dict replace $base \
    read_qb [curve_text [raise_output [sample $grid [dict get $models read_qb]] 1.5 0.00015]]]

# Repeat the forced value 0.25 V.
write_case repeated_point [dict replace $base \
    hold_qb [curve_text [repeat_point [sample $grid [dict get $models hold_qb]] 0.25]]]

# Leave out hold_qb.txt.
write_case missing_file [dict remove $base hold_qb]

# Empty read_qb.txt.
write_case empty_file [dict replace $base read_qb ""]

# Garble line 100 of hold_q.txt.
write_case garbled_line [dict replace $base hold_q [garble [dict get $base hold_q] 100]]

# Close the read eye of Q low. Inverter 1 reaches its 0.2 V floor at 0.5 V, and inverter 2
# never pulls Q below 0.6 V.
write_case closed_eye [dict replace $base \
    read_q [curve_text [sample $grid {knee 0.3 0.5 0.2}]] \
    read_qb [curve_text [sample $grid {knee 0.6 1.0 0.6}]]]

# Shrink the hold eye of Q low to 0.892 mV, under the 1 mV limit. Inverter 1 falls from
# 0.2 mV to 5.2 mV, sampled at 0 and then every 5 mV from 0.2 mV.
set steep [curve_text [sample [offset_grid 0.0002 0.005] {knee 0.0002 0.0052 0.0}]]
write_case eye_under_limit [dict replace $base \
    hold_q $steep \
    hold_qb [curve_text [sample $grid {knee 1.35 1.55 0.0}]]]

# Open the same eye to 1.169 mV by moving inverter 2 down by 0.1 V.
write_case eye_over_limit [dict replace $base \
    hold_q $steep \
    hold_qb [curve_text [sample $grid {knee 1.25 1.45 0.0}]]]

# Keep the hold gain of inverter 1 under 1 with the line 1.8 - 0.9 Vin.
write_case gain_below_one [dict replace $base \
    hold_q [curve_text [sample $grid {straight 0.9}]]]

puts "make_cases: done"
