# Bitcell sizes for the layouts

set ::project_root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

# Read a kit's device sizes into width_all and the three lengths, in the caller's
# scope, and fail on sizes that the layouts cannot draw: every device shares one
# diffusion width, and each inverter one gate through both its devices.
proc read_bitcell_sizes {kit} {
    uplevel 1 [list source [file join $::project_root sizes $kit.tcl]]
    upvar 1 puf puf width_all width_all length_pulldown length_pulldown \
        length_pullup length_pullup length_access length_access
    set width_all $puf(width)
    set length_pulldown $puf(length_pulldown)
    set length_pullup $puf(length_pullup)
    set length_access $puf(length_access)
    if {$puf(width_pullup) != $width_all || $puf(width_pulldown) != $width_all || $puf(width_access) != $width_all} {
        error "this layout draws one diffusion width for all six devices"
    }
    if {$length_pullup != $length_pulldown} {
        error "this layout shares one gate between pull-up and pull-down"
    }
}
