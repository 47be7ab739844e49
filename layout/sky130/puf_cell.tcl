# Fingerprint bitcell, SKY130

set here [file dirname [file normalize [info script]]]
source [file join $here .. common draw.tcl]
set build [expr {[info exists env(BUILD)] ? $env(BUILD) : [file join $here .. .. build sky130]}]
source [file join $here bitcell_geometry.tcl]
cell_size [expr {2 * $half_cell_x}] [expr {2 * $half_cell_y}]

load puf_cell -force
snap internal

# Draw the pull-up diffusion, shared supply contact and Q drain.
draw_rotated_pair pdiff 0 [expr {-$half_width}] $pdiff_right $half_width
draw pdiffc [expr {-$half_contact}] [expr {-$half_contact}] $half_contact $half_contact
draw_rotated_pair pdiffc [expr {$x_q - $half_contact}] [expr {-$half_contact}] [expr {$x_q + $half_contact}] $half_contact

# Draw the n well as a band through the row.
draw nwell [expr {-$half_cell_x}] [expr {-$nwell_top}] $half_cell_x $nwell_top

# Draw the n strip with pull-down and access device.
draw_rotated_pair ndiff $strip_left $strip_bottom $strip_right $strip_top
foreach x [list $x_vss $x_q $x_bl] {
    draw_rotated_pair ndiffc [expr {$x - $half_contact}] [expr {$y_strip - $half_contact}] \
        [expr {$x + $half_contact}] [expr {$y_strip + $half_contact}]
}

# Draw the inverter gate from the far strip up through both diffusions.
draw_rotated_pair poly [expr {$x_gate - $length_pulldown / 2.0}] [expr {-$y_gate_contact - $half_contact - 0.05}] \
    [expr {$x_gate + $length_pulldown / 2.0}] $poly_top

# Draw the other gate's contact, reached by the Q interconnect.
draw_rotated_pair poly [expr {$x_gate_contact - $half_contact - 0.08}] [expr {$y_gate_contact - $half_contact - 0.05}] \
    [expr {-$x_gate + $length_pulldown / 2.0}] [expr {$y_gate_contact + $half_contact + 0.05}]
draw_rotated_pair polycont [expr {$x_gate_contact - $half_contact}] [expr {$y_gate_contact - $half_contact}] \
    [expr {$x_gate_contact + $half_contact}] [expr {$y_gate_contact + $half_contact}]

# Draw the word line gate and its contact.
draw_rotated_pair poly [expr {$x_wl - $length_access / 2.0}] [expr {$y_wl_contact - $half_contact - 0.05}] \
    [expr {$x_wl + $length_access / 2.0}] $poly_top
draw_rotated_pair poly [expr {$x_wl_contact - $half_contact - 0.08}] [expr {$y_wl_contact - $half_contact - 0.05}] \
    [expr {$x_wl_contact + $half_contact + 0.08}] [expr {$y_wl_contact + $half_contact + 0.05}]
draw_rotated_pair polycont [expr {$x_wl_contact - $half_contact}] [expr {$y_wl_contact - $half_contact}] \
    [expr {$x_wl_contact + $half_contact}] [expr {$y_wl_contact + $half_contact}]

# Draw the local interconnect of Q and its cross-coupling to the other gate.
draw_rotated_pair li [expr {$x_q - $half_contact}] [expr {-$half_contact - $li_enclosure}] \
    [expr {$x_q + $half_contact}] [expr {$y_strip + $half_contact + $li_enclosure}]
draw_rotated_pair li [expr {$x_gate_contact - $half_contact - $li_enclosure}] [expr {$y_gate_contact - $half_contact}] \
    [expr {$x_q + $half_contact}] [expr {$y_gate_contact + $half_contact}]

# Draw the supply contact up to the centre rail.
draw li [expr {-$half_contact}] [expr {-$half_contact - $li_enclosure}] $half_contact [expr {$half_contact + $li_enclosure}]
draw mcon [expr {-$half_contact}] [expr {-$half_contact}] $half_contact $half_contact
draw metal1 [expr {-$half_cell_x}] -0.15 $half_cell_x 0.15

# Draw the ground contact up to the edge rail, beside the strip's contact.
set y_ground_via [expr {$half_cell_y - $y_ground_via_from_edge}]
draw_rotated_pair li [expr {-$half_contact}] [expr {$y_strip - $half_contact - $li_enclosure}] \
    $half_contact [expr {$y_ground_via + $half_contact}]
draw_rotated_pair li [expr {$x_ground_via - $half_contact}] [expr {$y_ground_via - $half_contact}] \
    $half_contact [expr {$y_ground_via + $half_contact}]
draw_rotated_pair mcon [expr {$x_ground_via - $half_contact}] [expr {$y_ground_via - $half_contact}] \
    [expr {$x_ground_via + $half_contact}] [expr {$y_ground_via + $half_contact}]
draw_rotated_pair metal1 [expr {$x_ground_via - 0.145}] [expr {$y_ground_via - $half_contact - 0.03}] \
    [expr {$x_ground_via + 0.145}] $half_cell_y
draw_rotated_pair metal1 [expr {-$half_cell_x}] [expr {$half_cell_y - $rail}] $half_cell_x $half_cell_y

