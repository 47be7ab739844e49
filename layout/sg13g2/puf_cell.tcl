# Fingerprint bitcell, SG13G2

set here [file dirname [file normalize [info script]]]
source [file join $here .. common draw.tcl]
set build [expr {[info exists env(BUILD)] ? $env(BUILD) : [file join $here .. .. build sg13g2]}]
source [file join $here bitcell_geometry.tcl]
cell_size [expr {2 * $half_cell_x}] [expr {2 * $half_cell_y}]

load puf_cell -force
snap internal

# Draw the n well as a band through the row.
draw nwell [expr {-$half_cell_x}] [expr {-$nwell_top}] $half_cell_x $nwell_top

# Draw the pull-up diffusion and the n strip.
draw_rotated_pair pdiff 0 [expr {-$half_width}] $pdiff_right $half_width
draw_rotated_pair ndiff $strip_left $strip_bottom $strip_right $strip_top

# Draw the inverter gate, jogging between its two diffusions.
set half_length [expr {$length_pulldown / 2.0}]
draw_rotated_pair poly [expr {$x_pullup_gate - $half_length}] [expr {-$y_gate_contact}] \
    [expr {$x_pullup_gate + $half_length}] $jog_top
draw_rotated_pair poly [expr {$x_pulldown_gate - $half_length}] $jog_bottom \
    [expr {$x_pullup_gate + $half_length}] $jog_top
draw_rotated_pair poly [expr {$x_pulldown_gate - $half_length}] $jog_bottom \
    [expr {$x_pulldown_gate + $half_length}] $poly_top

# Draw the pad of the other gate's contact, reached by the Q wiring.
draw_rotated_pair poly [expr {$x_gate_contact - $poly_pad}] [expr {$y_gate_contact - $poly_pad}] \
    [expr {$x_gate_contact + $poly_pad}] [expr {$y_gate_contact + $poly_pad}]

# Draw the access gate and its word line pad.
set half_access [expr {$length_access / 2.0}]
draw_rotated_pair poly [expr {$x_access_gate - $half_access}] [expr {$y_wl_contact - $poly_pad}] \
    [expr {$x_access_gate + $half_access}] $poly_top
draw_rotated_pair poly [expr {$x_wl_contact - $poly_pad}] [expr {$y_wl_contact - $poly_pad}] \
    [expr {$x_wl_contact + $poly_pad}] [expr {$y_wl_contact + $poly_pad}]

# Draw the contacts.
draw pdc [expr {-$half_contact}] [expr {-$half_contact}] $half_contact $half_contact
square_pair pdc $x_pullup_drain 0 $contact
foreach x [list $x_vss $x_q $x_bl] {
    square_pair ndc $x $y_strip $contact
}
square_pair pc $x_gate_contact $y_gate_contact $contact
square_pair pc $x_wl_contact $y_wl_contact $contact

# Draw the Q wiring from the other gate to both drains.
set q_bottom [expr {$y_gate_contact - $half_contact}]
set q_top [expr {$y_gate_contact + $half_contact}]
draw_rotated_pair metal1 [expr {$x_gate_contact - $half_contact - $endcap}] $q_bottom \
    [expr {$x_pullup_drain + $half_contact}] $q_top
draw_rotated_pair metal1 [expr {$x_pullup_drain - $half_contact}] [expr {-$half_contact - $endcap}] \
    [expr {$x_pullup_drain + $half_contact}] $q_top
draw_rotated_pair metal1 [expr {$x_q - $half_contact}] $q_bottom \
    [expr {$x_q + $half_contact}] [expr {$y_strip + $half_contact + $endcap}]

# Draw the supply contact up through a via stack to the centre rail of metal 4.
draw metal1 {*}$supply_metal1
foreach layer {via1 via2 via3} {
    draw $layer [expr {-$via_size / 2.0}] [expr {-$via_size / 2.0}] [expr {$via_size / 2.0}] [expr {$via_size / 2.0}]
}
draw metal2 [expr {-$supply_pad_x}] [expr {-$supply_pad_y}] $supply_pad_x $supply_pad_y
draw metal3 [expr {-$supply_pad_x}] [expr {-$supply_pad_y}] $supply_pad_x $supply_pad_y
draw metal4 [expr {-$half_cell_x}] [expr {-$rail / 2.0}] $half_cell_x [expr {$rail / 2.0}]

# Draw the ground contact up through a via stack to the edge rail of metal 4.
draw_rotated_pair metal1 {*}$ground_metal1
square_pair via1 $x_vss $y_strip $via_size
square_pair via2 $x_vss $y_strip $via_size
square_pair via3 $x_vss $y_strip $via_size
draw_rotated_pair metal2 $ground_pad_left $ground_pad_bottom $ground_pad_right $half_cell_y
draw_rotated_pair metal3 $ground_pad_left $ground_pad_bottom $ground_pad_right $half_cell_y
draw_rotated_pair metal4 [expr {-$half_cell_x}] [expr {$half_cell_y - $ground_rail}] $half_cell_x $half_cell_y

# Draw the bit line contact up to its line of metal 3.
draw_rotated_pair metal1 {*}$bl_metal1
square_pair via1 $x_bl_via $y_strip $via_size
draw_rotated_pair metal2 {*}$bl_pad
square_pair via2 $x_bl_line $y_bl_via2 $via_size
draw_rotated_pair metal3 [expr {$x_bl_line - $metal_width / 2.0}] [expr {-$half_cell_y}] \
    [expr {$x_bl_line + $metal_width / 2.0}] $half_cell_y

# Draw the word line contact down to its via and the ring of metal 2 round the centre.
draw_rotated_pair metal1 [expr {$x_wl_contact - $half_contact}] [expr {$y_wl_via - $via / 2.0 - $endcap}] \
    [expr {$x_wl_via + $via / 2.0 + 0.01}] [expr {$y_wl_contact + $half_contact + $endcap}]
square_pair via1 $x_wl_via $y_wl_via $via_size
draw_rotated_pair metal2 [expr {-$half_cell_x}] $ring_hole_y $half_cell_x $ring_outer
draw_rotated_pair metal2 $ring_hole_x [expr {-$ring_hole_y}] $half_cell_x $ring_hole_y

# Label the ports in the order of the schematic.
port_label BL metal3 [expr {$x_bl_line - 0.1}] -0.3 [expr {$x_bl_line + 0.1}] -0.1 1
port_label BLB metal3 [expr {-$x_bl_line - 0.1}] 0.1 [expr {-$x_bl_line + 0.1}] 0.3 2
port_label WL metal2 -0.3 $ring_hole_y 0.3 $ring_outer 3 signal input
port_label Q metal1 0.0 $q_bottom 0.2 $q_top 4
port_label QB metal1 -0.2 [expr {-$q_top}] 0.0 [expr {-$q_bottom}] 5
port_label VDD metal4 -0.8 -0.1 -0.5 0.1 6 power
port_label VSS metal4 -0.8 [expr {$half_cell_y - $rail}] -0.5 $half_cell_y 7 ground
port_label VSS metal4 0.5 [expr {-$half_cell_y}] 0.8 [expr {-$half_cell_y + $rail}] 7 ground

# Write the views. Declare no symmetry, because the strips reach past the side
# edges and a flipped cell would overlap its neighbour's.
set_outline
property LEFclass CORE
property LEFsite puf_site
write_views puf_cell $build
puts "puf_cell: [format %.3f $::cell_width] x [format %.3f $::cell_height] um"
quit -noprompt
