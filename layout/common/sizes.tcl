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

# Read a kit's latch sizes, or those of the file at path, into the caller's array
# latch, and fail on a missing or non-positive key, or a finger count that is not a
# whole number.
proc read_latch_sizes {kit {path ""}} {
    if {$path eq ""} {
        set path [file join $::project_root sizes ${kit}_latch.tcl]
    }
    uplevel 1 [list source $path]
    upvar 1 latch latch
    foreach role {input tail cross_n cross_p reset buffer_n buffer_p} {
        set keys [list ${role}_width ${role}_length]
        if {$role ni {buffer_n buffer_p}} {
            lappend keys ${role}_fingers
        }
        foreach key $keys {
            if {![info exists latch($key)]} {
                error "$path sets no latch($key)"
            }
            if {![string is double -strict $latch($key)] || $latch($key) <= 0} {
                error "$path: latch($key) is not a positive number: '$latch($key)'"
            }
        }
        if {[info exists latch(${role}_fingers)] && (![string is integer -strict $latch(${role}_fingers)] || $latch(${role}_fingers) < 1)} {
            error "$path: latch(${role}_fingers) is not a whole number: '$latch(${role}_fingers)'"
        }
    }
}
