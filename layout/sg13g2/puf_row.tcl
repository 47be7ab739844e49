# Bitcell row for KLayout LVS, SG13G2

# Places a puf_tap, the signed-off puf_cell and a puf_tap, as a tile row does, and never
# redraws them. The bare cell has no tap, so the kit's KLayout LVS would find its bodies
# unconnected. This row is what that LVS checks; signoff never sees it.

set here [file dirname [file normalize [info script]]]
set build [expr {[info exists env(BUILD)] ? $env(BUILD) : [file join $here .. .. build sg13g2]}]
source [file join $here bitcell_geometry.tcl]
set cell_width [expr {2 * $half_cell_x}]
set tap_width [expr {2 * $tap_half_x}]

# Start from the cells just built, in their own folder.
file mkdir [file join $build mag]
cd [file join $build mag]
file delete puf_row.mag
load puf_row -force
snap internal

# Place one cell with its lower-left corner at a point in um.
proc place {cell name x} {
    box [format %.3fum $x] 0um [format %.3fum $x] 0um
    getcell $cell
    identify $name
    select clear
}

# Place the tap, the cell and the tap.
place puf_tap xtap_left 0
place puf_cell xcell $tap_width
place puf_tap xtap_right [expr {$tap_width + $cell_width}]

# Write the GDS.
save puf_row
gds write [file join .. gds puf_row.gds]
puts "puf_row: [format %.3f [expr {2 * $tap_width + $cell_width}]] um wide"
quit -noprompt
