# Latch bench load

# Writes the bit line load that the latch benches read, .param load_ff, from a kit's
# latch sizes, so that new sizes reach the benches with a rebuild.
# Usage: tclsh benches/latch_load.tcl SIZES OUTPUT, for example
#   tclsh benches/latch_load.tcl sizes/sky130_latch.tcl build/sky130/latch_load.spice

if {[llength $argv] != 2} {
    puts stderr "latch_load: give the sizes file and the output file"
    exit 2
}
lassign $argv sizes output

# Read the load.
if {[catch {source $sizes} message]} {
    puts stderr "latch_load: $sizes: $message"
    exit 1
}
if {![info exists latch(load_ff)]} {
    puts stderr "latch_load: $sizes sets no latch(load_ff)"
    exit 1
}
set load $latch(load_ff)
if {![string is double -strict $load] || $load <= 0} {
    puts stderr "latch_load: $sizes: latch(load_ff) is not a positive number of fF: '$load'"
    exit 1
}

# Write it.
file mkdir [file dirname $output]
set channel [open $output w]
puts $channel "* Latch bench load, written by benches/latch_load.tcl from $sizes"
puts $channel ".param load_ff = $load"
close $channel
puts "latch_load: wrote $output, $load fF"
