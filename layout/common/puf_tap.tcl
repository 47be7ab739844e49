# Well and substrate tap

# Draws the tap of the bitcell row for the kit folder named by KIT (sky130, sg13g2),
# from the tap part of that kit's bitcell geometry. It holds the n well band, an n tap
# at the centre wired to the supply rail, and a substrate tap in line with each n strip
# wired to its ground rail, and matches the bitcell's height, rails and well band.

set here [file dirname [file normalize [info script]]]
source [file join $here draw.tcl]
lassign [kit_folders $here] kit build
source [file join $here .. $kit bitcell_geometry.tcl]
cell_size [expr {2 * $tap_half_x}] [expr {2 * $half_cell_y}]

load puf_tap -force
snap internal

# Draw the n well band and its tap up to the supply rail.
draw $role(well) [expr {-$tap_half_x}] [expr {-$nwell_top}] $tap_half_x $nwell_top
draw $role(ntap) {*}$tap_ntap
draw $role(ntap_contact) [expr {-$contact / 2.0}] [expr {-$contact / 2.0}] [expr {$contact / 2.0}] [expr {$contact / 2.0}]
foreach {layer x0 y0 x1 y1} $tap_supply_wiring {
    draw $layer $x0 $y0 $x1 $y1
}

# Draw the substrate taps in line with the strips, up to the ground rails.
draw_rotated_pair $role(ptap) {*}$tap_ptap
square_pair $role(ptap_contact) $tap_x_contact $tap_y $contact
foreach {layer x0 y0 x1 y1} $tap_ground_wiring {
    draw_rotated_pair $layer $x0 $y0 $x1 $y1
}

# Label the ports.
foreach {name layer x0 y0 x1 y1 index use} $tap_ports {
    port_label $name $layer $x0 $y0 $x1 $y1 $index $use
}

# Write the views and the row site, one site wide and one bitcell high.
set_outline
property LEFclass CORE
property LEFsite puf_site
property LEFsymmetry Y
write_views puf_tap $build
write_site puf_site $site_width $::cell_height $build
puts "puf_tap: [format %.3f $::cell_width] x [format %.3f $::cell_height] um"
quit -noprompt
