# Tile power-up

# Runs the power-up deck benches/sky130/powerup.sp on the tile, adding a record of every
# storage node read by name (xdut.x<row>_<column>_q and _qb), and prints:
#   ones_fraction  the fraction of ones that the bit lines read
#   start_mv       the largest |V(Q)|, |V(QB)| at the ramp start, in mV (at most 0.1:
#                  charge left from an earlier power-up would repeat its state, R2.1a)
#   unresolved     the cells not resolved when the ramp stops, before VDD steps
#   read_disagree  the cells whose bit line read differs from their storage nodes
# The pullup_widened fault runs it on a copy whose cell a patch has widened, and the
# storage nodes keep their names there. A signoff command: it includes $SIGNOFF_HEADER
# and $SIGNOFF_NETLIST, works in $SIGNOFF_DIR and exits non-zero on any failure.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root moot tile.tcl]

proc fail {reason} {
    puts stderr "powerup: $reason"
    exit 1
}

# Read the environment.
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists ::env($name)]} {
        fail "$name is not set"
    }
}
set folder $::env(SIGNOFF_DIR)
set vdd $::env(SIGNOFF_VDD)
if {![string is double -strict $vdd] || $vdd <= 0} {
    fail "SIGNOFF_VDD is not a positive number: '$vdd'"
}

# Write the deck: the bench's own lines, and the storage nodes written beside the reads.
set channel [open [file join $root benches sky130 powerup.sp]]
set bench [split [read $channel] \n]
close $channel
set nodes {}
for {set r 0} {$r < $moot::tile::rows} {incr r} {
    for {set c 0} {$c < $moot::tile::columns} {incr c} {
        lappend nodes "v(xdut.x${r}_${c}_q)" "v(xdut.x${r}_${c}_qb)"
    }
}
set lines [list "Tile power-up with the storage nodes read by name" \
    ".include \"$::env(SIGNOFF_HEADER)\"" ".include \"$::env(SIGNOFF_NETLIST)\""]
set written 0
foreach line [lrange $bench 1 end] {
    lappend lines $line
    if {[string match "wrdata reads.txt *" $line]} {
        lappend lines "wrdata nodes.txt [join $nodes]"
        incr written
    }
}
if {$written != 1} {
    fail "benches/sky130/powerup.sp has $written lines that write reads.txt, not 1"
}

# Run ngspice.
puts "powerup: ngspice on powerup.sp in $folder"
if {[catch {moot::tile::run_deck $folder powerup $lines} message]} {
    fail $message
}

if {[catch {
    # Read both records.
    set reads [moot::tile::read_table [file join $folder reads.txt] [expr {2 + 2 * $moot::tile::columns + $moot::tile::rows}]]
    set table [moot::tile::read_table [file join $folder nodes.txt] [expr {1 + 2 * $moot::tile::rows * $moot::tile::columns}]]
    if {[llength $reads] != [llength $table]} {
        error "reads.txt and nodes.txt hold [llength $reads] and [llength $table] time points"
    }

    # Find where the ramp stops: the last point of its hold.
    lassign [moot::tile::hold $reads] hold stop

    # Judge the start, the resolution at the stop and the read.
    set start [moot::tile::largest [moot::tile::nodes_at $table 0]]
    set unresolved [moot::tile::unresolved [moot::tile::nodes_at $table $stop] $hold]
    set bits [moot::tile::bits [file join $folder reads.txt]]
    set first_read [lindex [lindex $reads end] 0]
    foreach line $reads {
        if {[lindex $line 1] >= $vdd * 0.999} {
            set first_read [lindex $line 0]
            break
        }
    }
    set states [moot::tile::states [moot::tile::nodes_at $table $first_read]]
    set disagree [moot::tile::errors $bits $states]
} message]} {
    fail $message
}
puts [format "ones_fraction = %.6f" [moot::tile::ones_fraction $bits]]
puts [format "start_mv = %.6g" [expr {1000 * $start}]]
puts "unresolved = $unresolved"
puts "read_disagree = $disagree"
