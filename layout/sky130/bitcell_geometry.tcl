# Bitcell geometry, SKY130

# Compute the bitcell's coordinates from the sizes, in um about the cell centre.
# The bitcell and the tap both read this, so that their rails and well meet.

# Read the device sizes.
source [file join [file dirname [file dirname [file normalize [info script]]]] common sizes.tcl]
read_bitcell_sizes sky130

# Set the rule values used below, in um. A poly contact keeps 0.235 um from p
# diffusion, the licon.9 spacing to the p implant that grows 0.125 um round it.
set contact 0.17
set half_contact [expr {$contact / 2.0}]
set contact_to_gate 0.055
set diff_end 0.04
set poly_endcap 0.13
set li_enclosure 0.08
set nwell_to_ndiff 0.34
set nwell_min 0.84
set poly_contact_to_ndiff 0.19
set poly_contact_to_pdiff 0.235
set edge_diff 0.135
set via1 0.26
set via2 0.28

# Place the columns of the top strip, left to right.
set x_vss 0.0
set x_gate [expr {$x_vss + $half_contact + $contact_to_gate + $length_pulldown / 2.0}]
set x_q [expr {$x_gate + $length_pulldown / 2.0 + $contact_to_gate + $half_contact}]
set x_wl [expr {$x_q + $half_contact + $contact_to_gate + $length_access / 2.0}]
set x_bl [expr {$x_wl + $length_access / 2.0 + $contact_to_gate + $half_contact}]
set strip_left [expr {$x_vss - $half_contact - $diff_end}]
set strip_right [expr {$x_bl + $half_contact + $diff_end}]
set pdiff_right [expr {$x_q + $half_contact + $diff_end}]

# Place the rows: pull-up diffusion on the centre line, n strips above and below.
set half_width [expr {$width_all / 2.0}]
set nwell_top [expr {max($nwell_min / 2.0, $half_width + 0.18)}]
set strip_bottom [expr {$nwell_top + $nwell_to_ndiff}]
set strip_top [expr {$strip_bottom + $width_all}]
set y_strip [expr {($strip_bottom + $strip_top) / 2.0}]
set poly_top [expr {$strip_top + $poly_endcap}]

# Place the gate contacts between the pull-up diffusion and the strips.
set x_gate_contact [expr {$strip_left - $poly_contact_to_ndiff - $half_contact}]
set y_gate_contact [expr {$half_width + $poly_contact_to_pdiff + $half_contact}]
set x_wl_contact [expr {$pdiff_right + $poly_contact_to_pdiff + $half_contact}]
set y_wl_contact [expr {$strip_bottom - $poly_contact_to_ndiff - $half_contact}]

# Stack the word line vias beside Q, clear of the bit line's metal 2.
set x_wl_via 0.58

# Set the ground contact of the top rail 0.2 um left of the strip's ground contact, and
# so that of the bottom rail 0.2 um right. Rows stack by translation, so a row's top
# contact faces the next row's bottom contact across the shared rail, 0.4 um aside.
set x_ground_via -0.2

# Keep the ground contact 0.175 um below the edge, so that its local interconnect keeps
# 0.17 um (li.3) from the next row's across the rail.
set y_ground_via_from_edge 0.175

# Place the bit line via below the strip contact and the ground rail above it.
set y_bl_via [expr {$y_strip - 0.07}]
set bl_metal1_top [expr {$y_strip + $half_contact + 0.03}]
set rail_bottom [expr {$bl_metal1_top + 0.14}]
set rail 0.14

# Size the cell on whole sites. Rows stack by translation, so a gate end faces no gate.
set site_width 0.32
set half_cell_x [expr {ceil(($strip_right + $edge_diff) / ($site_width / 2.0) - 1e-6) * $site_width / 2.0}]
set half_cell_y [expr {max($rail_bottom + $rail, $strip_top + $edge_diff)}]

# Name the tap's layers by role, for the shared tap script.
set role(well) nwell
set role(ntap) nsubdiff
set role(ntap_contact) nsubdiffcont
set role(ptap) psubdiff
set role(ptap_contact) psubdiffcont

# Size the tap three sites wide. Keep its n tap low, with its long enclosure along the
# row, so that its implant clears the bitcells' n strips beside it (nsdm.1).
set tap_half_x [expr {1.5 * $site_width}]
set tap_ntap [list [expr {-($half_contact + 0.12)}] [expr {-($half_contact + 0.04)}] \
    [expr {$half_contact + 0.12}] [expr {$half_contact + 0.04}]]

# Put the substrate taps in line with the strips, their contacts in the column of the
# bitcell's ground contacts, so that rows stack alike.
set tap_y $y_strip
set tap_x_contact $x_ground_via
set tap_ptap [list [expr {-($tap_half_x - $edge_diff)}] [expr {$tap_y - ($half_contact + 0.12)}] \
    [expr {$tap_half_x - $edge_diff}] [expr {$tap_y + ($half_contact + 0.12)}]]

# List the tap's wiring as layer and rectangle, first the supply tap's at the centre,
# then one substrate tap's, which the script also paints turned about the centre.
set tap_y_ground_via [expr {$half_cell_y - $y_ground_via_from_edge}]
set tap_x0 [expr {$tap_x_contact - $half_contact}]
set tap_x1 [expr {$tap_x_contact + $half_contact}]
set tap_supply_wiring [list \
    li [expr {-$half_contact}] [expr {-$half_contact - 0.08}] $half_contact [expr {$half_contact + 0.08}] \
    mcon [expr {-$half_contact}] [expr {-$half_contact}] $half_contact $half_contact \
    metal1 [expr {-$tap_half_x}] -0.15 $tap_half_x 0.15]
set tap_ground_wiring [list \
    li $tap_x0 [expr {$tap_y - $half_contact - 0.08}] $tap_x1 [expr {$tap_y_ground_via + $half_contact}] \
    mcon $tap_x0 [expr {$tap_y_ground_via - $half_contact}] $tap_x1 [expr {$tap_y_ground_via + $half_contact}] \
    metal1 [expr {$x_ground_via - 0.145}] [expr {$tap_y_ground_via - $half_contact - 0.03}] \
        [expr {$x_ground_via + 0.145}] $half_cell_y \
    metal1 [expr {-$tap_half_x}] [expr {$half_cell_y - $rail}] $tap_half_x $half_cell_y]
set tap_ports [list \
    VDD metal1 [expr {-$tap_half_x}] -0.15 $tap_half_x 0.15 1 power \
    VSS metal1 [expr {-$tap_half_x}] [expr {$half_cell_y - $rail}] $tap_half_x $half_cell_y 2 ground]
