# Transistor row helpers

# Helpers for blocks drawn as rows of transistor islands: each island is a strip of
# diffusion whose gates cross it, and wires leave it in four levels, named by role so
# that each kit's geometry file maps them onto its layers and rules (arrays layer and
# rule, in um):
#   local   joins the contacts of one column and a gate strap (SKY130 li)
#   column  runs from a column or a strap to a track (SKY130 metal 1)
#   track   runs along a channel between rows (SKY130 metal 2)
#   riser   runs across the channels at the block's ends, and jumps where the lines
#           of a twisted pair cross (SKY130 metal 3)
# Coordinates are absolute, in um, with x = 0 on the block's axis.

# Format a length for Magic.
proc um {value} {
    format %.3fum $value
}

# Round a coordinate to the 5 nm grid.
proc on_grid {value} {
    expr {round($value / 0.005) * 0.005}
}

# Round a length down to the 5 nm grid.
proc grid_down {value} {
    expr {floor($value / 0.005 + 1e-6) * 0.005}
}

# Paint a rectangle of a role's layer.
proc rect {role x0 y0 x1 y1} {
    if {$x1 - $x0 < 0.0049 || $y1 - $y0 < 0.0049} {
        error "an empty rectangle of $role from $x0 $y0 to $x1 $y1"
    }
    box [um [on_grid $x0]] [um [on_grid $y0]] [um [on_grid $x1]] [um [on_grid $y1]]
    paint $::layer($role)
}

