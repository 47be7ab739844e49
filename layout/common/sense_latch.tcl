# StrongARM latch layout

# Draws sense_latch for the kit folder named by KIT (sky130), from that kit's latch
# geometry and latch sizes, in Magic. The block is drawn about the axis x = 0 so that it
# is its own mirror with every p net and its n partner exchanged (INP and INN, drain_p
# and drain_n, latch_p and latch_n, OUTP and OUTN), in rows from the bottom:
#   bottom rail   substrate tap strip under the VSS rail
#   row A         tail, two islands with the CLK strap's contact between them
#   row B         input pair, islands of one INP and one INN finger about a shared
#                 tail column, interdigitated ABAB
#   row C         cross-coupled n pair, islands of one finger, interdigitated ABAB
#   row D         reset switches, drain_p and latch_p on the left, latch_n and
#                 drain_n on the right, the CLK strap's contact between them
#   row E         cross-coupled p pair, as the input pair, about shared VDD columns
#   top rail      well tap strip under the VDD rail
# The matched rows B, C and E and row D end in a dummy finger butted to a tap on both
# sides, every terminal of the dummy on the tap, and leave a wider gap on the axis. A
# net of a pair runs on the left in one line of a twisted pair and on the right in the
# other, and the two cross on the axis: the gate straps of rows B, C and E and the
# drain tracks of rows B, C and E. The channels between rows carry the tracks: CLK and
# tail above A, drain_p and drain_n of B and of C above B, latch_p and latch_n of C
# under C's straps, the switch drains of D and CLK above C, and VDD and latch_p and
# latch_n of E under E's straps above D. Risers at both ends join the channels: CLK on
# both sides, drain_p and latch_p on the left, drain_n and latch_n on the right. The
# output inverters stand beyond them, OUTP on the left and OUTN on the right, their
# supplies on spines from the rails.

set here [file dirname [file normalize [info script]]]
source [file join $here draw.tcl]
source [file join $here sizes.tcl]
source [file join $here mos_rows.tcl]
source [file join $here latch_rows.tcl]
lassign [kit_folders $here] kit build
source [file join $here .. $kit latch_geometry.tcl]

# Read the kit's sizes, or the file that LATCH_SIZES names, as the tests do.
read_latch_sizes $kit [expr {[info exists env(LATCH_SIZES)] ? $env(LATCH_SIZES) : ""}]

# Fail on sizes that these islands cannot draw.
foreach role {input tail cross_n cross_p reset buffer_n buffer_p} {
    if {$latch(${role}_length) < 0.15 - 1e-9} {
        error "latch(${role}_length) is below the kit's least length of 0.15 um"
    }
    if {abs($latch(${role}_width) / 0.01 - round($latch(${role}_width) / 0.01)) > 1e-6 ||
        abs($latch(${role}_length) / 0.01 - round($latch(${role}_length) / 0.01)) > 1e-6} {
        error "the latch's sizes are drawn on a 10 nm grid, not latch(${role}_width) $latch(${role}_width) and latch(${role}_length) $latch(${role}_length)"
    }
}

load sense_latch -force
snap internal

set gap $rule(diff_space)
set centre_gap $rule(centre_gap)
set clock_gap 0.6
set pitch $rule(track_pitch)
set strap_offset [expr {$rule(endcap) + $rule(poly_space) + $rule(strap) / 2.0}]
set pad_half_y [expr {$rule(contact) / 2.0 + $rule(poly_end)}]
set strap_band [expr {$rule(endcap) + $rule(poly_space) + $rule(strap)}]
set track_reach [expr {$rule(column_via) / 2.0 + $rule(column_end_via)}]
set riser_reach [expr {$rule(track_via) / 2.0 + $rule(track_end_via)}]

# Place the rows from the bottom.
set rail 0.48
set tap_bottom 0.07
set tap_top [expr {$tap_bottom + 0.34}]
set y_a [expr {$tap_top + $rule(diff_space) + 0.02}]
set top_a [expr {$y_a + $latch(tail_width)}]
set y_clock_a [expr {$top_a + $strap_offset}]
set y_tail [expr {$y_clock_a + $pitch}]
set y_b [expr {max($top_a + $strap_band + $rule(poly_space), $y_tail + $rule(track) / 2.0 + $rule(pad) + $rule(clearance)) \
    + $rule(pair_near) + [pair_step $latch(input_length)] + $pad_half_y}]
