# Ones fraction of the tile

# Reads reads.txt from $SIGNOFF_DIR, which the power-up bench writes, and prints the
# fraction of ones that the bit lines read. Any fault of the file fails the run with one
# line and no figure.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root moot tile.tcl]

if {![info exists ::env(SIGNOFF_DIR)]} {
    puts stderr "powerup_post: SIGNOFF_DIR is not set"
    exit 1
}
if {[catch {moot::tile::ones_fraction [moot::tile::bits [file join $::env(SIGNOFF_DIR) reads.txt]]} fraction]} {
    puts stderr "powerup_post: $fraction"
    exit 1
}
puts [format "ones_fraction = %.6f" $fraction]
