# Noisy power-ups of the tile

# Powers the tile up several times in one ngspice run, with a noise source on both
# storage nodes of every cell, and prints the fractional Hamming distance between the
# power-ups in %. The sources are those that bin/moot noise sized for the corner
# (build/noise/KIT/CORNER/noise.spice), each given its own table of draws for every
# power-up by moot::noise::unit_sources, seeded by the sample.
# Each power-up is a fresh tran after reset from the operating point at VDD = 0, steps
# across each cell's snap by the monitors of moot::step and at most 10 ns elsewhere, and
# stops once every cell has resolved to 90 % of the supply.
#   tclsh benches/powerup_noise.tcl --kit KIT [--powerups N]
#       N power-ups at a 10 us ramp, 5 unless given and at least 5: fhd_pct, the mean
#       share of cells that differ from the first in those after it, and fhd_pairs_pct,
#       the mean over all pairs, which make compare sets against the model
#   tclsh benches/powerup_noise.tcl --kit KIT trend
#       2 power-ups at a 1 us ramp and 2 at a 100 us ramp: fhd_1us_pct, fhd_100us_pct
# A run at the 10 us ramp writes states.txt for bin/moot fhd: a line naming the corner
# and the sample, then 64 bits a power-up, row by row and column by column in a row.
# The kit gives the run's .spiceinit lines from moot::kits. It also prints start_mv,
# the largest |V(Q)|, |V(QB)| at any ramp start, and fails above 0.1 mV (R2.1a), and
# step_growth, the largest change of a cell's V(Q) - V(QB) in one
# step of any power-up (moot::step::growth). It fails when a cell never resolves, and
# when a source does not reach its node, which shows as a node that walks outside the
# rails. A signoff command: it includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST, works in
# $SIGNOFF_DIR and exits non-zero on any failure.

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
    if {![string is integer -strict $powerups] || $powerups < 5} {
        fail "--powerups takes a whole number of at least 5, not '$powerups'"
    }
} elseif {[llength $arguments] != 0} {
    fail "unknown arguments '$arguments': give none, --powerups N or trend"
}
if {$mode eq ""} {
    set ramps [lrepeat $powerups 10e-6]
}

# Read the sources and their noise step NT.
set noise_folder [file join $root build noise $kit $corner]
set noise_path [file join $noise_folder noise.spice]
if {![file readable $noise_path]} {
    fail "$noise_path is missing: run make noise (the noise is sized at tt, ss_cold and ff_hot only)"
}
if {[catch {moot::noise::read_window $noise_folder} window]} {
    fail $window
}
set noise_step [dict get $window step]

# Give each power-up its own draws. Its table reaches 0.3 V past the resolve supply of
# the 10 us ramp, where every cell has long resolved at each ramp, and a power-up that
# runs past its table fails below.
set reach [expr {min(1.0, ([dict get $window resolve] + 0.3) / $vdd)}]
set segments [lmap ramp $ramps {list [expr {$ramp * $reach}] $noise_step}]
set draws [llength $ramps]
if {![info exists ::env(SIGNOFF_SEED)] || ![string is integer -strict $::env(SIGNOFF_SEED)] || $::env(SIGNOFF_SEED) < 1} {
    fail "SIGNOFF_SEED is not a sample number of 1 or more: the noise draws follow it"
}
set seed $::env(SIGNOFF_SEED)
set names {}
for {set r 0} {$r < $moot::tile::rows} {incr r} {
    for {set c 0} {$c < $moot::tile::columns} {incr c} {
        lappend names q${r}_$c qb${r}_$c
    }
}
if {[catch {moot::noise::unit_sources $names $seed $noise_step $segments} sources]} {
    fail $sources
}