set top_b [expr {$y_b + $latch(input_width)}]
set y_drain_low_b [expr {$top_b + $strap_offset}]
set y_drain_high_b [expr {$y_drain_low_b + $pitch}]
set y_drain_low_c [expr {$y_drain_high_b + max($pitch, $rule(riser) + $rule(riser_space))}]
set y_drain_high_c [expr {$y_drain_low_c + $pitch}]
set y_c [expr {max($top_b + 2 * $strap_band + $rule(poly_space), $y_drain_high_c + $rule(track) / 2.0)}]
set top_c [expr {$y_c + $latch(cross_n_width)}]
lassign [strap_pair_heights $y_c $top_c top $latch(cross_n_length) $pitch] y_latch_low_c y_latch_high_c
set y_latch_d [expr {max($y_latch_high_c + $pitch, $y_latch_high_c + $rule(pad) / 2.0 + $rule(column_space) + $track_reach)}]
set y_drain_d [expr {$y_latch_d + $pitch}]
set y_clock_d [expr {$y_drain_d + $pitch}]
set y_d [expr {$y_clock_d + $strap_offset}]
set top_d [expr {$y_d + $latch(reset_width)}]
set y_vdd [expr {$top_d + $strap_offset}]
set pair_depth [expr {$rule(pair_near) + [pair_step $latch(cross_p_length) $pitch]}]
set y_e [expr {max($y_vdd + $pitch + $rule(clearance), $top_d + $strap_band + $rule(poly_space) + $pad_half_y) + $pair_depth}]
set top_e [expr {$y_e + $latch(cross_p_width)}]
lassign [strap_pair_heights $y_e $top_e bottom $latch(cross_p_length) $pitch] y_latch_low_e y_latch_high_e
set rail_top_bottom [expr {$top_e + $strap_band + $rule(column_space)}]
set well_tap_bottom [expr {$rail_top_bottom + 0.07}]
set well_tap_top [expr {$well_tap_bottom + 0.34}]
set rail_top_top [expr {$well_tap_top + 0.07}]
set well_top [expr {$well_tap_top + $rule(well_enclosure)}]
set well_bottom [on_grid [expr {($top_c + $y_d) / 2.0}]]

# Draw row A, the tail, its VSS columns nearest the axis so that no tail bar rises
# beside the contact of the CLK strap or the jumper of the input straps.
set tail_left [expr {($latch(tail_fingers) + 1) / 2}]
set tail_right [expr {$latch(tail_fingers) / 2}]
# A single finger stands left of the axis, beside the contact.
set rows_a [list [lreverse [switch_island $tail_left VSS CLK tail]]]
if {$tail_right > 0} {
    lappend rows_a [switch_island $tail_right VSS CLK tail]
    set row_a [place_row n $y_a $latch(tail_width) $latch(tail_length) $rows_a [list $clock_gap]]
} else {
    set row_a [place_row n $y_a $latch(tail_width) $latch(tail_length) $rows_a {} [expr {-$clock_gap / 2.0}]]
}

# Draw row B, the input pair, and its dummies, whose pads take the top.
set row_b [place_row n $y_b $latch(input_width) $latch(input_length) \
    {*}[pair_row $latch(input_fingers) drain_p INP tail INN drain_n $gap $rule(input_centre_gap)]]
set taps_b [row_dummies $row_b {top top}]

# Draw row C, the cross-coupled n pair, and its dummies, whose pads take the bottom.
set row_c [place_row n $y_c $latch(cross_n_width) $latch(cross_n_length) \
    {*}[single_row $latch(cross_n_fingers) $gap $centre_gap]]
set taps_c [row_dummies $row_c {bottom bottom}]

# Draw row D, the reset switches, and its dummies.
set rows_d {}
set gaps_d {}
for {set k 0} {$k < $latch(reset_fingers)} {incr k} {
    lappend rows_d {drain_p CLK VDD CLK latch_p}
    lappend gaps_d $gap
}
lset gaps_d end $clock_gap
for {set k 0} {$k < $latch(reset_fingers)} {incr k} {
    lappend rows_d {latch_n CLK VDD CLK drain_n}
    lappend gaps_d $gap
}
set row_d [place_row p $y_d $latch(reset_width) $latch(reset_length) $rows_d [lrange $gaps_d 0 end-1]]
set taps_d [row_dummies $row_d {top top}]

# Draw row E, the cross-coupled p pair, and its dummies, whose pads take the top.
set row_e [place_row p $y_e $latch(cross_p_width) $latch(cross_p_length) \
    {*}[pair_row $latch(cross_p_fingers) latch_p latch_n VDD latch_p latch_n $gap $centre_gap]]
