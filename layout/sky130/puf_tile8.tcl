# Fingerprint tile, SKY130

# Places the signed-off puf_cell and puf_tap with the shared tile helpers: 70 sites a
# row. The bit lines run through the cells on metal 2 and the word lines through the
# rows on metal 3; the tile carries the word lines across the taps to its side edges,
# and joins the rows' supply rails with a metal 2 strap over each tap column, VDD on
# the left and VSS on the right.

set here [file dirname [file normalize [info script]]]
source [file join $here .. common draw.tcl]
source [file join $here .. common tile.tcl]
set build [expr {[info exists env(BUILD)] ? $env(BUILD) : [file join $here .. .. build sky130]}]
source [file join $here bitcell_geometry.tcl]

# Take the sizes of the placed cells from their geometry.
set cell_width [expr {2 * $half_cell_x}]
set row_height [expr {2 * $half_cell_y}]
set tap_width [expr {3 * $site_width}]
tile_start $build
tile_place_rows

# Carry each word line across both taps to the side edges.
for {set r 0} {$r < $tile_rows} {incr r} {
    set y [expr {($r + 0.5) * $row_height}]
    paint_um metal3 0 [expr {$y - 0.15}] $tap_width [expr {$y + 0.15}]
    paint_um metal3 [expr {$tile_width - $tap_width}] [expr {$y - 0.15}] $tile_width [expr {$y + 0.15}]
}

# Join the VDD rails through the left taps: a via on each row's centre rail.
set x_vdd [expr {$tap_width / 2.0}]
paint_um metal2 [expr {$x_vdd - 0.16}] 0 [expr {$x_vdd + 0.16}] $tile_height
for {set r 0} {$r < $tile_rows} {incr r} {
    set y [expr {($r + 0.5) * $row_height}]
    paint_um via1 [expr {$x_vdd - $via1 / 2.0}] [expr {$y - $via1 / 2.0}] [expr {$x_vdd + $via1 / 2.0}] [expr {$y + $via1 / 2.0}]
}

# Join the VSS rails through the right taps: a via where each rail meets the tap's
# ground contact, at the tile's bottom edge and at the top of every row. The
# tap's metal 1 there is widened to hold the via.
set x_vss [expr {$tile_width - $tap_width / 2.0}]
paint_um metal2 [expr {$x_vss - 0.16}] 0 [expr {$x_vss + 0.16}] $tile_height
set ground_vias [list 0.16]
for {set r 1} {$r <= $tile_rows} {incr r} {
    lappend ground_vias [expr {$r * $row_height - 0.16}]
}
foreach y $ground_vias {
    paint_um metal1 [expr {$x_vss - 0.16}] [expr {$y - 0.16}] [expr {$x_vss + 0.16}] [expr {$y + 0.16}]
    paint_um via1 [expr {$x_vss - $via1 / 2.0}] [expr {$y - $via1 / 2.0}] [expr {$x_vss + $via1 / 2.0}] [expr {$y + $via1 / 2.0}]
}

# Label the ports in the order of the schematic.
set index [tile_label_bit_lines metal2 0.07 $x_bl 0]
set index [tile_label_word_lines metal3 [expr {0.5 * $row_height - 0.15}] [expr {0.5 * $row_height + 0.15}] $index]
port_at VDD metal2 [expr {$x_vdd - 0.16}] [expr {$tile_height / 2.0 - 0.3}] [expr {$x_vdd + 0.16}] [expr {$tile_height / 2.0 + 0.3}] [incr index] power
port_at VSS metal2 [expr {$x_vss - 0.16}] [expr {$tile_height / 2.0 - 0.3}] [expr {$x_vss + 0.16}] [expr {$tile_height / 2.0 + 0.3}] [incr index] ground

# Write the views.
tile_finish $build
quit -noprompt
