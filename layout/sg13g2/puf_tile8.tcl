# Fingerprint tile, SG13G2

# Places the signed-off puf_cell and puf_tap with the shared tile helpers: 22 sites a
# row. The bit lines run through the cells on metal 3 and the word lines through the
# rows on the ring of metal 2; the tile carries the word lines across the taps on the
# ring's upper arm, and joins the rows' supply rails of metal 4 with a metal 5 strap
# over each tap column, VDD on the left and VSS on the right. The kit's full deck
# holds the tile to global densities of every layer, which the array alone misses,
# so the array sits in a margin of fill, crossed by the bit and word lines.

set here [file dirname [file normalize [info script]]]
source [file join $here .. common draw.tcl]
source [file join $here .. common tile.tcl]
set build [expr {[info exists env(BUILD)] ? $env(BUILD) : [file join $here .. .. build sg13g2]}]
source [file join $here bitcell_geometry.tcl]

# Take the sizes of the placed cells from their geometry.
set cell_width [expr {2 * $half_cell_x}]
set row_height [expr {2 * $half_cell_y}]
set tap_width [expr {2 * $tap_half_x}]
set tile_margin 8.5
tile_start $build
tile_place_rows

# Carry each word line across both taps to the side edges, on the ring's upper arm
# narrowed to keep M2.b from the tap's supply pad below it.
set wl_bottom [expr {$half_cell_y + 0.125 + $metal_space}]
set wl_top [expr {$half_cell_y + $ring_outer}]
set lines {}
for {set r 0} {$r < $tile_rows} {incr r} {
    set y [expr {$tile_margin + $r * $row_height}]
    foreach {x0 x1} [list 0 [expr {$tile_margin + $tap_width}] \
            [expr {$tile_width - $tile_margin - $tap_width}] $tile_width] {
        paint_um metal2 $x0 [expr {$y + $wl_bottom}] $x1 [expr {$y + $wl_top}]
        lappend lines metal2 [list $x0 [expr {$y + $wl_bottom}] $x1 [expr {$y + $wl_top}]]
    }
}

# Carry each bit line across the margin to the top and bottom edges.
for {set c 0} {$c < $tile_columns} {incr c} {
    foreach sign {1 -1} {
        set x [expr {$tile_margin + $tap_width + ($c + 0.5) * $cell_width + $sign * $x_bl_line}]
        foreach {y0 y1} [list 0 $tile_margin [expr {$tile_height - $tile_margin}] $tile_height] {
            paint_um metal3 [expr {$x - $metal_width / 2.0}] $y0 [expr {$x + $metal_width / 2.0}] $y1
            lappend lines metal3 [list [expr {$x - $metal_width / 2.0}] $y0 [expr {$x + $metal_width / 2.0}] $y1]
        }
    }
}

# Join the VDD rails through the left taps: a via on each row's centre rail.
set strap 0.4
set array_bottom $tile_margin
set array_top [expr {$tile_margin + $array_height}]
set x_vdd [expr {$tile_margin + $tap_width / 2.0}]
paint_um metal5 [expr {$x_vdd - $strap / 2.0}] $array_bottom [expr {$x_vdd + $strap / 2.0}] $array_top
for {set r 0} {$r < $tile_rows} {incr r} {
    set y [expr {$tile_margin + ($r + 0.5) * $row_height}]
    paint_um via4 [expr {$x_vdd - $via_half}] [expr {$y - $via_half}] [expr {$x_vdd + $via_half}] [expr {$y + $via_half}]
}

# Join the VSS rails through the right taps: a via on the rail at the tile's bottom
# edge and on the joined rails at the top of every row.
set x_vss [expr {$tile_width - $tile_margin - $tap_width / 2.0}]
paint_um metal5 [expr {$x_vss - $strap / 2.0}] $array_bottom [expr {$x_vss + $strap / 2.0}] $array_top
set ground_vias [list [expr {$tile_margin + $ground_rail / 2.0}]]
for {set r 1} {$r <= $tile_rows} {incr r} {
    lappend ground_vias [expr {$tile_margin + $r * $row_height - $ground_rail / 2.0}]
}
foreach y $ground_vias {
    paint_um via4 [expr {$x_vss - $via_half}] [expr {$y - $via_half}] [expr {$x_vss + $via_half}] [expr {$y + $via_half}]
}

# Fill the margin. Poly fill takes a ring 1.2 um from the array (GFil.d, GFil.e) and
# diffusion fill the ring 1.2 um beyond it (AFil.c, AFil.d); the metals fill the
# margin 0.42 um from any metal (MFil.c), metal 5 the whole tile, and the top metals
# lie in squares of 9 um, 3 um apart (TM1Fil.b). The gate ends reach 0.05 um past
# the array's top and bottom edges.
# Unlock the fill types, which the kit's technology locks against painting by hand.
foreach type {difffill polyfill m1fill m2fill m3fill m4fill m5fill m6fill m7fill} {
    tech unlock $type
}
set array [list $tile_margin [expr {$array_bottom - 0.05}] [expr {$tile_margin + $array_width}] [expr {$array_top + 0.05}]]
set inside [grown [list 0 0 $tile_width $tile_height] -0.21]
set fill_area(polyfill) [tile_fill_rings polyfill 2.2 0.8 $array 1.2 [grown $array 3.4]]
set fill_area(difffill) [tile_fill_rings difffill 3.4 0.42 $array 4.6 $inside]
foreach layer {metal1 metal2 metal3 metal4} {
    set keepouts [list [grown $array 0.42]]
    foreach {line_layer line} $lines {
        if {$line_layer eq $layer} {
            lappend keepouts [grown $line 0.42]
        }
    }
    set fill_area($layer) [tile_fill [string map {metal m} $layer]fill 2.0 0.42 $inside $keepouts]
}
set straps [list [list [expr {$x_vdd - $strap / 2.0}] $array_bottom [expr {$x_vdd + $strap / 2.0}] $array_top] \
    [list [expr {$x_vss - $strap / 2.0}] $array_bottom [expr {$x_vss + $strap / 2.0}] $array_top]]
set fill_area(metal5) [tile_fill m5fill 2.0 0.92 $inside [list [grown [lindex $straps 0] 0.42] [grown [lindex $straps 1] 0.42]]]
foreach layer {m6fill m7fill} {
    set fill_area($layer) [tile_fill $layer 9.0 3.0 [grown $inside -1.0] {}]
}
foreach layer [lsort [array names fill_area]] {
    puts "puf_tile8: [format %.1f $fill_area($layer)] um2 of $layer fill"
}

# Label the ports in the order of the schematic.
set index [tile_label_bit_lines metal3 0.1 $x_bl_line 0]
set index [tile_label_word_lines metal2 $wl_bottom $wl_top $index]
port_at VDD metal5 [expr {$x_vdd - $strap / 2.0}] [expr {$tile_height / 2.0 - 0.3}] [expr {$x_vdd + $strap / 2.0}] [expr {$tile_height / 2.0 + 0.3}] [incr index] power
port_at VSS metal5 [expr {$x_vss - $strap / 2.0}] [expr {$tile_height / 2.0 - 0.3}] [expr {$x_vss + $strap / 2.0}] [expr {$tile_height / 2.0 + 0.3}] [incr index] ground

# Write the views. The LEF hides the inside under one obstruction a layer, because
# the kit writes metal 5 and top metal fill on the drawing layers, where the LEF would
# otherwise leave them uncovered.
tile_finish $build -hide
quit -noprompt
