# Noisy power-ups of the tile

# Powers the tile up several times in one ngspice run a ramp, with a noise source on both
# storage nodes of every cell, and prints the fractional Hamming distance between the
# power-ups in %. The sources are those that bin/moot noise sized for the corner
# (build/noise/KIT/CORNER/noise.spice), each power-up given its own table of unit noise
# by moot::noise::unit_sources, seeded by the sample.
# Each power-up is a fresh tran after reset from the operating point at VDD = 0, steps
# across each cell's snap by the monitors of moot::step and at most 10 ns elsewhere, and
# stops once every cell has resolved to 90 % of the supply.
#   tclsh benches/powerup_noise.tcl --kit KIT [--powerups N]
#       N power-ups at a 10 us ramp, 5 unless given and at least 3: fhd_pct, the mean
#       share of cells that differ from the first in those after it, and fhd_pairs_pct,
#       the mean over all pairs, which make compare sets against the model
#   tclsh benches/powerup_noise.tcl --kit KIT trend
#       2 power-ups at a 1 us ramp and 2 at a 100 us ramp: fhd_1us_pct, fhd_100us_pct.
#       The 100 us power-ups run in a deck of their own with the NT sized at that ramp
#       (build/noise/KIT/CORNER_100us). They step at half of moot::step's scale, at
#       most a quarter of that NT.
# A run at the 10 us ramp writes states.txt for bin/moot fhd: a line naming the corner
# and the sample, then 64 bits a power-up, row by row and column by column in a row.
# The kit gives the run's .spiceinit lines from moot::kits. It also prints start_mv,
# the largest |V(Q)|, |V(QB)| at any ramp start, and fails above 0.1 mV (R2.1a), and
# step_growth, the largest change of a cell's V(Q) - V(QB) in one step of any power-up
# (moot::step::growth). It fails when a cell never resolves, and when a source does not
# reach its node, which shows as a node that walks outside the rails. A signoff
# command: it includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST, works in $SIGNOFF_DIR and
# exits non-zero on any failure.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root moot moot.tcl]
source [file join $root moot kits.tcl]
source [file join $root moot step.tcl]
source [file join $root moot tile.tcl]
source [file join $root moot noise.tcl]

proc fail {reason} {
    puts stderr "powerup_noise: $reason"
    exit 1
}

# Read the environment and the mode.
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER} {
    if {![info exists ::env($name)]} {
        fail "$name is not set"
    }
}
set folder $::env(SIGNOFF_DIR)
set vdd $::env(SIGNOFF_VDD)
set corner $::env(SIGNOFF_CORNER)
if {![string is double -strict $vdd] || $vdd <= 0} {
    fail "SIGNOFF_VDD is not a positive number: '$vdd'"
}
if {[catch {moot::kits::bench_arguments $argv} split]} {
    fail $split
}
lassign $split kit arguments
set mode ""
set powerups 5
if {$arguments eq "trend"} {
    set mode trend
    set ramps {1e-6 1e-6 100e-6 100e-6}
} elseif {[llength $arguments] == 2 && [lindex $arguments 0] eq "--powerups"} {
    set powerups [lindex $arguments 1]
    if {![string is integer -strict $powerups] || $powerups < 3} {
        fail "--powerups takes a whole number of at least 3, not '$powerups'"
    }
} elseif {[llength $arguments] != 0} {
    fail "unknown arguments '$arguments': give none, --powerups N or trend"
}
if {$mode eq ""} {
    set ramps [lrepeat $powerups 10e-6]
}

# Read the noise sources and their NT for each ramp. The trend's 100 us power-ups take
# the sources that bin/moot noise sized at that ramp, whose NT is longer
# (build/noise/KIT/tt_100us, doc/noise.md).
set sizings {}
foreach ramp [lsort -unique -real $ramps] {
    set sizing $corner
    if {$ramp > 10e-6} {
        set sizing [moot::noise::folder_name $corner $ramp]
    }
    set window_folder [file join $root build noise $kit $sizing]
    set sources [file join $window_folder noise.spice]
    if {![file readable $sources] || [catch {moot::noise::read_window $window_folder} window]} {
        fail "$sources or its window is missing: run make noise (the noise is sized at tt, ss_cold and ff_hot, and at the trend's 100 us ramp at tt)"
    }
    lappend sizings $ramp $sources $window
}

