# Bitcell geometry, SG13G2

# Compute the bitcell's coordinates from the sizes, in um about the cell centre.
# The bitcell and the tap both read this, so that their rails and well meet.

# Read the device sizes.
source [file join [file dirname [file dirname [file normalize [info script]]]] common sizes.tcl]
read_bitcell_sizes sg13g2

# Set the rule values used below, in um, as the kit's DRC deck names them.
set contact 0.16               ;# Cnt.a
set contact_to_gate 0.11       ;# Cnt.f
set diff_enclosure 0.07        ;# Cnt.c
set poly_enclosure 0.07        ;# Cnt.d
set poly_endcap 0.18           ;# Gat.c
set poly_space 0.18            ;# Gat.b
set poly_to_diff 0.07          ;# Gat.d
set nwell_enclosure 0.31       ;# NW.c
set nwell_to_ndiff 0.31        ;# NW.d
set metal1_space 0.18          ;# M1.b
set endcap 0.05                ;# M1.c1, V1.c1, M2.c1, V2.c1
set via 0.19                   ;# V1.a, V2.a, V3.a
set metal_space 0.21           ;# M2.b, M3.b, M4.b
set metal_width 0.20           ;# M2.a, M3.a, M4.a

# Magic draws a via 5 nm wider than its cut on every side.
set via_border 0.005
set via_size [expr {$via + 2 * $via_border}]
set half_contact [expr {$contact / 2.0}]
set half_width [expr {$width_all / 2.0}]

# Place the pull-up row, with its supply contact at the centre.
set pitch_pulldown [expr {$half_contact + $contact_to_gate + $length_pulldown / 2.0}]
set pitch_access [expr {$half_contact + $contact_to_gate + $length_access / 2.0}]
set x_pullup_gate $pitch_pulldown
set x_pullup_drain [expr {2 * $pitch_pulldown}]
set pdiff_right [expr {$x_pullup_drain + $half_contact + $diff_enclosure}]

# Shift the n strip left of the pull-up gate, so that its pull-down gate clears the
# next row's, which rows stacked by translation bring to the mirrored place. The
# inverter's gate jogs by the shift between the two diffusions.
set x_pulldown_gate [expr {($length_pulldown + $poly_space) / 2.0}]
set x_vss [expr {$x_pulldown_gate - $pitch_pulldown}]
set x_q [expr {$x_pulldown_gate + $pitch_pulldown}]
set x_access_gate [expr {$x_q + $pitch_access}]
set x_bl [expr {$x_access_gate + $pitch_access}]
set strip_left [expr {$x_vss - $half_contact - $diff_enclosure}]
set strip_right [expr {$x_bl + $half_contact + $diff_enclosure}]

# Place the rows, the pull-up diffusion on the centre line and the n strips above and below.
set nwell_top [expr {$half_width + $nwell_enclosure}]
set strip_bottom [expr {$nwell_top + $nwell_to_ndiff}]
set strip_top [expr {$strip_bottom + $width_all}]
set y_strip [expr {($strip_bottom + $strip_top) / 2.0}]
set poly_top [expr {$strip_top + $poly_endcap}]

# Size the cell. The metal over the bit line contact ends at the side edge, and the
# strip reaches past it. The gate ends cross the top and bottom edges by keeping
# Gat.d to the next row's strip.
set site_width 0.5
set half_cell_x [expr {ceil(($x_bl + $half_contact) / ($site_width / 2.0) - 1e-6) * $site_width / 2.0}]
set half_cell_y [expr {ceil(($poly_top + $poly_to_diff + $strip_top) / 2.0 / 0.05 - 1e-6) * 0.05}]

# Contact the other inverter's gate on its own line above the pull-up row, and the
# access gate beyond the Q drain, clear of the Q wiring (M1.b). The Q wiring runs
# between them in metal 1, clear of the supply via pad.
set x_gate_contact [expr {-$x_pullup_gate}]
set y_gate_contact 0.42
set jog_bottom 0.45
set jog_top [expr {$jog_bottom + $length_pulldown}]
set x_wl_contact [expr {$x_pullup_drain + $half_contact + $metal1_space + $half_contact}]
set y_wl_contact 0.45
set poly_pad [expr {$half_contact + $poly_enclosure}]

# Put the word line via below its contact, where the ring of metal 2 is wide. At
# 0.25 um it keeps V1.b and M1.b to the next cell's, turned about its own centre.
set x_wl_via [expr {$x_wl_contact + 0.025}]
set y_wl_via 0.25

