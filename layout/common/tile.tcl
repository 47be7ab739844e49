# Tile placement helpers

# The 8x8 tile of either kit places the signed-off puf_cell and puf_tap and never
# redraws them: eight rows of a tap, eight cells and a tap, stacked by translation.
# Cell x<row>_<column> sits in column <column> of row <row>, row 0 at the bottom.
# A kit's tile script sets cell_width, tap_width and row_height, and tile_margin where
# the array sits inside a margin of fill, calls tile_start and tile_place_rows, then
# draws its own wiring and ports.

set tile_rows 8
set tile_columns 8
set tile_margin 0

# Open a fresh tile in the build tree's Magic folder, so that it records no absolute
# path to its cells and a stale tile from an earlier run is never loaded.
proc tile_start {build} {
    global tile_width tile_height tile_rows tile_columns cell_width tap_width row_height
    global tile_margin array_width array_height
    set array_width [expr {2 * $tap_width + $tile_columns * $cell_width}]
    set array_height [expr {$tile_rows * $row_height}]
    set tile_width [expr {$array_width + 2 * $tile_margin}]
    set tile_height [expr {$array_height + 2 * $tile_margin}]
    file mkdir [file join $build mag]
    cd [file join $build mag]
    file delete puf_tile8.mag
    load puf_tile8 -force
    snap internal
}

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

# Place the rows: a tap, the cells and a tap.
proc tile_place_rows {} {
    global tile_rows tile_columns cell_width tap_width row_height tile_margin
    for {set r 0} {$r < $tile_rows} {incr r} {
        set y [expr {$tile_margin + $r * $row_height}]
        place puf_tap xtap${r}_l $tile_margin $y
        for {set c 0} {$c < $tile_columns} {incr c} {
            place puf_cell x${r}_$c [expr {$tile_margin + $tap_width + $c * $cell_width}] $y
        }
        place puf_tap xtap${r}_r [expr {$tile_margin + $tap_width + $tile_columns * $cell_width}] $y
    }
}

# Label each bit line at the top and bottom edges, on a vertical line of the given
# layer and half width that lies offset from each column's centre. Ports take the
# order of the schematic, BL then BLB, and the index after the last is returned.
proc tile_label_bit_lines {layer half offset index} {
    global tile_columns tile_height cell_width tap_width tile_margin
    foreach {bus sign} {BL 1 BLB -1} {
        for {set c 0} {$c < $tile_columns} {incr c} {
            set x [expr {$tile_margin + $tap_width + ($c + 0.5) * $cell_width + $sign * $offset}]
            incr index
            port_at $bus\[$c\] $layer [expr {$x - $half}] [expr {$tile_height - 0.2}] [expr {$x + $half}] $tile_height $index
            port_at $bus\[$c\] $layer [expr {$x - $half}] 0 [expr {$x + $half}] 0.2 $index
        }
    }
    return $index
}

# Label each word line at both side edges, on a band of the given layer that lies
# between two heights of its row.
proc tile_label_word_lines {layer bottom top index} {
    global tile_rows tile_width row_height tile_margin
    for {set r 0} {$r < $tile_rows} {incr r} {
        set y [expr {$tile_margin + $r * $row_height}]
        incr index
        port_at WL\[$r\] $layer 0 [expr {$y + $bottom}] 0.2 [expr {$y + $top}] $index signal input
        port_at WL\[$r\] $layer [expr {$tile_width - 0.2}] [expr {$y + $bottom}] $tile_width [expr {$y + $top}] $index signal input
    }
    return $index
}

# Set the tile's outline and write its views, with any options of lef write.
proc tile_finish {build {lef_options {}}} {
    global tile_width tile_height
    box 0um 0um [format %.3fum $tile_width] [format %.3fum $tile_height]
    property FIXED_BBOX [box values]
    property LEFclass BLOCK
    write_views puf_tile8 $build $lef_options
    puts "puf_tile8: [format %.3f $tile_width] x [format %.3f $tile_height] um"
}

# Paint fill squares of a fill layer on a grid over a region, in um from the tile's
# lower-left corner, skipping every square that meets a keep-out rectangle. Each
# keep-out is given already grown by the fill's clearance to it. Returns the area painted.
proc tile_fill {layer size space region keepouts} {
    lassign $region x0 y0 x1 y1
    set pitch [expr {$size + $space}]
    set area 0.0
    for {set x $x0} {$x + $size <= $x1 + 1e-9} {set x [expr {$x + $pitch}]} {
        for {set y $y0} {$y + $size <= $y1 + 1e-9} {set y [expr {$y + $pitch}]} {
            set clear 1
            foreach keepout $keepouts {
                lassign $keepout k0 l0 k1 l1
                if {$x < $k1 && $x + $size > $k0 && $y < $l1 && $y + $size > $l0} {
                    set clear 0
                    break
                }
            }
            if {$clear} {
                paint_um $layer $x $y [expr {$x + $size}] [expr {$y + $size}]
                set area [expr {$area + $size * $size}]
            }
        }
    }
    return $area
}

# Grow a rectangle by a distance on every side.
proc grown {rectangle distance} {
    lassign $rectangle x0 y0 x1 y1
    return [list [expr {$x0 - $distance}] [expr {$y0 - $distance}] [expr {$x1 + $distance}] [expr {$y1 + $distance}]]
}

# Paint rings of fill squares round a rectangle, the first ring a distance from it,
# as many rings as fit inside an outer rectangle. Returns the area painted.
proc tile_fill_rings {layer size space inner distance outer} {
    lassign $outer o0 p0 o1 p1
    set pitch [expr {$size + $space}]
    set area 0.0
    while 1 {
        lassign [grown $inner [expr {$distance + $size}]] x0 y0 x1 y1
        if {$x0 < $o0 - 1e-9 || $y0 < $p0 - 1e-9 || $x1 > $o1 + 1e-9 || $y1 > $p1 + 1e-9} {
            return $area
        }

        # Run squares along the bottom and top, then up the sides between them.
        set count [expr {int(($x1 - $x0 + $space) / $pitch + 1e-9)}]
        set step [expr {$count > 1 ? ($x1 - $x0 - $size) / ($count - 1) : 0}]
        for {set i 0} {$i < $count} {incr i} {
            set x [expr {$x0 + $i * $step}]
            paint_um $layer $x $y0 [expr {$x + $size}] [expr {$y0 + $size}]
            paint_um $layer $x [expr {$y1 - $size}] [expr {$x + $size}] $y1
        }
        set span [expr {$y1 - $y0 - 2 * $size - 2 * $space}]
        set sides [expr {int(($span + $space) / $pitch + 1e-9)}]
        set step [expr {$sides > 1 ? ($span - $size) / ($sides - 1) : 0}]
        for {set i 0} {$i < $sides} {incr i} {
            set y [expr {$y0 + $size + $space + $i * $step}]
            paint_um $layer $x0 $y [expr {$x0 + $size}] [expr {$y + $size}]
            paint_um $layer [expr {$x1 - $size}] $y $x1 [expr {$y + $size}]
        }
        set area [expr {$area + (2 * $count + 2 * $sides) * $size * $size}]
        set distance [expr {$distance + $pitch}]
    }
}
