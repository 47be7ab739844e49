# Well and substrate tap, SKY130

set here [file dirname [file normalize [info script]]]
source [file join $here draw.tcl]
set build [expr {[info exists env(BUILD)] ? $env(BUILD) : [file join $here .. .. build sky130]}]

# Match the bitcell's height, rails and n well band, three sites wide.
source [file join $here bitcell_geometry.tcl]
set half_cell_x [expr {1.5 * $site_width}]
set y_tap $y_strip
set tap_half_y [expr {$half_contact + 0.12}]
set ptap_half_x [expr {$half_cell_x - $edge_diff}]

# Keep the n tap low, with its long enclosure along the row, so that its
# implant clears the bitcells' n strips (nsdm.1) beside it.
set ntap_half_x [expr {$half_contact + 0.12}]
set ntap_half_y [expr {$half_contact + 0.04}]
cell_size [expr {2 * $half_cell_x}] [expr {2 * $half_cell_y}]

load puf_tap -force
snap internal

# Draw the n well band and its tap to the supply rail.
draw nwell [expr {-$half_cell_x}] [expr {-$nwell_top}] $half_cell_x $nwell_top
draw nsubdiff [expr {-$ntap_half_x}] [expr {-$ntap_half_y}] $ntap_half_x $ntap_half_y
draw nsubdiffcont [expr {-$half_contact}] [expr {-$half_contact}] $half_contact $half_contact
draw li [expr {-$half_contact}] [expr {-$half_contact - 0.08}] $half_contact [expr {$half_contact + 0.08}]
draw mcon [expr {-$half_contact}] [expr {-$half_contact}] $half_contact $half_contact
draw metal1 [expr {-$half_cell_x}] -0.15 $half_cell_x 0.15

# Draw the substrate taps up to the edge rails.
set y_ground_via [expr {$half_cell_y - $y_ground_via_from_edge}]
draw_rotated_pair psubdiff [expr {-$ptap_half_x}] [expr {$y_tap - $tap_half_y}] $ptap_half_x [expr {$y_tap + $tap_half_y}]
# Keep the contacts in the column of the bitcell's, so that rows stack alike.
set x0 [expr {$x_ground_via - $half_contact}]
set x1 [expr {$x_ground_via + $half_contact}]
draw_rotated_pair psubdiffcont $x0 [expr {$y_tap - $half_contact}] $x1 [expr {$y_tap + $half_contact}]
draw_rotated_pair li $x0 [expr {$y_tap - $half_contact - 0.08}] $x1 [expr {$y_ground_via + $half_contact}]
draw_rotated_pair mcon $x0 [expr {$y_ground_via - $half_contact}] $x1 [expr {$y_ground_via + $half_contact}]
draw_rotated_pair metal1 [expr {$x_ground_via - 0.145}] [expr {$y_ground_via - $half_contact - 0.03}] \
    [expr {$x_ground_via + 0.145}] $half_cell_y
draw_rotated_pair metal1 [expr {-$half_cell_x}] [expr {$half_cell_y - $rail}] $half_cell_x $half_cell_y

# Label the ports.
port_label VDD metal1 [expr {-$half_cell_x}] -0.15 $half_cell_x 0.15 1 power
port_label VSS metal1 [expr {-$half_cell_x}] [expr {$half_cell_y - $rail}] $half_cell_x $half_cell_y 2 ground

# Write the views.
set_outline
property LEFclass CORE
property LEFsite puf_site
property LEFsymmetry Y
write_views puf_tap $build

# Write the row site, one tap wide and one bitcell high.
set site [open [file join $build lef puf_site.lef] w]
puts $site "VERSION 5.7 ;"
puts $site "SITE puf_site"
puts $site "  CLASS CORE ;"
puts $site "  SYMMETRY Y ;"
puts $site "  SIZE [format %.3f $site_width] BY [format %.3f $::cell_height] ;"
puts $site "END puf_site"
puts $site "END LIBRARY"
close $site
puts "puf_tap: [format %.3f $::cell_width] x [format %.3f $::cell_height] um"
quit -noprompt