# Put the bit line via beside its contact, and the line of metal 3 inside the cell,
# clear of the next cell's complement line.
set x_bl_via 0.8
set x_bl_line [expr {$half_cell_x - ($metal_space + $metal_width) / 2.0}]
set y_bl_via2 0.99

# Bound the word line ring of metal 2, whose hole holds the supply via stack.
set ring_outer 0.61
set ring_hole_x 0.58
set ring_hole_y 0.31
set supply_pad_x 0.37
set supply_pad_y 0.1

# Stack the ground vias on the strip contact, under an edge rail wide enough to
# cover them. Vias under the rail edge would face the next row's across it.
set ground_pad_left -0.25
set ground_pad_right 0.15
set ground_pad_bottom [expr {$ring_outer + $metal_space}]
set rail $metal_width
set ground_rail [expr {$half_cell_y - $ground_pad_bottom}]

# Size the pads to the area rules M1.d and M2.d, with the endcaps of M1.c1 and V1.c1.
# The bit line pad of metal 2 stops 0.21 um short of the next row's pads.
set supply_metal1 [list -0.25 -0.105 0.25 0.105]
set ground_metal1 [list -0.25 [expr {$y_strip - $half_contact - 0.065}] \
    0.05 [expr {$y_strip + $half_contact + 0.075}]]
set bl_metal1 [list 0.69 [expr {$y_strip - $half_contact - 0.065}] \
    $half_cell_x [expr {$y_strip + $half_contact + 0.07}]]
set bl_pad [list 0.45 $ground_pad_bottom 0.99 1.09]

# Name the tap's layers by role, for the shared tap script.
set role(well) nwell
set role(ntap) nsubdiff
set role(ntap_contact) nsubdiffcont
set role(ptap) psubdiff
set role(ptap_contact) psubdiffcont

# Size the tap three sites wide. Draw every shape symmetric about the vertical axis
# as well, because a row may flip the tap at its right end.
set tap_half_x [expr {1.5 * $site_width}]
set tap_ntap [list -0.4 [expr {-$half_width}] 0.4 $half_width]

# Put the substrate taps in line with the strips, clear of the bitcell strip that
# reaches 0.07 um into the tap (Act.b, pSD.d). They are taller than the strip, so
# that their implant meets pSD.k.
set tap_y $y_strip
set tap_x_contact 0.0
set tap_ptap [list -0.45 0.70 0.45 1.09]

# List the tap's wiring as layer and rectangle, first the supply tap's at the centre,
# then one substrate tap's, which the script also paints turned about the centre. The
# pads of metal 2 and 3 keep clear of the bitcells' word line ring and bit line pads.
set via_half [expr {$via_size / 2.0}]
set tap_supply_wiring [list \
    metal1 {*}$supply_metal1 \
    via1 [expr {-$via_half}] [expr {-$via_half}] $via_half $via_half \
    via2 [expr {-$via_half}] [expr {-$via_half}] $via_half $via_half \
    via3 [expr {-$via_half}] [expr {-$via_half}] $via_half $via_half \
    metal2 -0.29 -0.125 0.29 0.125 \
    metal3 -0.29 -0.125 0.29 0.125 \
    metal4 [expr {-$tap_half_x}] [expr {-$rail / 2.0}] $tap_half_x [expr {$rail / 2.0}]]
set tap_ground_wiring [list \
    metal1 -0.15 [expr {$tap_y - $half_contact - 0.065}] 0.15 [expr {$tap_y + $half_contact + 0.075}] \
    via1 [expr {-$via_half}] [expr {$tap_y - $via_half}] $via_half [expr {$tap_y + $via_half}] \
    via2 [expr {-$via_half}] [expr {$tap_y - $via_half}] $via_half [expr {$tap_y + $via_half}] \
    via3 [expr {-$via_half}] [expr {$tap_y - $via_half}] $via_half [expr {$tap_y + $via_half}] \
    metal2 -0.2 $ground_pad_bottom 0.2 $half_cell_y \
    metal3 -0.2 $ground_pad_bottom 0.2 $half_cell_y \
    metal4 [expr {-$tap_half_x}] [expr {$half_cell_y - $ground_rail}] $tap_half_x $half_cell_y]
set tap_ports [list \
    VDD metal4 [expr {-$tap_half_x}] [expr {-$rail / 2.0}] $tap_half_x [expr {$rail / 2.0}] 1 power \
    VSS metal4 [expr {-$tap_half_x}] [expr {$half_cell_y - $rail}] $tap_half_x $half_cell_y 2 ground \
    VSS metal4 [expr {-$tap_half_x}] [expr {-$half_cell_y}] $tap_half_x [expr {-$half_cell_y + $rail}] 2 ground]