set taps_e [row_dummies $row_e {top top}]

# Set each matched row's escapes beyond its taps.
foreach row {b c e} {
    lassign [set taps_$row] left right
    set x_escape_$row [on_grid [expr {max(-$left, $right) + $rule(bar) / 2.0 + $rule(column_space)}]]
}

# Strap the gates: the tail's and the switches' CLK from between their islands, the
# matched rows by twisted pairs whose p line leaves on the left and n line on the right.
draw_strap $row_a CLK top 0.0
draw_strap $row_d CLK bottom 0.0
lassign [draw_strap_pair $row_b INP INN bottom $x_escape_b] y_inp
draw_strap_pair $row_c latch_p latch_n top $x_escape_c $pitch
draw_strap_pair $row_e latch_p latch_n bottom $x_escape_e $pitch
set y_inn $y_inp

# Set the risers beyond rows C to E, the latch risers nearest, and the inverters beyond
# them, their spines clear of the input escapes.
set riser_pitch $rule(riser_pitch)
set x_latch [on_grid [expr {max($x_escape_c, $x_escape_e, -[lindex $taps_d 0]) + $rule(pad) / 2.0 + $rule(riser) / 2.0}]]
set x_drain [expr {$x_latch + $riser_pitch}]
set x_clock [expr {$x_drain + $riser_pitch}]
set inverter_width [expr {max([island_width $latch(buffer_n_length) {VSS gate OUT}], [island_width $latch(buffer_p_length) {VDD gate OUT}]) \
    + $rule(butt_end) - $rule(diff_end) + $rule(contact_space) + $rule(contact) + $rule(tap_end)}]
set spine_half 0.15
set spine_least [expr {$x_escape_b + $rule(bar) / 2.0 + $rule(column_space) + $spine_half}]
set x_inverter [on_grid [expr {max($x_clock + $rule(riser) / 2.0 + $rule(column_space), \
    $spine_least - $spine_half - $rule(column_space) - $inverter_width)}]]

# Join the columns to the rails and tracks, and draw the tracks.
# Row A: VSS down to the rail, tail up to its track, which row B's tail reaches too.
set tail_xs [connect_columns $row_a tail $y_tail]
connect_columns $row_a VSS [expr {$rail / 2.0}] 0
lappend tail_xs {*}[connect_columns $row_b tail $y_tail]
track $y_tail [expr {[tcl::mathfunc::min {*}$tail_xs] - $track_reach}] [expr {[tcl::mathfunc::max {*}$tail_xs] + $track_reach}]

# Row B drains and row C sources on twisted pairs of their own above B, so that no bar
# from above meets one from below. The drain risers join them.
set landed [connect_pair $row_b drain_p drain_n $y_drain_low_b $y_drain_high_b]
draw_track_pair $y_drain_low_b $y_drain_high_b [pair_ends $landed [expr {-$x_drain - $riser_reach}] [expr {$x_drain + $riser_reach}]] left
set landed [connect_pair $row_c drain_p drain_n $y_drain_low_c $y_drain_high_c]
draw_track_pair $y_drain_low_c $y_drain_high_c [pair_ends $landed [expr {-$x_drain - $riser_reach}] [expr {$x_drain + $riser_reach}]] right

# Row C drains on the twisted pair under its straps, carried out to the inverters.
set landed_c [connect_pair $row_c latch_p latch_n $y_latch_low_c $y_latch_high_c]

# Row D's switch drains on tracks of one side each, VDD up to its track.
set xs [connect_columns $row_d latch_p $y_latch_d]
track $y_latch_d [expr {-$x_latch - $riser_reach}] [expr {[tcl::mathfunc::max {*}$xs] + $track_reach}]
set xs [connect_columns $row_d latch_n $y_latch_d]
track $y_latch_d [expr {[tcl::mathfunc::min {*}$xs] - $track_reach}] [expr {$x_latch + $riser_reach}]
set xs [connect_columns $row_d drain_p $y_drain_d]
track $y_drain_d [expr {-$x_drain - $riser_reach}] [expr {[tcl::mathfunc::max {*}$xs] + $track_reach}]
set xs [connect_columns $row_d drain_n $y_drain_d]
track $y_drain_d [expr {[tcl::mathfunc::min {*}$xs] - $track_reach}] [expr {$x_drain + $riser_reach}]
connect_columns $row_d VDD $y_vdd

