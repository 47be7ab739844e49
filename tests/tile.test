# Tile bench tests

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] files.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root moot moot.tcl]
source [file join $root moot kits.tcl]
source [file join $root moot step.tcl]
source [file join $root moot tile.tcl]
source [file join $root moot noise.tcl]
set sky130_init [moot::kits::spiceinit_lines [moot::kits::get sky130]]

# Write a reads file: VDD at 1.8 V, and for each row a word line pulse that closes at
# its own time point, with the bit lines there set from bits (1: BL high, BLB at 1.2 V
# below it). gap is V(BL) - V(BLB) of a one in V, and the other way for a zero.
proc write_reads {name bits {gap 1.2}} {
    set lines {}
    set time 0
    for {set r 0} {$r < 8} {incr r} {
        foreach open {1 0} {
            set line [list [format %g [expr {$time * 1e-8}]] 1.8]
            set high {}
            set low {}
            foreach bit [lindex $bits $r] {
                lappend high [expr {$bit ? 1.8 : 1.8 - $gap}]
                lappend low [expr {$bit ? 1.8 - $gap : 1.8}]
            }
            lappend line {*}$high {*}$low
            for {set w 0} {$w < 8} {incr w} {
                lappend line [expr {$w == $r && $open ? 1.8 : 0}]
            }
            lappend lines [join $line]
            incr time
        }
    }
    makeFile [join $lines \n] $name
}

# Write a nodes file of one time point from a list of rows of {q qb}.
proc write_nodes {name nodes} {
    set line 0
    foreach row $nodes {
        foreach pair $row {
            lappend line {*}$pair
        }
    }
    makeFile [join $line] $name
}

# A row of eight equal pairs.
proc same_row {pair} {
    lrepeat 8 $pair
}