# Write the deck.
set nodes {}
set cells {}
set monitored {}
for {set r 0} {$r < $moot::tile::rows} {incr r} {
    for {set c 0} {$c < $moot::tile::columns} {incr c} {
        lappend nodes "xdut.x${r}_${c}_q" "xdut.x${r}_${c}_qb"
        lappend cells "min(1, max(0, 1000 * (abs(v(xdut.x${r}_${c}_q) - v(xdut.x${r}_${c}_qb)) - 0.9 * v(VDD))))"
        lappend monitored [list ${r}_$c xdut.x${r}_${c}_q xdut.x${r}_${c}_qb]
    }
}
set lines [list "Noisy tile power-ups at $corner" \
    ".include \"$::env(SIGNOFF_HEADER)\"" ".include \"$::env(SIGNOFF_NETLIST)\"" \
    ".param draw = 1" ".param ramp = [lindex $ramps 0]" ".csparam stop_time = {ramp}" \
    ".include \"$noise_path\"" {*}$sources \
    "xdut [lrepeat 16 VDD] [lrepeat 8 VSS] VDD VSS puf_tile8" "vss VSS 0 0" \
    "vsupply VDD 0 pwl(0 0 {ramp} {vdd})"]
for {set r 0} {$r < $moot::tile::rows} {incr r} {
    for {set c 0} {$c < $moot::tile::columns} {incr c} {
        lappend lines "xnoise${r}_$c xdut.x${r}_${c}_q xdut.x${r}_${c}_qb VDD VSS unit_q${r}_$c unit_qb${r}_$c puf_noise"
    }
}
lappend lines "* Count the resolved cells, none below 50 mV of supply. Each count rises from 0 to 1" \
    "* over the first millivolt past 90 % of the supply: a step would toggle between Newton" \
    "* iterations for a cell that tracks the threshold, and the run would end in a step too small." \
    "bresolved resolved 0 v = min(1, max(0, 1000 * (v(VDD) - 0.05))) * ([join $cells { + }])" \
    "* Step across each cell's snap by its monitor (moot::step)." \
    {*}[moot::step::monitor_lines $monitored] [moot::step::option_line] ".control" "set wr_singlescale"
set read [join [lmap node $nodes {string cat "v($node)"}]]
set previous_ramp ""
for {set k 1} {$k <= $draws} {incr k} {
    set ramp [lindex $ramps [expr {$k - 1}]]
    if {$k > 1} {
        lappend lines "alterparam draw = $k"
        if {$ramp != $previous_ramp} {
            lappend lines "alterparam ramp = $ramp"
        }
        lappend lines "reset"
    }
    lappend lines "set stop = \"\$&stop_time\"" "stop when v(resolved) > [expr {$moot::tile::rows * $moot::tile::columns - 0.5}]" \
        [moot::step::tran_line 1n {$stop}] "wrdata powerup_$k.txt v(VDD) $read"
    set previous_ramp $ramp
}
lappend lines ".endc" ".end"

# Run ngspice.
puts "powerup_noise: ngspice on noisy.sp in $folder, $draws power-ups at $corner"
if {[catch {moot::tile::run_deck $folder noisy $lines [moot::kits::spiceinit_lines [moot::kits::get $kit]]} message]} {
    fail $message
}

# Judge each power-up: start, binding, resolution, its steps, and the state at its end.
set start 0.0
set growth 0.0
set states {}
for {set k 1} {$k <= $draws} {incr k} {
    if {[catch {
        set table [moot::tile::read_table [file join $folder powerup_$k.txt] [expr {2 + [llength $nodes]}]]
        list {*}[moot::tile::noisy_run $table] [moot::step::growth $table]
    } result]} {
        fail "power-up $k: $result"
    }
    lassign $result first_start state supply time step
    if {$time > [lindex $segments [expr {$k - 1}] 0]} {
        fail [format "power-up %d runs to %.4g us, past its noise table of %.4g us" $k [expr {1e6 * $time}] \
            [expr {1e6 * [lindex $segments [expr {$k - 1}] 0]}]]
    }
    set start [expr {max($start, $first_start)}]
    set growth [expr {max($growth, [dict get $step growth])}]
    lappend states $state
    puts [format "powerup_noise: power-up %d stopped at %.4g V, %.4g us, largest step growth %.4f" \
        $k $supply [expr {1e6 * $time}] [dict get $step growth]]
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
