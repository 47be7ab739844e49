# Tile FHD tests

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] files.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set moot [file join $root bin moot]
set cases [file join $root tests cases fhd]
lappend auto_path [file join $root moot]
package require moot

# Run bin/moot fhd on the written cases; returns its exit status and last line.
proc fhd {args} {
    global moot cases
    puts "fhd: moot fhd [join $args]"
    set status 0
    if {[catch {exec tclsh $moot fhd --kit sky130 --skew [file join $cases skew] {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "moot fhd did not run: $output"
        }
        set status [lindex $code 2]
        regsub {\nchild process exited abnormally$} $output "" output
    }
    list $status [lindex [split [string trim $output] \n] end]
}

# Run a script and return the message of its error, or "no error".
proc error_of {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# The first case holds three power-ups. The second differs from the first in cells 0
# and 1, the third in cells 1 to 4, so the second and third differ in cells 0, 2, 3
# and 4. By hand, 2 + 4 + 4 = 10 cells differ over 3 pairs of 64 cells: 5.208 %.

test fhd-1.1 {the FHD over all pairs of the first case is the hand count} -body {
    set run [moot::fhd::read_states [file join $cases runs tt_one states.txt]]
    set states [dict get $run states]
    list [dict get $run corner] [llength $states] [lindex $states 1 0] [format %.4f [moot::tile::fhd_pairs_pct $states]]
} -result {tt 3 {0 0 1 1 1 1 1 1} 5.2083}

test fhd-1.2 {the FHD over pairs does not depend on the order of the power-ups} -body {
    set states [dict get [moot::fhd::read_states [file join $cases runs tt_one states.txt]] states]
    list [format %.4f [moot::tile::fhd_pairs_pct [lreverse $states]]] \
        [error_of {moot::tile::fhd_pairs_pct [lrange $states 0 0]}]
} -result {5.2083 {an FHD needs two power-ups, not 1}}

test fhd-1.3 {the mean of the exact distribution is the model's arccos formula} -body {
    lmap ratio {0.02 0.3} {
        set chances [moot::fhd::tile_distribution 6 $ratio]
        set mean 0.0
        set count 0
        foreach chance $chances {
            set mean [expr {$mean + $count * $chance}]
            incr count
        }
        expr {abs($mean / (64 * 15) / [moot::skew::fhd 1.0 $ratio] - 1) < 1e-6}
    }
} -result {1 1}

test fhd-1.4 {a doubled noise passes a bound less often, a halved one more often} -body {
    set chances [lmap scale {0.5 1.0 2.0} {moot::fhd::pass_chance 5 {0.0221 0.0265} 1.414 $scale}]
    list [expr {[lindex $chances 0] > [lindex $chances 1]}] [expr {[lindex $chances 1] > [lindex $chances 2]}]
} -result {1 1}

# The second case differs in one cell of one power-up: 2 of 192, 1.042 %. Its mean with
# the first is 3.125 %, the tt model of the cases. The ff_hot case differs nowhere,
# against a model of 1.5625 %, so the two pool to 6.25 / 7.8125 = 0.8.

test fhd-2.1 {a ratio just inside the bound passes and one just past it fails} -body {
    list [fhd --runs [file join $cases runs] --corners tt --bound 1.01] \
        [fhd --runs [file join $cases runs] --corners tt --bound 0.99]
} -result {{0 {moot fhd: ratio 1.000 within the bound of 1.010}} {1 {moot fhd: the bench FHD is 1.000 times the model's, above the bound of 0.990}}}

test fhd-2.2 {the pooled ratio is the same in either order of the corners} -body {
    list [fhd --runs [file join $cases runs] --corners tt,ff_hot] \
        [fhd --runs [file join $cases runs] --corners ff_hot,tt]
} -result {{0 {moot fhd: pooled over tt, ff_hot: ratio of bench to model 0.800}} {0 {moot fhd: pooled over ff_hot, tt: ratio of bench to model 0.800}}}

test fhd-2.3 {a corner with fewer runs than asked for fails} -body {
    list [fhd --runs [file join $cases runs] --corners tt --instances 2] [fhd --runs [file join $cases runs] --corners tt --instances 3]
} -match glob -result {{0 {moot fhd: pooled over tt: ratio of bench to model 1.000}} {1 {moot fhd: 2 powerup_noise runs at tt under *, not 3}}}

test fhd-3.1 {a line of 63 bits fails} -body {
    fhd --runs [file join $cases garbled] --corners tt
} -match glob -result {2 {moot fhd: * has a line that is not 64 bits: '*'}}

test fhd-3.2 {a states file without its corner line fails} -body {
    fhd --runs [file join $cases headless] --corners tt
} -match glob -result {2 {moot fhd: * does not begin with '# corner NAME sample N'}}

test fhd-3.3 {runs of unequal power-up counts are not pooled} -body {
    fhd --runs [file join $cases mixed] --corners tt
} -result {2 {moot fhd: runs of 3 and 4 power-ups cannot be pooled}}

test fhd-3.4 {a corner without runs fails} -body {
    fhd --runs [file join $cases runs] --corners ss_cold
} -match glob -result {2 {moot fhd: no powerup_noise run at ss_cold under *}}

test fhd-3.5 {a missing run folder, and a garbled bound, fail} -body {
    list [fhd --runs [file join $cases absent] --corners tt] [fhd --runs [file join $cases runs] --corners tt --bound two]
} -match glob -result {{2 {moot fhd: run folder * is missing}} {2 {moot fhd: --bound 'two' is not a positive number}}}

cleanupTests
