# Layout helper tests

# The tile's fill helpers run under Magic. Here box and paint record what would be
# painted, so that the placement arithmetic is tested in tclsh alone.

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout common tile.tcl]

# Record each painted rectangle, in um, instead of drawing it.
set painted {}
set current_box {}
proc box {args} {
    set ::current_box [lmap value $args {string map {um {}} $value}]
}
proc paint {layer} {
    lappend ::painted [list $layer {*}$::current_box]
}

# Report whether two rectangles share any area.
proc overlap {a b} {
    lassign $a x0 y0 x1 y1
    lassign $b k0 l0 k1 l1
    expr {$x0 < $k1 && $x1 > $k0 && $y0 < $l1 && $y1 > $l0}
}

test layout-1.1 {fill squares skip a keep-out and fill the rest of the region} -body {
    set painted {}
    set area [tile_fill m1fill 1.0 0.5 {0 0 4 4} {{1.2 1.2 2.8 2.8}}]
    set hits 0
    foreach shape $painted {
        incr hits [overlap [lrange $shape 1 4] {1.2 1.2 2.8 2.8}]
    }
    list $area [llength $painted] $hits
} -result {8.0 8 0}

test layout-1.2 {a square just past the region's edge is left out, and one just inside is painted} -body {
    set painted {}
    set inside [tile_fill m1fill 1.0 0.5 {0 0 2.5 1.0} {}]
    set painted {}
    set outside [tile_fill m1fill 1.0 0.5 {0 0 2.49 1.0} {}]
    list $inside $outside
} -result {2.0 1.0}

test layout-1.3 {a keep-out that only touches a square leaves it, one that reaches in by 5 nm removes it} -body {
    set painted {}
    set touching [tile_fill m1fill 1.0 0.5 {0 0 1 1} {{1.0 0 2 1}}]
    set painted {}
    set reaching [tile_fill m1fill 1.0 0.5 {0 0 1 1} {{0.995 0 2 1}}]
    list $touching $reaching
} -result {1.0 0.0}

test layout-1.4 {keep-outs in either order give the same fill} -body {
    set painted {}
    set first [tile_fill m1fill 1.0 0.5 {0 0 6 6} {{0 0 2 2} {4 4 6 6}}]
    set first_shapes [lsort $painted]
    set painted {}
    set second [tile_fill m1fill 1.0 0.5 {0 0 6 6} {{4 4 6 6} {0 0 2 2}}]
    list [expr {$first == $second}] [expr {$first_shapes eq [lsort $painted]}]
} -result {1 1}

test layout-2.1 {rings keep their distance from the inner rectangle and stay inside the outer one} -body {
    set painted {}
    set inner {10 10 20 20}
    set area [tile_fill_rings polyfill 2.0 0.8 $inner 1.2 {0 0 30 30}]
    set near 0
    set out 0
    foreach shape $painted {
        incr near [overlap [lrange $shape 1 4] [grown $inner 1.2]]
        lassign [lrange $shape 1 4] x0 y0 x1 y1
        if {$x0 < 0 || $y0 < 0 || $x1 > 30 || $y1 > 30} {
            incr out
        }
    }
    list [expr {$area > 0}] $near $out [expr {abs($area - 4.0 * [llength $painted]) < 1e-9}]
} -result {1 0 0 1}

# The ring round 10 by 10 um at 1.2 um spans 16.4 um: six squares along the top and
# bottom, and four up each side between them.
test layout-2.2 {squares of one ring keep their spacing} -body {
    set painted {}
    tile_fill_rings polyfill 2.0 0.8 {10 10 20 20} 1.2 {5 5 25 25}
    set close 0
    foreach a $painted {
        foreach b $painted {
            if {$a eq $b} continue
            if {[overlap [grown [lrange $a 1 4] 0.399] [grown [lrange $b 1 4] 0.399]]} {
                incr close
            }
        }
    }
    list [llength $painted] $close
} -result {20 0}

test layout-2.3 {no ring fits an outer rectangle just too small for the first} -body {
    set painted {}
    list [tile_fill_rings difffill 3.4 0.42 {10 10 20 20} 4.6 [grown {10 10 20 20} 7.99]] [llength $painted]
} -result {0.0 0}

test layout-3.1 {a grown rectangle grows on every side, and a negative distance shrinks it} -body {
    list [grown {1 2 3 4} 0.5] [grown {1 2 3 4} -0.5]
} -result {{0.5 1.5 3.5 4.5} {1.5 2.5 2.5 3.5}}

cleanupTests