# Run a script and return its error message, or "no error".
proc error_of {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

set pattern [moot::tile::checkerboard 0]

# Reading the bits.

test tile-1.1 {the checkerboard reads back, a one where BL is above BLB and a zero the other way} -body {
    set path [write_reads checker.txt $pattern]
    moot::tile::bits $path
} -cleanup {
    removeFile checker.txt
} -result [moot::tile::checkerboard 0]

test tile-1.2 {the ones fraction of a tile with 24 ones is 0.375} -body {
    set bits [lrepeat 8 {1 1 1 0 0 0 0 0}]
    set path [write_reads three.txt $bits]
    moot::tile::ones_fraction [moot::tile::bits $path]
} -cleanup {
    removeFile three.txt
} -result 0.375

test tile-1.3 {a pair just under a tenth of the supply apart fails} -body {
    set path [write_reads close.txt $pattern 0.179]
    error_of {moot::tile::bits $path}
} -cleanup {
    removeFile close.txt
} -result {cell 0,0 reads 179.0 mV between its bit lines, under 10 % of the supply}

test tile-1.4 {a pair just over a tenth of the supply apart reads} -body {
    set path [write_reads apart.txt $pattern 0.181]
    expr {[moot::tile::bits $path] eq $pattern}
} -cleanup {
    removeFile apart.txt
} -result 1

test tile-1.5 {a missing reads file fails} -body {
    error_of {moot::tile::bits [file join [temporaryDirectory] no_reads.txt]}
} -match glob -result {no_reads.txt is missing in *}

test tile-1.6 {a garbled line fails} -body {
    set path [makeFile "0 1.8 [lrepeat 23 0] x" garbled.txt]
    error_of {moot::tile::bits $path}
} -cleanup {
    removeFile garbled.txt
} -result {garbled.txt line 1 holds 'x', not a number}

test tile-1.7 {a line with a missing column fails} -body {
    set path [makeFile "0 1.8 [lrepeat 23 0]" short.txt]
    error_of {moot::tile::bits $path}
} -cleanup {
    removeFile short.txt
} -result {short.txt line 1 has 25 columns, not 26}

test tile-1.8 {a word line that never opens fails} -body {
    set path [makeFile "0 1.8 [lrepeat 24 0]" closed.txt]
    error_of {moot::tile::bits $path}
} -cleanup {
    removeFile closed.txt
} -result {word line WL[0] never opens}

# Errors against a pattern.

test tile-2.1 {a read equal to the pattern has no error, one flipped bit has one} -body {
    set flipped $pattern
    lset flipped 3 5 [expr {1 - [lindex $pattern 3 5]}]
    list [moot::tile::errors $pattern $pattern] [moot::tile::errors $flipped $pattern] \
        [moot::tile::errors $pattern [moot::tile::checkerboard 1]]
} -result {0 1 64}

test tile-2.2 {a read of seven rows fails} -body {
    error_of {moot::tile::errors [lrange $pattern 0 6] $pattern}
} -result {7 rows read, 8 expected}

# Storage nodes.
# 0.11 mV on one node must read as the largest, over the 0.1 mV of the start row, on
# either node of a cell; 0.09 mV must read under it.

test tile-3.1 {the largest start voltage is found on Q or on QB, just past the limit} -body {
    set nodes [lrepeat 8 [same_row {0 0}]]
    set on_q $nodes
    lset on_q 2 6 {0.00011 0}
    set on_qb $nodes
    lset on_qb 5 1 {0 -0.00011}
    set under $nodes
    lset under 0 0 {0.00009 0}
    lmap case [list $on_q $on_qb $under] {format %.2f [expr {1000 * [moot::tile::largest $case]}]}
} -result {0.11 0.11 0.09}

test tile-3.2 {a cell at 89 % of the supply is unresolved, one at 91 % is not} -body {
    set nodes [lrepeat 8 [same_row {1.0 0.0}]]
    lset nodes 4 4 {0.89 0.0}
    set resolved [lrepeat 8 [same_row {0.0 0.91}]]
    list [moot::tile::unresolved $nodes 1.0] [moot::tile::unresolved $resolved 1.0]
} -result {1 0}

test tile-3.3 {the state of a cell follows Q against QB in either order} -body {
    set nodes [lrepeat 8 [same_row {0.2 0.9}]]
    lset nodes 0 0 {0.9 0.2}
    lindex [moot::tile::states $nodes] 0
} -result {1 0 0 0 0 0 0 0}

test tile-3.4 {the nodes at a time take the first point at or after it} -body {
    set table [list [concat 0 [lrepeat 128 0.0]] [concat 1e-6 [lrepeat 128 0.5]]]
    list [lindex [moot::tile::nodes_at $table 0] 0 0] [lindex [moot::tile::nodes_at $table 5e-7] 0 0]
} -result {{0.0 0.0} {0.5 0.5}}

test tile-3.5 {nodes asked after the record ends fail} -body {
    error_of {moot::tile::nodes_at [list [concat 0 [lrepeat 128 0.0]]] 1e-6}
} -result {the nodes file ends before 1e-06 s}

test tile-3.6 {the hold is where VDD stops rising, and it ends at its last flat point} -body {
    set reads {{0 0} {1e-8 0} {2e-8 0.5} {3e-8 0.99} {4e-8 0.99} {5e-8 0.99} {6e-8 1.4} {7e-8 1.8}}
    moot::tile::hold $reads
} -result {0.99 5e-8}

test tile-3.7 {a ramp that never holds still fails} -body {
    error_of {moot::tile::hold {{0 0} {1e-8 0.2} {2e-8 0.4} {3e-8 0.6}}}
} -result {VDD never holds still above 50 mV}

# The post scripts.

test tile-4.2 {the pattern post script counts errors over both patterns} -body {
    set folder [makeDirectory post_pattern]
    set wrong [moot::tile::checkerboard 1]
    lset wrong 7 7 [expr {1 - [lindex $wrong 7 7]}]
    file rename [write_reads reads_pattern.txt [moot::tile::checkerboard 0]] [file join $folder reads_pattern.txt]
    file rename [write_reads reads_inverse.txt $wrong] [file join $folder reads_inverse.txt]
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $folder
    set status [catch {exec tclsh [file join $root benches pattern_post.tcl]} output]
    array unset ::env SIGNOFF_DIR
    array set ::env $saved
    list $status $output
} -cleanup {
    removeDirectory post_pattern
} -result {0 {errors = 1}}

test tile-4.3 {the pattern post script fails on a missing file, printing no figure} -body {
    set folder [makeDirectory post_missing]
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $folder
    set status [catch {exec tclsh [file join $root benches pattern_post.tcl]} output]
    array unset ::env SIGNOFF_DIR
    array set ::env $saved
    list $status [string match "pattern_post: reads_pattern.txt is missing*" $output]
} -cleanup {
    removeDirectory post_missing
} -result {1 1}

# A second count.
# The powerup command runs its deck on the schematic tile with the kit's tt models at
# 1.8 V and 27 C. The ones fraction of its bit line read must equal the fraction of
# cells whose Q ends above QB, read by name in the same run, and the one it prints.

test tile-5.1 {the bit line ones fraction equals the count of the storage nodes read by name} -body {
    set folder [makeDirectory check_run]
    set header [makeFile ".lib \"[file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]\" tt\n.temp 27\n.param vdd=1.8\n" header.spice]
    set netlist [file join $root build sky130 netlist puf_tile8.spice]
    if {![file exists $netlist]} {
        error "$netlist is missing: run make"
    }
    set saved [array get ::env SIGNOFF_*]
    array set ::env [list SIGNOFF_DIR $folder SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist SIGNOFF_VDD 1.8]
    set status [catch {exec tclsh [file join $root benches powerup.tcl] --kit sky130 2>@1} output]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    if {$status} {
        error "powerup failed: $output"
    }
    set bits [moot::tile::bits [file join $folder reads.txt]]
    set table [moot::tile::read_table [file join $folder nodes.txt] 129]
    set states [moot::tile::states [moot::tile::nodes_at $table [lindex $table end 0]]]
    set by_lines [moot::tile::ones_fraction $bits]
    set by_nodes [moot::tile::ones_fraction $states]
    puts "tile: ones fraction $by_lines by the bit lines, $by_nodes by the storage nodes; $output"
    regexp -line {^ones_fraction = (\S+)$} $output -> printed
    list [expr {$by_lines == $by_nodes}] [regexp {read_disagree = 0} $output] [expr {$printed == $by_nodes}]
} -cleanup {
    removeFile header.spice
    removeDirectory check_run
} -result {1 1 1}


# The noisy power-ups.

# Run the noisy bench at tt on SKY130 with a sample seed, or none, and return its
# status and first line.
proc noisy_seeded {seed} {
    set saved [array get ::env SIGNOFF_*]
    array set ::env {SIGNOFF_DIR /nonexistent SIGNOFF_HEADER h SIGNOFF_NETLIST n SIGNOFF_VDD 1.8 SIGNOFF_CORNER tt}
    if {$seed ne ""} {
        set ::env(SIGNOFF_SEED) $seed
    }
    set status [catch {exec tclsh [file join $::root benches powerup_noise.tcl] --kit sky130 2>@1} output]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    list $status [lindex [split $output \n] 0]
}

test tile-7.1 {the noisy bench fails without a sample seed, which its draws follow} -body {
    noisy_seeded ""
} -result {1 {powerup_noise: SIGNOFF_SEED is not a sample number of 1 or more: the noise draws follow it}}

test tile-7.2 {the noisy bench fails on a seed of 0 and on a garbled seed} -body {
    list [noisy_seeded 0] [noisy_seeded x1]
} -result {{1 {powerup_noise: SIGNOFF_SEED is not a sample number of 1 or more: the noise draws follow it}} {1 {powerup_noise: SIGNOFF_SEED is not a sample number of 1 or more: the noise draws follow it}}}

test tile-7.13 {the trend's 100 us deck numbers its power-up files on from the 1 us deck's, its draws from 1} -body {
    set deck [moot::tile::noisy_deck {Title} sources.spice 1e-07 100e-6 2 3 5 30e-6]
    list [lsearch -inline -glob $deck ".param draw *"] [lsearch -inline -glob $deck "bnoise_clock *"] \
        [lsearch -all -inline -regexp $deck {^(alterparam|wrdata)} ]
} -match glob -result {{.param draw = 1} {bnoise_clock noise_clock 0 v = time * 1e6 + (abs(draw - 2) < 0.5) * 30.1} {{wrdata powerup_3.txt v(VDD) *} {alterparam draw = 2} {wrdata powerup_4.txt v(VDD) *}}}

test tile-7.14 {the deck's unit noise is drawn every NT up to its span, and another seed draws other tables} -body {
    set one [moot::tile::noisy_deck {Title} sources.spice 1e-08 10e-6 1 1 5 4e-6]
    set other [moot::tile::noisy_deck {Title} sources.spice 1e-08 10e-6 1 1 6 4e-6]
    set table [lsearch -inline -glob $one "bunit_q0_0 *"]
    list [llength [lsearch -all -glob $one "bunit_*"]] [llength [split $table ,]] \
        [expr {$table ne [lsearch -inline -glob $other "bunit_q0_0 *"]}] [lsearch -inline -glob $one ".include *"]
} -result {128 803 1 {.include "sources.spice"}}

test tile-7.15 {each cell's noise takes its own unit nodes} -body {
    set deck [moot::tile::noisy_deck {Title} sources.spice 1e-08 10e-6 1 1 5 4e-6]
    list [lsearch -inline -glob $deck "xnoise3_5 *"] [llength [lsort -unique [lmap line [lsearch -all -inline -glob $deck "xnoise*"] {lrange $line 5 6}]]]
} -result {{xnoise3_5 xdut.x3_5_q xdut.x3_5_qb VDD VSS unit_q3_5 unit_qb3_5 puf_noise} 64}

test tile-7.16 {a deck steps at most the longer of 10 ns and half its NT, whichever is longer} -body {
    lmap step {5e-09 1e-07} {
        lsearch -all -inline -glob [moot::tile::noisy_deck {Title} sources.spice $step 1e-6 1 1 1 1e-6] "tran *"
    }
} -result {{{tran 1n $stop 0 1e-08}} {{tran 1n $stop 0 5e-08}}}

test tile-7.17 {halved, the trend's 100 us deck halves its step and cuts trtol to an eighth} -body {
    set deck [moot::tile::noisy_deck {Title} sources.spice 1e-07 100e-6 2 3 5 30e-6 0.5]
    list [lsearch -inline -glob $deck ".param ramp *"] [lsearch -all -inline -glob $deck "tran *"] \
        [lsearch -inline -glob $deck ".option *"] [llength [lsearch -all -glob $deck "xnoise*"]] \
        [llength [lsearch -all -glob $deck "bmonitor_*"]]
} -result {{.param ramp = 100e-6} {{tran 1n $stop 0 2.5e-08} {tran 1n $stop 0 2.5e-08}} {.option method=gear trtol=0.015625 chgtol=1e-12 klu} 64 64}

test tile-7.18 {no power-ups, a first draw of 0, a garbled ramp, step, span or seed fail} -body {
    list [error_of {moot::tile::noisy_deck {Title} s 1e-8 1e-6 0 1 1 1e-6}] [error_of {moot::tile::noisy_deck {Title} s 1e-8 1e-6 2 0 1 1e-6}] \
        [error_of {moot::tile::noisy_deck {Title} s 1e-8 fast 2 1 1 1e-6}] [error_of {moot::tile::noisy_deck {Title} s -1e-8 1e-6 2 1 1 1e-6}] \
        [error_of {moot::tile::noisy_deck {Title} s 1e-8 1e-6 2 1 1 0}] [error_of {moot::tile::noisy_deck {Title} s 1e-8 1e-6 2 1 x 1e-6}]
} -result {{a noisy deck takes a whole number of at least 1 for its power-ups, not '0'} {a noisy deck takes a whole number of at least 1 for its first power-up, not '0'} {a noisy deck takes a ramp of a positive time, not 'fast'} {a noisy deck takes a noise step of a positive time, not '-1e-8'} {a noisy deck takes a span of a positive time, not '0'} {a noisy deck takes a whole number of at least 1 for its seed, not 'x'}}

# A noisy run of two time points: all nodes at start at the first, and at the end every
# cell resolved with Q high, or as given.
proc noisy_table {start end} {
    list [concat 0 0.0 [lrepeat 128 $start]] [concat 1e-6 1.0 $end]
}

test tile-7.4 {a resolved run gives its states, its start and where it stopped} -body {
    set end {}
    for {set i 0} {$i < 64} {incr i} {
        lappend end [expr {$i == 5 ? 0.0 : 0.95}] [expr {$i == 5 ? 0.95 : 0.0}]
    }
    lassign [moot::tile::noisy_run [noisy_table 1.1e-4 $end]] start states supply time
    list $start [lindex $states 0] $supply $time
} -result {0.00011 {1 1 1 1 1 0 1 1} 1.0 1e-6}

test tile-7.5 {a cell at 89 % of the supply at the end fails} -body {
    set end [concat 0.89 0.0 [concat {*}[lrepeat 63 {0.95 0.0}]]]
    error_of {moot::tile::noisy_run [noisy_table 0 $end]}
} -result {1 cells are not resolved when the ramp ends at 1 V}

test tile-7.6 {a node outside the rails shows a source off its node, and fails} -body {
    set end [concat 1.6 [lrepeat 127 0.95]]
    error_of {moot::tile::noisy_run [noisy_table 0 $end]}
} -result {a storage node reaches 1.6 V at a supply of 1 V, so a noise source is not on its node}

test tile-7.7 {a start of 0.11 mV fails and one of 0.09 mV passes} -body {
    list [error_of {moot::tile::check_start 1.1e-4}] [moot::tile::check_start 0.9e-4]
} -result {{a storage node starts at 0.11 mV, above 0.1 mV} 0.9e-4}

test tile-7.8 {the FHD is the mean distance from the first power-up, whichever comes later} -body {
    set first [lrepeat 8 [lrepeat 8 1]]
    set two [lreplace $first 0 0 {0 0 1 1 1 1 1 1}]
    set four [lreplace $first 7 7 {0 0 0 0 1 1 1 1}]
    list [moot::tile::fhd_pct [list $first $two $four]] [moot::tile::fhd_pct [list $first $four $two]] \
        [error_of {moot::tile::fhd_pct [list $first]}]
} -result {4.6875 4.6875 {an FHD needs two power-ups, not 1}}

# Run the noisy bench with arguments alone; the environment is set but the bench must
# refuse its arguments before it reads the noise or runs ngspice.
proc noisy_arguments {args} {
    global root
    set saved [array get ::env SIGNOFF_*]
    array set ::env {SIGNOFF_DIR /nonexistent SIGNOFF_HEADER h SIGNOFF_NETLIST n SIGNOFF_VDD 1.8 SIGNOFF_CORNER tt}
    set status [catch {exec tclsh [file join $root benches powerup_noise.tcl] {*}$args 2>@1} output]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    list $status [lindex [split $output \n] 0]
}

test tile-7.9 {two power-ups, a garbled count and an unknown argument fail, and three pass the count} -body {
    list [noisy_arguments --kit sky130 --powerups 2] [noisy_arguments --kit ihp-sg13g2 --powerups five] \
        [noisy_arguments --kit sky130 --ramps 5] [noisy_arguments --kit sky130 --powerups 3]
} -result {{1 {powerup_noise: --powerups takes a whole number of at least 3, not '2'}} {1 {powerup_noise: --powerups takes a whole number of at least 3, not 'five'}} {1 {powerup_noise: unknown arguments '--ramps 5': give none, --powerups N or trend}} {1 {powerup_noise: SIGNOFF_SEED is not a sample number of 1 or more: the noise draws follow it}}}

test tile-5.2 {the power-up bench fails without a kit, with an unknown kit and with more arguments} -body {
    set saved [array get ::env SIGNOFF_*]
    array set ::env {SIGNOFF_DIR /nonexistent SIGNOFF_HEADER h SIGNOFF_NETLIST n SIGNOFF_VDD 1.8}
    set results {}
    foreach arguments {{} {--kit nokit} {--kit} {--kit sky130 trend}} {
        set status [catch {exec tclsh [file join $root benches powerup.tcl] {*}$arguments 2>@1} output]
        lappend results [list $status [lindex [split $output \n] 0]]
    }
    array unset ::env SIGNOFF_*
    array set ::env $saved
    set results
} -result {{1 {powerup: give the kit first: --kit sky130 or --kit ihp-sg13g2}} {1 {powerup: unknown kit 'nokit': the kits are sky130 and ihp-sg13g2}} {1 {powerup: give the kit first: --kit sky130 or --kit ihp-sg13g2}} {1 {powerup: unknown arguments 'trend': give only the kit}}}

test tile-7.11 {the noisy bench fails without a kit, with an unknown kit and with the kit last} -body {
    list [noisy_arguments trend] [noisy_arguments --kit nokit trend] [noisy_arguments trend --kit sky130]
} -result {{1 {powerup_noise: give the kit first: --kit sky130 or --kit ihp-sg13g2}} {1 {powerup_noise: unknown kit 'nokit': the kits are sky130 and ihp-sg13g2}} {1 {powerup_noise: give the kit first: --kit sky130 or --kit ihp-sg13g2}}}

test tile-7.12 {the noisy bench reads the noise sized for its own kit and corner} -body {
    set saved [array get ::env SIGNOFF_*]
    array set ::env {SIGNOFF_DIR /nonexistent SIGNOFF_HEADER h SIGNOFF_NETLIST n SIGNOFF_VDD 1.08 SIGNOFF_CORNER sf_hot}
    set status [catch {exec tclsh [file join $root benches powerup_noise.tcl] --kit ihp-sg13g2 2>@1} output]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    list $status [lindex [split $output \n] 0]
} -match glob -result {1 {powerup_noise: */build/noise/ihp-sg13g2/sf_hot/noise.spice or its window is missing*}}

test tile-7.19 {the trend fails where the noise is not sized at its 100 us ramp} -body {
    set saved [array get ::env SIGNOFF_*]
    array set ::env {SIGNOFF_DIR /nonexistent SIGNOFF_HEADER h SIGNOFF_NETLIST n SIGNOFF_VDD 1.62 SIGNOFF_CORNER ss_cold}
    set status [catch {exec tclsh [file join $root benches powerup_noise.tcl] --kit sky130 trend 2>@1} output]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    list $status [lindex [split $output \n] 0]
} -match glob -result {1 {powerup_noise: */build/noise/sky130/ss_cold_100us/noise.spice or its window is missing*}}

test tile-7.10 {the FHD over all pairs counts each pair once, in either order} -body {
    set first [lrepeat 8 [lrepeat 8 1]]
    set two [lreplace $first 0 0 {0 0 1 1 1 1 1 1}]
    set four [lreplace $first 7 7 {0 0 0 0 1 1 1 1}]
    list [moot::tile::fhd_pairs_pct [list $first $two $four]] [moot::tile::fhd_pairs_pct [list $four $two $first]]
} -result {6.25 6.25}

test tile-8.1 {a deck that ngspice cannot read fails its run} -body {
    set folder [makeDirectory bad_deck]
    string match "ngspice *" [error_of {moot::tile::run_deck $folder bad [list "Broken deck" "v1 a" ".end"] $::sky130_init}]
} -cleanup {
    removeDirectory bad_deck
} -result 1

# Convergence in the time step.
# The bench's deck writer runs the schematic tile of one fixed mismatch draw (seed 1)
# at tt, ss_cold and ff_hot, once at its own settings and once at settings that halve
# its steps: half the largest step and an eighth of trtol, which halves the step that
# the monitors allow (moot::step). A state counts only where it is converged, so every
# cell must take the same state in both runs (design review, finding 13).

proc ::tile_halving_jobs {folder corner} {
    global root
    set corners {tt {tt 27 1.8} ss_cold {ss -40 1.62} ff_hot {ff 125 1.98}}
    lassign [dict get $corners $corner] process temp vdd
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set netlist [file join $root build sky130 netlist puf_tile8.spice]
    if {![file exists $netlist]} {
        error "$netlist is missing: run make"
    }
    set bench [lrange [split [read_file [file join $root benches powerup.sp]] \n] 1 end]
    set jobs {}
    foreach scale {1 0.5} {
        set lines [list "Tile power-up at $corner, step scale $scale" ".lib \"$library\" ${process}_mm" \
            ".option seed=1" ".temp $temp" ".param vdd=$vdd" ".include \"$netlist\"" \
            {*}[moot::tile::powerup_deck $bench $scale]]
        lappend jobs [list [file join $folder ${corner}_$scale] powerup $lines]
    }
    return $jobs
}

# Read the states of a finished run at its last point, and its count of time points.
proc ::tile_run_states {folder} {
    set table [moot::tile::read_table [file join $folder nodes.txt] 129]
    list [moot::tile::states [moot::tile::nodes_at $table [lindex $table end 0]]] [llength $table]
}

foreach corner {tt ss_cold ff_hot} {
    test tile-6.1.$corner "the states of the tile at $corner do not change when the steps are halved" -body {
        set folder [makeDirectory halving_$corner]
        moot::tile::run_decks [::tile_halving_jobs $folder $corner] $::sky130_init
        lassign [::tile_run_states [file join $folder ${corner}_1]] bench points
        lassign [::tile_run_states [file join $folder ${corner}_0.5]] halved halved_points
        set changed [moot::tile::errors $bench $halved]
        puts [format "tile: at %s %d of 64 cells change state when the steps are halved (%d and %d time points, %.3f ones)" \
            $corner $changed $points $halved_points [moot::tile::ones_fraction $bench]]
        set changed
    } -cleanup {
        removeDirectory halving_$corner
    } -result 0
}

# Convergence of the trend's 100 us power-ups at their longer NT.
# The trend's deck writer runs the two 100 us power-ups alone on the schematic tile of
# one fixed mismatch draw (seed 1) at tt, with the sources sized at that ramp, once at
# the bench's step scale for that ramp and once at half of it, which halves the largest
# step and cuts trtol to an eighth. Both runs draw the same noise, and every cell must
# end in the same state.
# The schematic tile stands in for the extracted one, which make test does not build.

proc ::trend_halving_jobs {folder kit_name} {
    global root
    set kit [moot::kits::get $kit_name]
    set corner [moot::kits::corner $kit tt]
    set netlist [file join $root build [dict get $kit folder] netlist puf_tile8.spice]
    set noise_folder [file join $root build noise [dict get $kit name] tt_100us]
    set sources [file join $noise_folder noise.spice]
    foreach path [list $netlist $sources] {
        if {![file exists $path]} {
            error "$path is missing: run make and make noise"
        }
    }
    set jobs {}
    foreach scale [list $moot::tile::slow_scale [expr {$moot::tile::slow_scale / 2}]] {
        set head [list "Trend power-ups at 100 us, step scale $scale" {*}[moot::kits::model_lines $kit tt 1] \
            ".option seed=1" ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]" ".include \"$netlist\""]
        set window [moot::noise::read_window $noise_folder]
        set span [expr {100e-6 * min(1.0, ([dict get $window resolve] + 0.3) / [dict get $corner vdd])}]
        set deck [moot::tile::noisy_deck $head $sources [dict get $window step] 100e-6 2 1 1 $span $scale]
        lappend jobs [list [file join $folder $scale] noisy $deck]
    }
    return $jobs
}

