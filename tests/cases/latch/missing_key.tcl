# Latch sizes without the length of the cross-coupled p pair

source [file join [file dirname [info script]] least_sizes.tcl]
unset latch(cross_p_length)
