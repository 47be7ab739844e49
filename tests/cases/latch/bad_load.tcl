# Latch sizes whose load carries a unit

source [file join [file dirname [info script]] least_sizes.tcl]
set latch(load_ff) 7.3fF