# Row E drains on a twisted pair above D, and its sources up to the rail.
set landed [connect_pair $row_e latch_p latch_n $y_latch_low_e $y_latch_high_e]
draw_track_pair $y_latch_low_e $y_latch_high_e [pair_ends $landed [expr {-$x_latch - $riser_reach}] [expr {$x_latch + $riser_reach}]] left
set y_rail_top [expr {($rail_top_bottom + $rail_top_top) / 2.0}]
connect_columns $row_e VDD $y_rail_top 0

# Draw the strap escapes. INP and INN leave on the track level for their ports, and the
# latch pairs of rows C and E land on their own tracks.
foreach sign {-1 1} {
    local_stack [expr {$sign * $x_escape_b}] $y_inp
    track_via [expr {$sign * $x_escape_b}] $y_inp
    local_stack [expr {$sign * $x_escape_c}] $y_latch_low_c
    track_via [expr {$sign * $x_escape_c}] $y_latch_low_c
    local_stack [expr {$sign * $x_escape_e}] $y_latch_low_e
    track_via [expr {$sign * $x_escape_e}] $y_latch_low_e
}

# The CLK straps of rows A and D climb to their tracks between their islands.
local_stack 0.0 $y_clock_a
track_via 0.0 $y_clock_a
local_stack 0.0 $y_clock_d
track_via 0.0 $y_clock_d
track $y_clock_a [expr {-$x_clock - $riser_reach}] [expr {$x_clock + $riser_reach}]
track $y_clock_d [expr {-$x_clock - $riser_reach}] [expr {$x_clock + $riser_reach}]
riser [expr {-$x_clock}] $y_clock_a $y_clock_d [list $y_clock_a $y_clock_d]
riser $x_clock $y_clock_a $y_clock_d [list $y_clock_a $y_clock_d]

# Join the drain tracks of rows B, C and D by risers.
riser [expr {-$x_drain}] $y_drain_low_b $y_drain_d [list $y_drain_low_b $y_drain_low_c $y_drain_d]
riser $x_drain $y_drain_low_b $y_drain_d [list $y_drain_low_b $y_drain_low_c $y_drain_d]