foreach kit_name {sky130 ihp-sg13g2} {
    test tile-6.4.$kit_name "the trend's 100 us power-ups on $kit_name keep every state when the steps are halved at a fixed NT" -body {
        set folder [makeDirectory trend_halving_$kit_name]
        moot::tile::run_decks [::trend_halving_jobs $folder $kit_name] [moot::kits::spiceinit_lines [moot::kits::get $kit_name]]
        set changed {}
        foreach k {1 2} {
            set tables {}
            foreach scale [list $moot::tile::slow_scale [expr {$moot::tile::slow_scale / 2}]] {
                lappend tables [moot::tile::read_table [file join $folder $scale powerup_$k.txt] 130]
            }
            lassign [lmap table $tables {lindex [moot::tile::noisy_run $table] 1}] bench halved
            lappend changed [moot::tile::errors $bench $halved]
            puts [format "tile: %s 100 us power-up %d, %d of 64 cells change state when the steps are halved (%d and %d time points, %.3f ones)" \
                $kit_name $k [lindex $changed end] [llength [lindex $tables 0]] [llength [lindex $tables 1]] [moot::tile::ones_fraction $bench]]
        }
        set changed
    } -cleanup {
        removeDirectory trend_halving_$kit_name
    } -result {0 0}
}

test tile-6.2 {the deck writer refuses a bench without its tran line} -body {
    set bench [lrange [split [read_file [file join $root benches powerup.sp]] \n] 1 end]
    set bench [lsearch -all -inline -not -glob $bench "tran *"]
    error_of {moot::tile::powerup_deck $bench}
} -result {the power-up bench has 0 tran lines, not 1}