# Draw the bit line contact up to metal 2.
draw_rotated_pair li [expr {$x_bl - $half_contact - $li_enclosure}] [expr {$y_strip - $half_contact}] \
    [expr {$x_bl + $half_contact + $li_enclosure}] [expr {$y_strip + $half_contact}]
draw_rotated_pair mcon [expr {$x_bl - $half_contact}] [expr {$y_strip - $half_contact}] \
    [expr {$x_bl + $half_contact}] [expr {$y_strip + $half_contact}]
draw_rotated_pair metal1 [expr {$x_bl - $via1 / 2.0 - 0.03}] [expr {$y_bl_via - $via1 / 2.0}] \
    [expr {$x_bl + $via1 / 2.0 + 0.03}] $bl_metal1_top
draw_rotated_pair via1 [expr {$x_bl - $via1 / 2.0}] [expr {$y_bl_via - $via1 / 2.0}] \
    [expr {$x_bl + $via1 / 2.0}] [expr {$y_bl_via + $via1 / 2.0}]
draw_rotated_pair metal2 [expr {$x_bl - $via1 / 2.0}] [expr {$y_bl_via - $via1 / 2.0 - 0.03}] \
    [expr {$x_bl + $via1 / 2.0}] [expr {$y_bl_via + $via1 / 2.0 + 0.03}]
draw_rotated_pair metal2 [expr {$x_bl - 0.07}] [expr {-$half_cell_y}] [expr {$x_bl + 0.07}] $half_cell_y

# Draw the word line contact up to metal 3 and the line through the centre.
draw_rotated_pair li [expr {$x_wl_contact - $half_contact}] [expr {$y_wl_contact - $half_contact - $li_enclosure}] \
    [expr {$x_wl_contact + $half_contact}] [expr {$y_wl_contact + $half_contact + $li_enclosure}]
draw_rotated_pair mcon [expr {$x_wl_contact - $half_contact}] [expr {$y_wl_contact - $half_contact}] \
    [expr {$x_wl_contact + $half_contact}] [expr {$y_wl_contact + $half_contact}]
draw_rotated_pair metal1 [expr {$x_wl_via - $via1 / 2.0 - 0.03}] [expr {$y_wl_contact - $via1 / 2.0}] \
    [expr {$x_wl_contact + $half_contact + 0.06}] [expr {$y_wl_contact + $via1 / 2.0}]
draw_rotated_pair via1 [expr {$x_wl_via - $via1 / 2.0}] [expr {$y_wl_contact - $via1 / 2.0}] \
    [expr {$x_wl_via + $via1 / 2.0}] [expr {$y_wl_contact + $via1 / 2.0}]
draw_rotated_pair metal2 [expr {$x_wl_via - $via2 / 2.0}] [expr {$y_wl_contact - $via2 / 2.0 - 0.045}] \
    [expr {$x_wl_via + $via2 / 2.0}] [expr {$y_wl_contact + $via2 / 2.0 + 0.045}]
draw_rotated_pair via2 [expr {$x_wl_via - $via2 / 2.0}] [expr {$y_wl_contact - $via2 / 2.0}] \
    [expr {$x_wl_via + $via2 / 2.0}] [expr {$y_wl_contact + $via2 / 2.0}]
draw_rotated_pair metal3 [expr {$x_wl_via - $via2 / 2.0 - 0.025}] -0.15 \
    [expr {$x_wl_via + $via2 / 2.0 + 0.025}] [expr {$y_wl_contact + $via2 / 2.0 + 0.025}]
draw metal3 [expr {-$half_cell_x}] -0.15 $half_cell_x 0.15

# Label the ports in the order of the schematic.
set y_label [expr {$half_cell_y - 0.07}]
port_label BL metal2 [expr {$x_bl - 0.07}] -0.3 [expr {$x_bl + 0.07}] -0.1 1
port_label BLB metal2 [expr {-$x_bl - 0.07}] 0.1 [expr {-$x_bl + 0.07}] 0.3 2
port_label WL metal3 -0.15 -0.15 0.15 0.15 3 signal input
port_label Q li [expr {$x_q - $half_contact}] [expr {$y_gate_contact - $half_contact}] [expr {$x_q + $half_contact}] [expr {$y_gate_contact + $half_contact}] 4
port_label QB li [expr {-$x_q - $half_contact}] [expr {-$y_gate_contact - $half_contact}] [expr {-$x_q + $half_contact}] [expr {-$y_gate_contact + $half_contact}] 5
port_label VDD metal1 -1.0 -0.15 -0.7 0.15 6 power
port_label VSS metal1 -0.6 [expr {$half_cell_y - 0.14}] -0.3 $half_cell_y 7 ground
port_label VSS metal1 0.3 [expr {-$half_cell_y}] 0.6 [expr {-$half_cell_y + 0.14}] 7 ground

# Write the views.
set_outline
property LEFclass CORE
property LEFsite puf_site
property LEFsymmetry Y
write_views puf_cell $build
puts "puf_cell: [format %.3f $::cell_width] x [format %.3f $::cell_height] um"
quit -noprompt
