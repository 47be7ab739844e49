# Errors of the tile's pattern test

# Reads reads_pattern.txt and reads_inverse.txt from $SIGNOFF_DIR, which the pattern
# bench writes, and prints the bits read wrong against the checkerboard and its
# inverse. Any fault of the files fails the run with one line and no figure.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root moot tile.tcl]

if {![info exists ::env(SIGNOFF_DIR)]} {
    puts stderr "pattern_post: SIGNOFF_DIR is not set"
    exit 1
}
if {[catch {
    set errors 0
    foreach file {reads_pattern.txt reads_inverse.txt} inverse {0 1} {
        set bits [moot::tile::bits [file join $::env(SIGNOFF_DIR) $file]]
        incr errors [moot::tile::errors $bits [moot::tile::checkerboard $inverse]]
    }
} message]} {
    puts stderr "pattern_post: $message"
    exit 1
}
puts "errors = $errors"
