# Tile power-up

# Runs the power-up deck benches/powerup.sp on the tile of the kit that --kit names,
# with that kit's .spiceinit lines from moot::kits, adding the step control of
# moot::step and a record of every storage node read by name (xdut.x<row>_<column>_q
# and _qb), and prints:
#   ones_fraction  the fraction of ones that the bit lines read
#   start_mv       the largest |V(Q)|, |V(QB)| at the ramp start, in mV (at most 0.1:
#                  charge left from an earlier power-up would repeat its state, R2.1a)
#   unresolved     the cells not resolved when the ramp stops, before VDD steps
#   read_disagree  the cells whose bit line read differs from their storage nodes
#   step_growth    the largest change of a cell's V(Q) - V(QB) in one step of the ramp,
#                  from moot::step::growth: at most 0.5, half the local e-folding time
# The pullup_widened fault runs it on a copy whose cell a patch has widened, and the
# storage nodes keep their names there. A signoff command: it includes $SIGNOFF_HEADER
# and $SIGNOFF_NETLIST, works in $SIGNOFF_DIR and exits non-zero on any failure.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root moot moot.tcl]
source [file join $root moot kits.tcl]
source [file join $root moot step.tcl]
source [file join $root moot tile.tcl]

proc fail {reason} {
    puts stderr "powerup: $reason"
    exit 1
}

# Read the kit and the environment.
if {[catch {moot::kits::bench_arguments $argv} split]} {
    fail $split
}
lassign $split kit rest
if {[llength $rest] != 0} {
    fail "unknown arguments '$rest': give only the kit"
}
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

# Write the deck: the bench's own lines, the monitors and step of moot::step, and the
# storage nodes written beside the reads.
set channel [open [file join $root benches powerup.sp]]
set bench [split [read $channel] \n]
close $channel
if {[catch {moot::tile::powerup_deck [lrange $bench 1 end]} deck]} {
    fail "benches/powerup.sp: $deck"
}
set lines [list "Tile power-up with the storage nodes read by name" \
    ".include \"$::env(SIGNOFF_HEADER)\"" ".include \"$::env(SIGNOFF_NETLIST)\"" {*}$deck]

# Run ngspice.
puts "powerup: ngspice on powerup.sp in $folder"
if {[catch {moot::tile::run_deck $folder powerup $lines [moot::kits::spiceinit_lines [moot::kits::get $kit]]} message]} {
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

    # Judge the steps of the power-up up to the stop.
    set ramp {}
    foreach line $table read $reads {
        if {[lindex $line 0] > $stop} break
        lappend ramp [linsert $line 1 [lindex $read 1]]
    }
    set step [moot::step::growth $ramp]
} message]} {
    fail $message
}
puts [format "ones_fraction = %.6f" [moot::tile::ones_fraction $bits]]
puts [format "start_mv = %.6g" [expr {1000 * $start}]]
puts "unresolved = $unresolved"
puts "read_disagree = $disagree"
puts [format "powerup: largest step growth %.4f, cell %d at %s s, %s V to %s V" [dict get $step growth] \
    [dict get $step cell] [dict get $step time] [dict get $step before] [dict get $step after]]
puts [format "step_growth = %.6g" [dict get $step growth]]