# Read the sample, which the noise draws follow.
if {![info exists ::env(SIGNOFF_SEED)] || ![string is integer -strict $::env(SIGNOFF_SEED)] || $::env(SIGNOFF_SEED) < 1} {
    fail "SIGNOFF_SEED is not a sample number of 1 or more: the noise draws follow it"
}
set seed $::env(SIGNOFF_SEED)

# Write a deck for each ramp, run one after the other. Every deck includes the same
# header, so all take the sample's mismatch.
set decks {}
set spans {}
set first 1
foreach {ramp sources window} $sizings {

    # Draw each table 0.3 V past the resolve supply of a sizing at its own ramp, where
    # every cell has long resolved, and over the whole ramp otherwise: the 1 us ramp
    # decides higher than the 10 us one. A power-up that runs past its table fails below.
    set span $ramp
    if {[dict exists $window ramp] && abs([dict get $window ramp] / $ramp - 1) < 1e-9} {
        set span [expr {$ramp * min(1.0, ([dict get $window resolve] + 0.3) / $vdd)}]
    }
    set count [llength [lsearch -all -exact -real $ramps $ramp]]
    set name noisy
    if {$mode eq "trend"} {
        set name [format "noisy_%gus" [expr {1e6 * $ramp}]]
    }
    set head [list "Noisy tile power-ups at $corner, $ramp s ramp" \
        ".include \"$::env(SIGNOFF_HEADER)\"" ".include \"$::env(SIGNOFF_NETLIST)\""]
    if {[catch {moot::tile::noisy_deck $head $sources [dict get $window step] $ramp $count $first \
            [expr {1000 * $seed + $first}] $span [expr {$ramp > 10e-6 ? $moot::tile::slow_scale : 1}]} lines]} {
        fail "$sources: $lines"
    }
    lappend decks $name $lines
    lappend spans {*}[lrepeat $count $span]
    incr first $count
}
set draws [llength $ramps]
set width [expr {2 + 2 * $moot::tile::rows * $moot::tile::columns}]

# Run ngspice on each deck in turn.
set init [moot::kits::spiceinit_lines [moot::kits::get $kit]]
foreach {name lines} $decks {
    puts "powerup_noise: ngspice on $name.sp in $folder at $corner"
    if {[catch {moot::tile::run_deck $folder $name $lines $init} message]} {
        fail $message
    }
}

# Judge each power-up: start, binding, resolution, its steps, and the state at its end.
set start 0.0
set growth 0.0
set states {}
for {set k 1} {$k <= $draws} {incr k} {
    if {[catch {
        set table [moot::tile::read_table [file join $folder powerup_$k.txt] $width]
        list {*}[moot::tile::noisy_run $table] [moot::step::growth $table]
    } result]} {
        fail "power-up $k: $result"
    }
    lassign $result first_start state supply time step
    if {$time > [lindex $spans [expr {$k - 1}]]} {
        fail [format "power-up %d runs to %.4g us, past its noise table of %.4g us" $k [expr {1e6 * $time}] \
            [expr {1e6 * [lindex $spans [expr {$k - 1}]]}]]
    }
    set start [expr {max($start, $first_start)}]
    set growth [expr {max($growth, [dict get $step growth])}]
    lappend states $state
    puts [format "powerup_noise: power-up %d stopped at %.4g V, %.4g us, %d time points, largest step growth %.4f" \
        $k $supply [expr {1e6 * $time}] [llength $table] [dict get $step growth]]
}
if {[catch {moot::tile::check_start $start} message]} {
    fail $message
}

# Keep the states of the 10 us ramps for bin/moot fhd.
if {$mode eq ""} {
    set channel [open [file join $folder states.txt] w]
    puts $channel "# corner $corner sample $seed"
    foreach state $states {
        puts $channel [join [concat {*}$state] ""]
    }
    close $channel
}

# Print the distances.
puts [format "start_mv = %.6g" [expr {1000 * $start}]]
puts [format "step_growth = %.6g" $growth]
if {$mode eq ""} {
    puts [format "fhd_pct = %.6g" [moot::tile::fhd_pct $states]]
    puts [format "fhd_pairs_pct = %.6g" [moot::tile::fhd_pairs_pct $states]]
} else {
    puts [format "fhd_1us_pct = %.6g" [moot::tile::fhd_pct [lrange $states 0 1]]]
    puts [format "fhd_100us_pct = %.6g" [moot::tile::fhd_pct [lrange $states 2 3]]]
}