# Draw the output inverters: n in line with row C, p in line with row D, and their
# gates on a pad at the latch track that feeds them. The left one reads latch_p and
# drives OUTP, the right one reads latch_n and drives OUTN.
set half_contact [expr {$rule(contact) / 2.0}]
set n_y0 [on_grid [expr {min($y_c + ($latch(cross_n_width) - $latch(buffer_n_width)) / 2.0, $top_c - $latch(buffer_n_width))}]]
set p_y0 [on_grid [expr {$y_d + ($latch(reset_width) - $latch(buffer_p_width)) / 2.0}]]
set p_y0 [expr {max($p_y0, $well_bottom + $rule(well_enclosure))}]
set n_width [island_width $latch(buffer_n_length) {VSS gate OUT}]
set p_width [island_width $latch(buffer_p_length) {VDD gate OUT}]
set inverter_span 0.0
foreach {side sign latch_net y_pad output} [list left -1 latch_p $y_latch_low_c OUTP right 1 latch_n $y_latch_low_c OUTN] {
    # Place both islands with their output columns on one line.
    if {$side eq "left"} {
        set n_island [draw_island n [expr {-$x_inverter - $n_width}] $n_y0 $latch(buffer_n_width) $latch(buffer_n_length) [list VSS $latch_net $output]]
        set p_island [draw_island p [expr {-$x_inverter - $p_width}] $p_y0 $latch(buffer_p_width) $latch(buffer_p_length) [list VDD $latch_net $output]]
    } else {
        set n_island [draw_island n $x_inverter $n_y0 $latch(buffer_n_width) $latch(buffer_n_length) [list $output $latch_net VSS]]
        set p_island [draw_island p $x_inverter $p_y0 $latch(buffer_p_width) $latch(buffer_p_length) [list $output $latch_net VDD]]
    }
    set x_out [lindex [dict get $n_island columns] [expr {$side eq "left" ? 2 : 0}]]
    set x_ground [lindex [dict get $n_island columns] [expr {$side eq "left" ? 0 : 2}]]
    set x_supply [lindex [dict get $p_island columns] [expr {$side eq "left" ? 0 : 2}]]
    lassign [dict get $n_island gates] x_n_gate
    lassign [dict get $p_island gates] x_p_gate

    # Join the outputs by one bar.
    lassign [dict get $n_island vias] n_bottom n_top
    lassign [dict get $p_island vias] p_bottom p_top
    column_bar $x_out $n_bottom $p_top

    # Carry both gates to a pad over the ground column and climb to the latch track.
    set reach [expr {$half_contact + $rule(poly_end)}]
    set half_strap [expr {$rule(strap) / 2.0}]
    rect poly [expr {$x_n_gate - $latch(buffer_n_length) / 2.0}] [dict get $n_island y1] [expr {$x_n_gate + $latch(buffer_n_length) / 2.0}] $y_pad
    rect poly [expr {$x_p_gate - $latch(buffer_p_length) / 2.0}] $y_pad [expr {$x_p_gate + $latch(buffer_p_length) / 2.0}] [dict get $p_island y0]
    set pad_x0 [expr {min($x_ground, $x_n_gate - $latch(buffer_n_length) / 2.0, $x_p_gate - $latch(buffer_p_length) / 2.0)}]
    set pad_x1 [expr {max($x_ground, $x_n_gate + $latch(buffer_n_length) / 2.0, $x_p_gate + $latch(buffer_p_length) / 2.0)}]
    rect poly [expr {min($pad_x0, $x_ground - $reach)}] [expr {$y_pad - $half_strap}] [expr {max($pad_x1, $x_ground + $reach)}] [expr {$y_pad + $half_strap}]
    square poly_contact $x_ground $y_pad $rule(contact)
    rect local [expr {$x_ground - $half_contact - $rule(local_end)}] [expr {$y_pad - $half_contact}] \
        [expr {$x_ground + $half_contact + $rule(local_end)}] [expr {$y_pad + $half_contact}]
    local_stack $x_ground $y_pad
    track_via $x_ground $y_pad

    # Butt a tap on each source, which the spine beyond reaches.
    set n_island [butted_tap $n_island $side]
    set p_island [butted_tap $p_island $side]
    foreach island [list $n_island $p_island] x_source [list $x_ground $x_supply] {
        lassign [dict get $island vias] bottom top
        column_bar $x_source $bottom $top
    }
    set inverter_span [expr {max($inverter_span, abs([dict get $n_island tap_edge]), abs([dict get $p_island tap_edge]))}]
    set inverter_data($side) [list $x_out $x_ground $x_supply [dict get $n_island vias] [dict get $p_island vias]]
}

# Draw the spines and rails.
set x_spine [on_grid [expr {max($spine_least, $inverter_span + $rule(column_space) + $spine_half)}]]
set x_outer [expr {$x_spine + $spine_half}]
foreach side {left right} sign {-1 1} {
    lassign $inverter_data($side) x_out x_ground x_supply n_vias p_vias
    set spine_x0 [expr {$sign * $x_spine - $spine_half}]
    set spine_x1 [expr {$sign * $x_spine + $spine_half}]
    lassign $n_vias n_bottom n_top
    lassign $p_vias p_bottom p_top
    rect column $spine_x0 0.0 $spine_x1 $n_top
    rect column [expr {min($x_ground, $sign * $x_spine)}] $n_bottom [expr {max($x_ground, $sign * $x_spine)}] $n_top
    rect column $spine_x0 [expr {min($p_bottom, $y_vdd - $track_reach)}] $spine_x1 $rail_top_top
    rect column [expr {min($x_supply, $sign * $x_spine)}] $p_bottom [expr {max($x_supply, $sign * $x_spine)}] $p_top
    track_via [expr {$sign * $x_spine}] $y_vdd
}
track $y_vdd [expr {-$x_spine - $track_reach}] [expr {$x_spine + $track_reach}]

# Draw row C's latch pair out to the inverters, and the risers that join it to row D's
# tracks and row E's pair.
set inverter_gate [lindex $inverter_data(left) 1]
draw_track_pair $y_latch_low_c $y_latch_high_c [pair_ends $landed_c [expr {$inverter_gate - $track_reach}] [expr {-$inverter_gate + $track_reach}]] left
set latch_vias [list $y_latch_low_c $y_latch_d $y_latch_low_e]
riser [expr {-$x_latch}] $y_latch_low_c $y_latch_low_e $latch_vias
riser $x_latch $y_latch_low_c $y_latch_low_e $latch_vias

# Draw the port stubs of INP and INN out to the edges.
track $y_inp [expr {-$x_outer}] [expr {-$x_escape_b + $track_reach}]
track $y_inn [expr {$x_escape_b - $track_reach}] $x_outer

