# Fingerprint tile, SKY130

# Places the signed-off puf_cell and puf_tap, never redraws them: eight rows of a tap,
# eight cells and a tap, 70 sites, stacked by translation. Cell x<row>_<column> sits in
# column <column> of row <row>, row 0 at the bottom. The bit lines run through the
# cells on metal 2 and the word lines through the rows on metal 3; the tile carries the
# word lines across the taps to its side edges, and joins the rows' supply rails with a
# metal 2 strap over each tap column, VDD on the left and VSS on the right.

set here [file dirname [file normalize [info script]]]
source [file join $here .. common draw.tcl]
set build [expr {[info exists env(BUILD)] ? $env(BUILD) : [file join $here .. .. build sky130]}]
source [file join $here bitcell_geometry.tcl]

# Take the sizes of the placed cells from their geometry.
set cell_width [expr {2 * $half_cell_x}]
set row_height [expr {2 * $half_cell_y}]
set tap_width [expr {3 * $site_width}]
set rows 8
set columns 8
set tile_width [expr {2 * $tap_width + $columns * $cell_width}]
set tile_height [expr {$rows * $row_height}]

# Start from the cells just built, in their own folder, so that the tile records no
# absolute path to them and a stale tile from an earlier run is never loaded.
file mkdir [file join $build mag]
cd [file join $build mag]
file delete puf_tile8.mag
load puf_tile8 -force
snap internal

# Paint one rectangle in um from the tile's lower-left corner.
proc paint_um {layer x0 y0 x1 y1} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

# Place one cell with its lower-left corner at a point in um, under an instance name.
proc place {cell name x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $cell
    identify $name
    select clear
}

# Place the rows.
for {set r 0} {$r < $rows} {incr r} {
    set y [expr {$r * $row_height}]
    place puf_tap xtap${r}_l 0 $y
    for {set c 0} {$c < $columns} {incr c} {
        place puf_cell x${r}_$c [expr {$tap_width + $c * $cell_width}] $y
    }
    place puf_tap xtap${r}_r [expr {$tap_width + $columns * $cell_width}] $y
}

# Carry each word line across both taps to the side edges.
for {set r 0} {$r < $rows} {incr r} {
    set y [expr {($r + 0.5) * $row_height}]
    paint_um metal3 0 [expr {$y - 0.15}] $tap_width [expr {$y + 0.15}]
    paint_um metal3 [expr {$tile_width - $tap_width}] [expr {$y - 0.15}] $tile_width [expr {$y + 0.15}]
}

# Join the VDD rails through the left taps: a via on each row's centre rail.
set x_vdd [expr {$tap_width / 2.0}]
paint_um metal2 [expr {$x_vdd - 0.16}] 0 [expr {$x_vdd + 0.16}] $tile_height
for {set r 0} {$r < $rows} {incr r} {
    set y [expr {($r + 0.5) * $row_height}]
    paint_um via1 [expr {$x_vdd - $via1 / 2.0}] [expr {$y - $via1 / 2.0}] [expr {$x_vdd + $via1 / 2.0}] [expr {$y + $via1 / 2.0}]
}

# Join the VSS rails through the right taps: a via where each rail meets the tap's
# ground contact, at the tile's bottom edge and at the top of every row. The
# tap's metal 1 there is widened to hold the via.
set x_vss [expr {$tile_width - $tap_width / 2.0}]
paint_um metal2 [expr {$x_vss - 0.16}] 0 [expr {$x_vss + 0.16}] $tile_height
set ground_vias [list 0.16]
for {set r 1} {$r <= $rows} {incr r} {
    lappend ground_vias [expr {$r * $row_height - 0.16}]
}
foreach y $ground_vias {
    paint_um metal1 [expr {$x_vss - 0.16}] [expr {$y - 0.16}] [expr {$x_vss + 0.16}] [expr {$y + 0.16}]
    paint_um via1 [expr {$x_vss - $via1 / 2.0}] [expr {$y - $via1 / 2.0}] [expr {$x_vss + $via1 / 2.0}] [expr {$y + $via1 / 2.0}]
}

# Label the ports in the order of the schematic.
set index 0
foreach {bus offset} [list BL $x_bl BLB [expr {-$x_bl}]] {
    for {set c 0} {$c < $columns} {incr c} {
        set x [expr {$tap_width + ($c + 0.5) * $cell_width + $offset}]
        incr index
        port_at $bus\[$c\] metal2 [expr {$x - 0.07}] [expr {$tile_height - 0.2}] [expr {$x + 0.07}] $tile_height $index
        port_at $bus\[$c\] metal2 [expr {$x - 0.07}] 0 [expr {$x + 0.07}] 0.2 $index
    }
}
for {set r 0} {$r < $rows} {incr r} {
    set y [expr {($r + 0.5) * $row_height}]
    incr index
    port_at WL\[$r\] metal3 0 [expr {$y - 0.15}] 0.2 [expr {$y + 0.15}] $index signal input
    port_at WL\[$r\] metal3 [expr {$tile_width - 0.2}] [expr {$y - 0.15}] $tile_width [expr {$y + 0.15}] $index signal input
}
port_at VDD metal2 [expr {$x_vdd - 0.16}] [expr {$tile_height / 2.0 - 0.3}] [expr {$x_vdd + 0.16}] [expr {$tile_height / 2.0 + 0.3}] [incr index] power
port_at VSS metal2 [expr {$x_vss - 0.16}] [expr {$tile_height / 2.0 - 0.3}] [expr {$x_vss + 0.16}] [expr {$tile_height / 2.0 + 0.3}] [incr index] ground

# Write the views.
box 0um 0um [format %.3fum $tile_width] [format %.3fum $tile_height]
property FIXED_BBOX [box values]
property LEFclass BLOCK
write_views puf_tile8 $build
puts "puf_tile8: [format %.3f $tile_width] x [format %.3f $tile_height] um"
quit -noprompt
