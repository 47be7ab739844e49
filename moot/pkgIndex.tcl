# MOOT package index

package ifneeded moot 0.1 [list source [file join $dir moot.tcl]]