test tile-6.3 {the deck writer puts a gated monitor on every cell} -body {
    set bench [lrange [split [read_file [file join $root benches powerup.sp]] \n] 1 end]
    set deck [moot::tile::powerup_deck $bench]
    list [llength [lsearch -all -glob $deck "bmonitor_*monitor_gate*"]] [llength [lsearch -all -glob $deck "cmonitor_*"]] \
        [lsearch -inline -glob $deck ".option *"] [lsearch -inline -glob $deck "tran *"]
} -result {64 64 {.option method=gear trtol=0.125 chgtol=1e-12 klu} {tran 1n $stop 0 1e-08}}

test tile-8.2 {of two decks run at once, the one that ngspice cannot read fails the pair} -body {
    set folder [makeDirectory deck_pair]
    set good [list "Good deck" "v1 a 0 1" "r1 a 0 1k" ".op" ".end"]
    set bad [list "Broken deck" "v1 a" ".end"]
    set message [error_of {moot::tile::run_decks [list [list [file join $folder good] good $good] [list [file join $folder bad] bad $bad]] $::sky130_init}]
    list [string match "ngspice *bad*" $message] [string match "*good*" $message] [file exists [file join $folder good good.log]]
} -cleanup {
    removeDirectory deck_pair
} -result {1 0 1}

test tile-8.3 {a run whose .spiceinit lines leave the thread count open fails before ngspice} -body {
    set folder [makeDirectory open_threads]
    list [error_of {moot::tile::run_deck $folder good [list "Good deck" "v1 a 0 1" ".op" ".end"] {"set ng_nomodcheck"}}] \
        [file exists [file join $folder good.sp]]
} -cleanup {
    removeDirectory open_threads
} -result {{the .spiceinit lines do not set one thread: "set ng_nomodcheck"} 0}

test tile-8.4 {the .spiceinit of an SG13G2 run loads the kit's compact models} -body {
    set folder [makeDirectory sg13g2_init]
    set init [moot::kits::spiceinit_lines [moot::kits::get ihp-sg13g2]]
    moot::tile::run_deck $folder good [list "Good deck" "v1 a 0 1" "r1 a 0 1k" ".op" ".end"] $init
    set text [read_file [file join $folder .spiceinit]]
    list [regexp -all {osdi '[^']*psp103[^']*\.osdi'} $text] [string match "*set num_threads=1*" $text]
} -cleanup {
    removeDirectory sg13g2_init
} -result {2 1}

cleanupTests