# Draw the substrate tap strip and VSS rail, and the well tap strip and VDD rail.
set strip_inset $rule(well_enclosure)
rect tap_n [expr {-$x_outer + $strip_inset}] $tap_bottom [expr {$x_outer - $strip_inset}] $tap_top
rect tap_p [expr {-$x_outer + $strip_inset}] $well_tap_bottom [expr {$x_outer - $strip_inset}] $well_tap_top
foreach {kind bottom} [list n $tap_bottom p $well_tap_bottom] {
    set y [expr {$bottom + (0.34 - $rule(contact)) / 2.0}]
    set count [expr {int(floor((2 * ($x_outer - $strip_inset - $rule(tap_end)) - $rule(contact)) / ($rule(contact) + $rule(contact_space)))) + 1}]
    set span [expr {$count * $rule(contact) + ($count - 1) * $rule(contact_space)}]
    set x [expr {-[grid_down [expr {$span / 2.0}]]}]
    for {set k 0} {$k < $count} {incr k} {
        rect tap_contact_$kind $x $y [expr {$x + $rule(contact)}] [expr {$y + $rule(contact)}]
        set x [expr {$x + $rule(contact) + $rule(contact_space)}]
    }
    set x_first [expr {-[grid_down [expr {$span / 2.0}]]}]
    rect local [expr {$x_first - $rule(local_end)}] $y [expr {$x_first + $span + $rule(local_end)}] [expr {$y + $rule(contact)}]
    set count [expr {int(floor(($span - $rule(local_via)) / ($rule(local_via) + $rule(local_via_space)))) + 1}]
    set via_span [expr {$count * $rule(local_via) + ($count - 1) * $rule(local_via_space)}]
    set x [expr {-[grid_down [expr {$via_span / 2.0}]]}]
    for {set k 0} {$k < $count} {incr k} {
        rect local_via $x $y [expr {$x + $rule(local_via)}] [expr {$y + $rule(local_via)}]
        set x [expr {$x + $rule(local_via) + $rule(local_via_space)}]
    }
}
rect column [expr {-$x_outer}] 0.0 $x_outer $rail
rect column [expr {-$x_outer}] $rail_top_bottom $x_outer $rail_top_top

# Draw the well over rows D and E, the inverters' p devices and the well tap strip.
rect well [expr {-$x_outer}] $well_bottom $x_outer $well_top

# Label the ports in the order of the schematic, each over its whole shape, and the
# inner nets on their tracks.
set half_riser [expr {$rule(riser) / 2.0}]
set half_track [expr {$rule(track) / 2.0}]
set half_bar [expr {$rule(bar) / 2.0}]
port_at CLK $layer(riser) [expr {-$x_clock - $half_riser}] [expr {$y_clock_a - $half_riser}] [expr {-$x_clock + $half_riser}] [expr {$y_clock_d + $half_riser}] 1 clock input
port_at INP $layer(track) [expr {-$x_outer}] [expr {$y_inp - $half_track}] [expr {-$x_escape_b + $track_reach}] [expr {$y_inp + $half_track}] 2 signal input
port_at INN $layer(track) [expr {$x_escape_b - $track_reach}] [expr {$y_inn - $half_track}] $x_outer [expr {$y_inn + $half_track}] 3 signal input
foreach side {left right} name {OUTP OUTN} index {4 5} {
    lassign $inverter_data($side) x_out - - n_vias p_vias
    port_at $name $layer(column) [expr {$x_out - $half_bar}] [lindex $n_vias 0] [expr {$x_out + $half_bar}] [lindex $p_vias 1] $index signal output
}
port_at VDD $layer(column) [expr {-$x_outer}] $rail_top_bottom $x_outer $rail_top_top 6 power
port_at VSS $layer(column) [expr {-$x_outer}] 0.0 $x_outer $rail 7 ground
foreach {name x y} [list tail 0.0 $y_tail drain_p -1.0 $y_drain_low_b drain_n 1.0 $y_drain_low_b latch_p -1.0 $y_latch_low_c latch_n 1.0 $y_latch_low_c] {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer(track)
}

# Join bars that land close together, and write the views.
join_landings
box [um [expr {-$x_outer}]] 0um [um $x_outer] [um $well_top]
property FIXED_BBOX [box values]
property LEFclass BLOCK
write_views sense_latch $build -pinonly
puts [format "sense_latch: %.3f x %.3f um" [expr {2 * $x_outer}] $well_top]
quit -noprompt
