# Latch sizes without the bit line load

source [file join [file dirname [info script]] least_sizes.tcl]
unset latch(load_ff)
