# Latch sizes with half a finger

source [file join [file dirname [info script]] least_sizes.tcl]
set latch(input_fingers) 2.5
