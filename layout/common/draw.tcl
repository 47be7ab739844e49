# Drawing helpers for the bitcell and tap layouts

# Keep the cell size and centre for the helpers below.
proc cell_size {width height} {
    set ::cell_width $width
    set ::cell_height $height
}

# Paint one rectangle given in um about the cell centre.
proc draw {layer x0 y0 x1 y1} {
    set dx [expr {$::cell_width / 2.0}]
    set dy [expr {$::cell_height / 2.0}]
    box [format %.3fum [expr {$x0 + $dx}]] [format %.3fum [expr {$y0 + $dy}]] \
        [format %.3fum [expr {$x1 + $dx}]] [format %.3fum [expr {$y1 + $dy}]]
    paint $layer
}

# Paint a shape and its copy turned 180 degrees about the centre.
proc draw_rotated_pair {layer x0 y0 x1 y1} {
    draw $layer $x0 $y0 $x1 $y1
    draw $layer [expr {-$x1}] [expr {-$y1}] [expr {-$x0}] [expr {-$y0}]
}

# Place a port label on a layer, in um about the cell centre.
proc port_label {name layer x0 y0 x1 y1 index {use signal} {direction inout}} {
    set dx [expr {$::cell_width / 2.0}]
    set dy [expr {$::cell_height / 2.0}]
    port_at $name $layer [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}] \
        $index $use $direction
}

# Label one port on a rectangle in um from the cell's lower-left corner.
proc port_at {name layer x0 y0 x1 y1 index {use signal} {direction inout}} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    label $name c $layer
    select area label
    port make $index
    port use $use
    port class $direction
    select clear
}

# Set the abutment box to the cell outline.
proc set_outline {} {
    box 0um 0um [format %.3fum $::cell_width] [format %.3fum $::cell_height]
    property FIXED_BBOX [box values]
}

# Write GDS and LEF of the open cell into the build tree, with any options of lef write.
proc write_views {cell build {lef_options {}}} {
    file mkdir [file join $build mag] [file join $build gds] [file join $build lef]
    cd [file join $build mag]
    save $cell
    gds write [file join .. gds $cell.gds]
    lef write [file join .. lef $cell.lef] {*}$lef_options
}

# Paint a square of the given size centred on a point, with its rotated copy.
proc square_pair {layer x y size} {
    set half [expr {$size / 2.0}]
    draw_rotated_pair $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Write the LEF of the row site into the build tree.
proc write_site {name width height build} {
    set site [open [file join $build lef $name.lef] w]
    puts $site "VERSION 5.7 ;"
    puts $site "SITE $name"
    puts $site "  CLASS CORE ;"
    puts $site "  SYMMETRY Y ;"
    puts $site "  SIZE [format %.3f $width] BY [format %.3f $height] ;"
    puts $site "END $name"
    puts $site "END LIBRARY"
    close $site
}

# Read the kit folder that KIT names (sky130, sg13g2) and the build folder that BUILD
# names, by default build/KIT, for a shared script in the folder here. Returns both.
proc kit_folders {here} {
    if {![info exists ::env(KIT)]} {
        error "set KIT to the kit folder under layout, sky130 or sg13g2"
    }
    set kit $::env(KIT)
    set build [expr {[info exists ::env(BUILD)] ? $::env(BUILD) : [file join $here .. .. build $kit]}]
    list $kit $build
}