# Paint a square of a role's layer centred on a point.
proc square {role x y size} {
    set half [expr {$size / 2.0}]
    rect $role [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Place the columns and gates of an island from its left edge x0. items alternates
# column nets and gate nets, beginning and ending with a column. Returns a dict of x0,
# x1, columns {x net ...} and gates {x net ...}.
proc island_layout {x0 length items} {
    if {[llength $items] < 3 || [llength $items] % 2 == 0} {
        error "an island alternates columns and gates, from a column to a column, not '$items'"
    }
    set half_contact [expr {$::rule(contact) / 2.0}]
    set column_to_gate [expr {$half_contact + $::rule(contact_to_gate) + $length / 2.0}]
    set x [expr {$x0 + $::rule(diff_end) + $half_contact}]
    set columns {}
    set gates {}
    set index 0
    foreach name $items {
        if {$index % 2 == 0} {
            lappend columns $x $name
        } else {
            lappend gates $x $name
        }
        if {$index < [llength $items] - 1} {
            set x [expr {$x + $column_to_gate}]
        }
        incr index
    }
    dict create x0 $x0 x1 [expr {$x + $half_contact + $::rule(diff_end)}] columns $columns gates $gates
}

# Width of an island.
proc island_width {length items} {
    dict get [island_layout 0.0 $length $items] x1
}

# Bottom edges of the contacts across a strip of a width from y0, as many as fit.
proc contact_rows {y0 width} {
    set contact $::rule(contact)
    set pitch [expr {$contact + $::rule(contact_space)}]
    set count [expr {int(floor(($width - 2 * $::rule(diff_side) - $contact) / $pitch + 1e-6)) + 1}]
    if {$count < 1} {
        error "a strip $width um wide holds no contact"
    }
    set span [expr {$count * $contact + ($count - 1) * $::rule(contact_space)}]
    set first [expr {$y0 + max($::rule(diff_side), [grid_down [expr {($width - $span) / 2.0}]])}]
    set rows {}
    for {set k 0} {$k < $count} {incr k} {
        lappend rows [expr {$first + $k * $pitch}]
    }
    return $rows
}

# Span of a column's local bar over its contacts: bottom and top.
proc local_span {rows} {
    list [expr {[lindex $rows 0] - $::rule(local_end)}] \
        [expr {[lindex $rows end] + $::rule(contact) + $::rule(local_end)}]
}

# Bottom edges of the local-to-column vias along a local bar, as many as fit.
proc via_rows {bottom top} {
    set via $::rule(local_via)
    set pitch [expr {$via + $::rule(local_via_space)}]
    set count [expr {int(floor(($top - $bottom - $via) / $pitch + 1e-6)) + 1}]
    set span [expr {$count * $via + ($count - 1) * $::rule(local_via_space)}]
    set first [expr {$bottom + [grid_down [expr {($top - $bottom - $span) / 2.0}]]}]
    set rows {}
    for {set k 0} {$k < $count} {incr k} {
        lappend rows [expr {$first + $k * $pitch}]
    }
    return $rows
}

# Draw an island of kind n or p: diffusion from x0 and y0, gates of the length across
# it with their end caps, and every column's contacts and local bar, with vias to the
# column level unless with_vias is 0. Returns the layout of island_layout with kind, y0,
# y1, length and vias, the span of the column level that covers each column's vias.
proc draw_island {kind x0 y0 width length items {with_vias 1}} {
    set island [island_layout $x0 $length $items]
    set y1 [expr {$y0 + $width}]
    rect diff_$kind $x0 $y0 [dict get $island x1] $y1

    # Contact every column and join its contacts.
    set rows [contact_rows $y0 $width]
    lassign [local_span $rows] local_bottom local_top
    set vias [via_rows $local_bottom $local_top]
    set half_contact [expr {$::rule(contact) / 2.0}]
    foreach {x net} [dict get $island columns] {
        foreach y $rows {
            rect diff_contact_$kind [expr {$x - $half_contact}] $y [expr {$x + $half_contact}] [expr {$y + $::rule(contact)}]
        }
        rect local [expr {$x - $half_contact}] $local_bottom [expr {$x + $half_contact}] $local_top
        if {!$with_vias} continue
        foreach y $vias {
            rect local_via [expr {$x - $::rule(local_via) / 2.0}] $y [expr {$x + $::rule(local_via) / 2.0}] [expr {$y + $::rule(local_via)}]
        }
    }

    # Draw the gates.
    foreach {x net} [dict get $island gates] {
        rect poly [expr {$x - $length / 2.0}] [expr {$y0 - $::rule(endcap)}] [expr {$x + $length / 2.0}] [expr {$y1 + $::rule(endcap)}]
    }
    dict set island kind $kind
    dict set island y0 $y0
    dict set island y1 $y1
    dict set island length $length
    dict set island vias [list [expr {[lindex $vias 0] - $::rule(column_end)}] \
        [expr {[lindex $vias end] + $::rule(local_via) + $::rule(column_end)}]]
    return $island
}

# Centre of a gate strap's band above (top) or below (bottom) the strips from y0 to y1.
proc strap_centre {y0 y1 side} {
    set offset [expr {$::rule(endcap) + $::rule(poly_space) + $::rule(strap) / 2.0}]
    if {$side eq "top"} {
        return [expr {$y1 + $offset}]
    }
    return [expr {$y0 - $offset}]
}

# Join the gates of one net in a list of islands by a strap in the band on one side,
# with a poly contact over each gate and a local bar along them, carried on to the x
# of escape when given. Returns the centre y of the strap.
proc draw_strap {islands net side {escape ""}} {
    set gates {}
    foreach island $islands {
        foreach {x name} [dict get $island gates] {
            if {$name eq $net} {
                lappend gates $x
            }
        }
    }
    if {[llength $gates] == 0} {
        error "no gate of $net to strap"
    }
    set island [lindex $islands 0]
    set length [dict get $island length]
    set y0 [dict get $island y0]
    set y1 [dict get $island y1]
    set centre [strap_centre $y0 $y1 $side]
    set half_strap [expr {$::rule(strap) / 2.0}]
    set half_contact [expr {$::rule(contact) / 2.0}]
    set reach [expr {max($length / 2.0, $half_contact + $::rule(poly_end))}]
    set left [expr {[tcl::mathfunc::min {*}$gates] - $reach}]
    set right [expr {[tcl::mathfunc::max {*}$gates] + $reach}]

    # Carry each gate to the strap and draw the strap.
    foreach x $gates {
        if {$side eq "top"} {
            rect poly [expr {$x - $length / 2.0}] $y1 [expr {$x + $length / 2.0}] $centre
        } else {
            rect poly [expr {$x - $length / 2.0}] $centre [expr {$x + $length / 2.0}] $y0
        }
        square poly_contact $x $centre $::rule(contact)
    }
    rect poly $left [expr {$centre - $half_strap}] $right [expr {$centre + $half_strap}]

    # Join the contacts and carry the bar to the escape.
    set local_left [expr {[tcl::mathfunc::min {*}$gates] - $half_contact - $::rule(local_end)}]
    set local_right [expr {[tcl::mathfunc::max {*}$gates] + $half_contact + $::rule(local_end)}]
    if {$escape ne ""} {
        set local_left [expr {min($local_left, $escape - $half_contact)}]
        set local_right [expr {max($local_right, $escape + $half_contact)}]
    }
    rect local $local_left [expr {$centre - $half_contact}] $local_right [expr {$centre + $half_contact}]
    return $centre
}

# Draw a stack from the local level to the column level at a point: a via and the
# column pad around it.
proc local_stack {x y} {
    square local_via $x $y $::rule(local_via)
    rect column [expr {$x - $::rule(bar) / 2.0}] [expr {$y - $::rule(pad) / 2.0}] \
        [expr {$x + $::rule(bar) / 2.0}] [expr {$y + $::rule(pad) / 2.0}]
}

# Draw a via from the column level to the track level at a point.
proc track_via {x y} {
    square column_via $x $y $::rule(column_via)
}

# Draw a via from the track level to the riser level at a point.
proc riser_via {x y} {
    square track_via $x $y $::rule(track_via)
}

# Draw a column bar at x from y0 to y1.
proc column_bar {x y0 y1} {
    set half [expr {$::rule(bar) / 2.0}]
    rect column [expr {$x - $half}] [expr {min($y0, $y1)}] [expr {$x + $half}] [expr {max($y0, $y1)}]
}

# Carry every column of a net in a list of islands by a bar to the centre y of a track,
# ending in a via to it, or to a rail of the column level when via is 0. Returns the
# columns' x.
proc connect_columns {islands net target {via 1}} {
    set xs {}
    set reach [expr {$::rule(column_via) / 2.0 + $::rule(column_end_via)}]
    foreach island $islands {
        lassign [dict get $island vias] bottom top
        foreach {x name} [dict get $island columns] {
            if {$name ne $net} continue
            column_bar $x [expr {min($bottom, $target - $reach)}] [expr {max($top, $target + $reach)}]
            if {$via} {
                track_via $x $target
                lappend ::landings($target) $x
            }
            lappend xs $x
        }
    }
    return $xs
}

# Join bars that land on one track too close to keep the column level's spacing. Two
# such bars belong to one net, since no bar of another fits between them.
proc join_landings {} {
    set reach [expr {$::rule(column_via) / 2.0 + $::rule(column_end_via)}]
    set closest [expr {$::rule(bar) + $::rule(column_space)}]
    foreach y [array names ::landings] {
        set xs [lsort -real -unique $::landings($y)]
        foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
            if {$b - $a < $closest - 1e-6} {
                rect column $a [expr {$y - $reach}] $b [expr {$y + $reach}]
            }
        }
    }
}

# Draw a track of the track level centred at y from x0 to x1.
proc track {y x0 x1} {
    set half [expr {$::rule(track) / 2.0}]
    rect track [expr {min($x0, $x1)}] [expr {$y - $half}] [expr {max($x0, $x1)}] [expr {$y + $half}]
}

# Draw a riser of the riser level at x from y0 to y1, with a via to the track level at
# each y of vias.
proc riser {x y0 y1 vias} {
    set half [expr {$::rule(riser) / 2.0}]
    rect riser [expr {$x - $half}] [expr {min($y0, $y1) - $half}] [expr {$x + $half}] [expr {max($y0, $y1) + $half}]
    foreach y $vias {
        riser_via $x $y
    }
}

# Step between the two lines of a twisted pair of straps for gates of a length: the
# local level's pitch where neighbouring pads keep the poly spacing side by side, and
# else enough for the pads to keep it one above the other, but at least least.
proc pair_step {length {least 0.0}} {
    set half_contact [expr {$::rule(contact) / 2.0}]
    set pad [expr {2 * max($length / 2.0, $half_contact + $::rule(poly_side))}]
    set pitch [expr {$::rule(contact) + 2 * $::rule(contact_to_gate) + $length}]
    if {$pitch - $pad >= $::rule(poly_space) - 1e-9} {
        set step [expr {$::rule(contact) + $::rule(local_space)}]
    } else {
        set step [expr {2 * ($half_contact + $::rule(poly_end)) + $::rule(poly_space) + 0.01}]
    }
    expr {max($step, $least)}
}

# Heights of a twisted pair of straps for gates of a length beside a strip from y0 to
# y1, on its top or bottom, at least least apart: the near line and the far one.
proc strap_pair_heights {y0 y1 side length {least 0.0}} {
    set step [pair_step $length $least]
    if {$side eq "top"} {
        set near [expr {$y1 + $::rule(pair_near)}]
        return [list $near [expr {$near + $step}]]
    }
    set near [expr {$y0 - $::rule(pair_near)}]
    list $near [expr {$near - $step}]
}

# Draw a twisted pair of straps for the gates of nets p and n in a list of islands, on
# one side. Left of x = 0 the gates of p reach the near line and those of n the far
# one, right of it the other way about, so that the pair is its own mirror with p and n
# exchanged. The lines cross at x = 0, n on a jumper of the column level and p on an
# upright of the local level. p's near line runs out to -escape and n's to +escape.
# The lines stand at least least apart. Returns the near and far heights.
proc draw_strap_pair {islands p n side escape {least 0.0}} {
    set first [lindex $islands 0]
    set length [dict get $first length]
    set y0 [dict get $first y0]
    set y1 [dict get $first y1]
    lassign [strap_pair_heights $y0 $y1 $side $length $least] near far
    set half_contact [expr {$::rule(contact) / 2.0}]
    set pad_half_x [expr {max($length / 2.0, $half_contact + $::rule(poly_side))}]
    set pad_half_y [expr {$half_contact + $::rule(poly_end)}]
    set edge [expr {$side eq "top" ? $y1 : $y0}]

    # Carry each gate to its line and give it a pad and a contact there.
    foreach key {p,left p,right n,left n,right} {
        set reach($key) {}
    }
    foreach island $islands {
        foreach {x net} [dict get $island gates] {
            if {$net ne $p && $net ne $n} continue
            set which [expr {$net eq $p ? "p" : "n"}]
            set half [expr {$x < 0 ? "left" : "right"}]
            set y [expr {($which eq "p") == ($x < 0) ? $near : $far}]
            rect poly [expr {$x - $length / 2.0}] [expr {min($edge, $y)}] [expr {$x + $length / 2.0}] [expr {max($edge, $y)}]
            rect poly [expr {$x - $pad_half_x}] [expr {$y - $pad_half_y}] [expr {$x + $pad_half_x}] [expr {$y + $pad_half_y}]
            square poly_contact $x $y $::rule(contact)
            lappend reach($which,$half) $x
        }
    }
    if {[llength [concat $reach(p,left) $reach(p,right)]] == 0 || [llength [concat $reach(n,left) $reach(n,right)]] == 0} {
        error "the pair [list $p $n] has a net without a gate to strap"
    }

    set line_end [expr {$half_contact + $::rule(local_end)}]
    set inner $half_contact
    set outer [expr {$inner + $::rule(local_space)}]
    set low [expr {min($near, $far)}]
    set high [expr {max($near, $far)}]

    # With one finger of each device a net may have no gate on one side, and a far line
    # without gates shrinks to the stub of the crossing.
    if {[llength $reach(p,right)] == 0} {
        set reach(p,right) $inner
    }
    if {[llength $reach(n,left)] == 0} {
        set reach(n,left) [expr {-$outer - $::rule(contact)}]
    }

    # Draw p's lines and its upright at x = 0.
    rect local [expr {-$escape - $half_contact}] [expr {$near - $half_contact}] $inner [expr {$near + $half_contact}]
    rect local [expr {-$inner}] [expr {$far - $half_contact}] [expr {[tcl::mathfunc::max {*}$reach(p,right)] + $line_end}] [expr {$far + $half_contact}]
    rect local [expr {-$inner}] [expr {$low - $half_contact}] $inner [expr {$high + $half_contact}]

    # Draw n's lines and its jumper over p's upright.
    set via_x [expr {$outer + $::rule(local_via) / 2.0}]
    rect local [expr {[tcl::mathfunc::min {*}$reach(n,left)] - $line_end}] [expr {$far - $half_contact}] [expr {-$outer}] [expr {$far + $half_contact}]
    rect local $outer [expr {$near - $half_contact}] [expr {$escape + $half_contact}] [expr {$near + $half_contact}]
    local_stack [expr {-$via_x}] $far
    local_stack $via_x $near
    set half_bar [expr {$::rule(bar) / 2.0}]
    set half_pad [expr {$::rule(pad) / 2.0}]
    rect column [expr {-$via_x - $half_bar}] [expr {$low - $half_pad}] [expr {-$via_x + $half_bar}] [expr {$high + $half_pad}]
    rect column [expr {-$via_x - $half_bar}] [expr {$near - $half_pad}] [expr {$via_x + $half_bar}] [expr {$near + $half_pad}]
    list $near $far
}

# Carry the columns of nets p and n in a list of islands to a twisted pair of tracks at
# first and second: left of x = 0 p lands at first and n at second, right of it the
# other way about.
# Returns a dict of the landing x on each part: p,left p,right n,left n,right.
proc connect_pair {islands p n first second} {
    set landed [dict create p,left {} p,right {} n,left {} n,right {}]
    set reach [expr {$::rule(column_via) / 2.0 + $::rule(column_end_via)}]
    foreach island $islands {
        lassign [dict get $island vias] bottom top
        foreach {x net} [dict get $island columns] {
            if {$net ne $p && $net ne $n} continue
            set which [expr {$net eq $p ? "p" : "n"}]
            set y [expr {($which eq "p") == ($x < 0) ? $first : $second}]
            column_bar $x [expr {min($bottom, $y - $reach)}] [expr {max($top, $y + $reach)}]
            track_via $x $y
            lappend ::landings($y) $x
            dict lappend landed $which,[expr {$x < 0 ? "left" : "right"}] $x
        }
    }
    return $landed
}

# Draw a twisted pair of tracks for nets p and n at heights first and second. Left of
# x = 0 p runs at first and n at second, right of it the other way about. p crosses on
# an upright of the track level and n on a jumper of the riser level, whose upright
# stands at its left or right end (upright), so that two pairs in one channel keep
# apart. ends gives the outer end of each part, a dict like the one of connect_pair,
# and the parts reach past the crossing.
proc draw_track_pair {first second ends upright} {
    set half [expr {$::rule(track) / 2.0}]
    set cross [expr {$::rule(cross_width) / 2.0}]
    set gap [expr {$cross + $::rule(track_space)}]
    set via_x [expr {$gap + $::rule(track_via) / 2.0 + $::rule(track_end_via)}]
    set least [expr {$via_x + $::rule(track_via) / 2.0 + $::rule(track_end_via)}]
    set bottom [expr {min($first, $second)}]
    set top [expr {max($first, $second)}]

    # p: first on the left, across at x = 0, second on the right.
    rect track [expr {min(-$cross, [dict get $ends p,left])}] [expr {$first - $half}] $cross [expr {$first + $half}]
    rect track [expr {-$cross}] [expr {$bottom - $half}] $cross [expr {$top + $half}]
    rect track [expr {-$cross}] [expr {$second - $half}] [expr {max($cross, [dict get $ends p,right])}] [expr {$second + $half}]

    # n: second on the left to a via, over the jumper, first on the right from a via.
    rect track [expr {min(-$least, [dict get $ends n,left])}] [expr {$second - $half}] [expr {-$gap}] [expr {$second + $half}]
    rect track $gap [expr {$first - $half}] [expr {max($least, [dict get $ends n,right])}] [expr {$first + $half}]
    riser_via [expr {-$via_x}] $second
    riser_via $via_x $first
    set half_riser [expr {$::rule(riser) / 2.0}]
    if {$upright eq "left"} {
        rect riser [expr {-$via_x - $half_riser}] [expr {$bottom - $half_riser}] [expr {-$via_x + $half_riser}] [expr {$top + $half_riser}]
        rect riser [expr {-$via_x - $half_riser}] [expr {$first - $half_riser}] [expr {$via_x + $half_riser}] [expr {$first + $half_riser}]
    } else {
        rect riser [expr {-$via_x - $half_riser}] [expr {$second - $half_riser}] [expr {$via_x + $half_riser}] [expr {$second + $half_riser}]
        rect riser [expr {$via_x - $half_riser}] [expr {$bottom - $half_riser}] [expr {$via_x + $half_riser}] [expr {$top + $half_riser}]
    }
}

# Outer ends of the four parts of a twisted pair of tracks from the landings of
# connect_pair, each a via's reach past its last landing, and p's left part and n's
# right part carried on to left and right, where they leave the pair.
proc pair_ends {landed left right} {
    set reach [expr {$::rule(column_via) / 2.0 + $::rule(column_end_via)}]
    set ends [dict create]
    foreach key {p,left n,left} {
        set xs [dict get $landed $key]
        dict set ends $key [expr {([llength $xs] ? [tcl::mathfunc::min {*}$xs] : 0.0) - $reach}]
    }
    foreach key {p,right n,right} {
        set xs [dict get $landed $key]
        dict set ends $key [expr {([llength $xs] ? [tcl::mathfunc::max {*}$xs] : 0.0) + $reach}]
    }
    dict set ends p,left [expr {min([dict get $ends p,left], $left)}]
    dict set ends n,right [expr {max([dict get $ends n,right], $right)}]
    return $ends
}

# Draw a dummy island of one gate, its contacts, gate and a butted tap on its outer
# side all joined by one local slab, so that the dummy ties to the substrate or well
# and drops out of the netlist. The gate's contact pad lies in the strap band on the
# pad side. outer is left or right, the side of the tap. Returns the island with tap,
# the outer edge of the tap.
proc draw_dummy {kind x0 y0 width length outer pad} {
    set island [draw_island $kind $x0 $y0 $width $length [list dummy dummy dummy] 0]
    set half_contact [expr {$::rule(contact) / 2.0}]
    set rows [contact_rows $y0 $width]
    lassign [local_span $rows] local_bottom local_top

    # Butt the tap on the outer side.
    set island [butted_tap $island $outer]
    # Carry the gate to its pad.
    lassign [dict get $island gates] gate_x
    set y1 [expr {$y0 + $width}]
    set centre [strap_centre $y0 $y1 $pad]
    set reach [expr {max($length / 2.0, $half_contact + $::rule(poly_end))}]
    set half_strap [expr {$::rule(strap) / 2.0}]
    if {$pad eq "top"} {
        rect poly [expr {$gate_x - $length / 2.0}] $y1 [expr {$gate_x + $length / 2.0}] $centre
        rect local [expr {$gate_x - $half_contact - $::rule(local_end)}] $local_top \
            [expr {$gate_x + $half_contact + $::rule(local_end)}] [expr {$centre + $half_contact}]
    } else {
        rect poly [expr {$gate_x - $length / 2.0}] $centre [expr {$gate_x + $length / 2.0}] $y0
        rect local [expr {$gate_x - $half_contact - $::rule(local_end)}] [expr {$centre - $half_contact}] \
            [expr {$gate_x + $half_contact + $::rule(local_end)}] $local_bottom
    }
    rect poly [expr {$gate_x - $reach}] [expr {$centre - $half_strap}] [expr {$gate_x + $reach}] [expr {$centre + $half_strap}]
    square poly_contact $gate_x $centre $::rule(contact)

    # Join all in one slab.
    lassign [dict get $island columns] first_x - last_x -
    rect local [expr {$first_x - $half_contact}] $local_bottom [expr {$last_x + $half_contact}] $local_top
    dict set island tap [dict get $island tap_edge]
    return $island
}

# Butt a tap on the left or right end of an island, whose column there it joins on the
# local level. The diffusion grows by butt_end beyond the end column first, so that the
# tap keeps its distance from the end gate. Returns the island with tap_edge, the
# tap's outer edge.
proc butted_tap {island side} {
    set kind [dict get $island kind]
    set y0 [dict get $island y0]
    set y1 [dict get $island y1]
    set half_contact [expr {$::rule(contact) / 2.0}]
    set rows [contact_rows $y0 [expr {$y1 - $y0}]]
    lassign [local_span $rows] local_bottom local_top
    set grow [expr {$::rule(butt_end) - $::rule(diff_end)}]
    if {$side eq "left"} {
        lassign [dict get $island columns] x_column
        set x_edge [expr {[dict get $island x0] - $grow}]
        rect diff_$kind $x_edge $y0 [dict get $island x0] $y1
        set x_tap [expr {$x_column - $half_contact - $::rule(contact_space) - $half_contact}]
        set tap_edge [expr {$x_tap - $half_contact - $::rule(tap_end)}]
        rect tap_$kind $tap_edge $y0 $x_edge $y1
    } else {
        set x_column [lindex [dict get $island columns] end-1]
        set x_edge [expr {[dict get $island x1] + $grow}]
        rect diff_$kind [dict get $island x1] $y0 $x_edge $y1
        set x_tap [expr {$x_column + $half_contact + $::rule(contact_space) + $half_contact}]
        set tap_edge [expr {$x_tap + $half_contact + $::rule(tap_end)}]
        rect tap_$kind $x_edge $y0 $tap_edge $y1
    }
    foreach y $rows {
        rect tap_contact_$kind [expr {$x_tap - $half_contact}] $y [expr {$x_tap + $half_contact}] [expr {$y + $::rule(contact)}]
    }
    rect local [expr {min($x_tap, $x_column) - $half_contact}] $local_bottom [expr {max($x_tap, $x_column) + $half_contact}] $local_top
    dict set island tap_edge $tap_edge
    return $island
}
