# Noise sizing tests

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] files.tcl]

# The noise runs of make noise must exist: build/noise/KIT/CORNER for tt and the two
# extreme corners of both kits. The transient checks run ngspice here.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root moot]
package require moot

set boltzmann 1.380649e-23

# Run a script and return the message of its run error, or "no error".
proc run_error_of {script} {
    if {[catch {uplevel 1 $script} message options]} {
        if {[lrange [dict get $options -errorcode] 0 1] ne {MOOT RUN}} {
            return "not a run error: $message"
        }
        return $message
    }
    return "no error"
}

# Read the window file of one noise run into a dict.
proc read_window {kit corner} {
    global root
    set path [file join $root build noise $kit $corner window.tcl]
    if {![file exists $path]} {
        error "$path is missing: run make noise"
    }
    set window {}
    foreach line [split [read_file $path] \n] {
        if {[regexp {^(\w+) (\S+)$} $line -> key value]} {
            dict set window $key $value
        }
    }
    return $window
}

# The standard deviation of the second column of a wrdata file from a time on.
proc settled_rms {path settle} {
    set values {}
    foreach row [moot::spice::read_table $path 2] {
        lassign $row time value
        if {$time >= $settle} {
            lappend values $value
        }
    }
    moot::pelgrom::sigma $values
}

# Envelope interpolation by hand.
# Between grid points at 0.50 and 0.55 V with S = 1e-28 and 1e-27 A2/Hz (a decade), the
# log interpolation at 0.525 V gives sqrt(1e-28 * 1e-27) = 3.162e-28 A2/Hz, and at NT =
# 10 ns an rms of sqrt(3.162e-28 / 2e-8) = 1.2574e-10 A. Interpolating the rms linearly
# gives (7.071e-11 + 2.236e-10) / 2 = 1.4716e-10 A, 17 % high. Four decades apart
# (1e-28 and 1e-24 A2/Hz) the log interpolation gives 1e-26 A2/Hz and 7.071e-10 A, and
# the linear rms (7.071e-11 + 7.071e-9) / 2 = 3.571e-9 A, five times too much.

set decade {{0.50 1e-28} {0.55 1e-27} {0.60 3e-27}}
set four_decades {{0.50 1e-28} {0.55 1e-24} {0.60 3e-24}}

test noise-1.1 {the envelope a decade apart interpolates ln S, within 0.1 %} -body {
    set rms [moot::noise::amplitude [moot::noise::density_at $decade 0.525] 1e-8]
    expr {abs($rms / 1.2574e-10 - 1) < 0.001}
} -result 1

test noise-1.2 {the envelope four decades apart interpolates ln S, not the rms} -body {
    set rms [moot::noise::amplitude [moot::noise::density_at $four_decades 0.525] 1e-8]
    list [expr {abs($rms / 7.071e-10 - 1) < 0.001}] [expr {3.571e-9 / $rms > 2}]
} -result {1 1}

test noise-1.3 {below the grid S holds its first value} -body {
    format %.4g [moot::noise::density_at $decade 0.45]
} -result 1e-28

test noise-1.4 {above the grid S holds its last value} -body {
    format %.4g [moot::noise::density_at $decade 1.8]
} -result 3e-27

# The B source against the hand calculation.
# The sources of the decade envelope at 0.525 V, each injecting into 1 Ohm, must show
# the hand rms of 1.2574e-10 A within 5 % over 4000 steps; the linear rms, 17 % high,
# must not pass. Each draw is held for NT, so every time point reads a draw.

test noise-2.1 {the written B source injects the log-interpolated rms} -body {
    set folder [file join [temporaryDirectory] noise_envelope]
    set sources [file join [temporaryDirectory] noise_envelope.spice]
    write_file $sources "[moot::noise::subcircuit $decade 1e-8 {Envelope test sources}]\n"
    set deck [join [list "Envelope test" ".include \"$sources\"" ".option seed=1" "vsupply VDD 0 0.525" \
        "xnoise a b VDD 0 puf_noise" "ra a 0 1" "rb b 0 1" \
        ".control" "set wr_singlescale" "tran 1e-8 4e-5 0 1e-8" "wrdata trip.txt v(a)" ".endc" ".end"] \n]
    moot::spice::run_all [moot::kits::get sky130] [list [list $folder envelope $deck]] 1
    set rms [settled_rms [file join $folder trip.txt] 0]
    puts [format "noise: B source rms %.4g A, hand %.4g A" $rms 1.2574e-10]
    file delete -force $folder $sources
    list [expr {abs($rms / 1.2574e-10 - 1) < 0.05}] [expr {abs($rms / 1.4716e-10 - 1) < 0.05}]
} -result {1 0}

# kT/C.
# A 1 MOhm resistor's noise current, S = 4 kT / R, sized by the tool at NT = 1 ns and
# injected into the resistor with 10 fF, must give sqrt(kT / C) = 0.6434 mV at 27 C
# within 20 %. RC is 10 ns, so 1 / (2 NT) = 500 MHz lies 30 times above the node's
# 16 MHz, and 20 us holds 2000 time constants. A factor of 2 in sqrt(S / (2 NT)), from
# a two-sided density, would read 41 % high or 29 % low.

test noise-3.1 {an RC node driven by a sized source shows kT/C within 20 %} -body {
    set folder [file join [temporaryDirectory] noise_rc]
    set sources [file join [temporaryDirectory] noise_rc.spice]
    set kt [expr {$boltzmann * 300.15}]
    set density [expr {4 * $kt / 1e6}]
    write_file $sources "[moot::noise::subcircuit [list [list 0.5 $density] [list 1.0 $density]] 1e-9 {RC test sources}]\n"
    set deck [join [list "kT/C test" ".include \"$sources\"" ".temp 27" ".option seed=1" "vsupply VDD 0 0.7" \
        "xnoise n other VDD 0 puf_noise" "rn n 0 1e6" "cn n 0 10f" "rother other 0 1" \
        ".control" "set wr_singlescale" "tran 1e-9 2e-5 0 1e-9" "wrdata trip.txt v(n)" ".endc" ".end"] \n]
    moot::spice::run_all [moot::kits::get sky130] [list [list $folder rc $deck]] 1
    set rms [settled_rms [file join $folder trip.txt] 1e-7]
    set expected [expr {sqrt($kt / 1e-14)}]
    puts [format "noise: RC node %.4f mV rms, kT/C gives %.4f mV" [expr {1000 * $rms}] [expr {1000 * $expected}]]
    file delete -force $folder $sources
    expr {abs($rms / $expected - 1) < 0.20}
} -result 1

# The trip-point check.
# At the decision supply of each corner, inverter 1 held at its trip point with the
# sized source of noise.spice on its output must show a transient rms within 20 % of
# what .noise integrates over the band the transient sees. The transient lasts 500 time
# constants of the output node and is read after 20. CI runs the check at tt and
# ss_cold of both kits (noise-4.1). Its long form, noise-4.4, adds ff_hot and runs
# outside CI in make noise-check.

# Run the check at the corners named on both kits; return "ok" or the misses.
proc trip_check {corners} {
    global root
    set jobs {}
    set settles {}
    foreach kit {sky130 ihp-sg13g2} folder {sky130 sg13g2} {
        foreach corner $corners {
            set window [read_window $kit $corner]
            set kit_entry [moot::kits::get $kit]
            set corner_entry [moot::kits::corner $kit_entry $corner]
            set tau [expr {1.0 / (2 * acos(-1) * [dict get $window bandwidth])}]
            set run [file join [temporaryDirectory] noise_trip_${kit}_$corner]
            set supply [lindex [lsort -command [list moot::noise::nearer [dict get $window decision]] \
                [moot::noise::grid [dict get $window decision] [dict get $window resolve] [dict get $corner_entry vdd]]] 0]
            dict lappend jobs $kit [list $run trip [moot::noise::trip_deck $kit_entry [dict get $corner_entry process] \
                [dict get $corner_entry temp] [file join $root build $folder netlist puf_cell.spice] \
                [file join $root build noise $kit $corner noise.spice] $supply [dict get $window step] [expr {500 * $tau}]]]
            dict set settles $run [expr {20 * $tau}]
        }
    }
    dict for {kit list} $jobs {
        moot::spice::run_all [moot::kits::get $kit] $list 2
    }
    set misses {}
    dict for {run settle} $settles {
        if {[catch {moot::noise::trip_check $run $settle 0.20} result]} {
            lappend misses "[file tail $run]: $result"
        } else {
            lassign $result transient integrated
            puts [format "noise: %s transient %.4g V rms, .noise %.4g V rms, ratio %.3f" [file tail $run] \
                $transient $integrated [expr {$transient / $integrated}]]
            file delete -force $run
        }
    }
    expr {[llength $misses] ? [join $misses "; "] : "ok"}
}

test noise-4.1 {the trip-point transient rms meets .noise within 20 % at tt and ss_cold of both kits} -body {
    trip_check {tt ss_cold}
} -result ok

test noise-4.4 {the long form of noise-4.1, at tt, ss_cold and ff_hot of both kits, for make noise-check} -constraints noiseCheck -body {
    trip_check {tt ss_cold ff_hot}
} -result ok

test noise-4.2 {an unbound source, the sized current on a node it does not reach, fails the check} -body {
    set window [read_window sky130 tt]
    set kit [moot::kits::get sky130]
    set tau [expr {1.0 / (2 * acos(-1) * [dict get $window bandwidth])}]
    set run [file join [temporaryDirectory] noise_trip_unbound]
    set deck [moot::noise::trip_deck $kit tt 27 [file join $root build sky130 netlist puf_cell.spice] \
        [file join $root build noise sky130 tt noise.spice] [dict get $window decision] [dict get $window step] [expr {100 * $tau}]]
    set deck [string map {"xnoise QB1 Q1 VDD 0 puf_noise" "xnoise elsewhere Q1 VDD 0 puf_noise\nrelsewhere elsewhere 0 1"} $deck]
    moot::spice::run_all $kit [list [list $run trip $deck]] 1
    set message [run_error_of {moot::noise::trip_check $run [expr {20 * $tau}] 0.20}]
    file delete -force $run
    string match "the sized source gives * V rms on the held node, against * V from .noise, beyond 20 %" $message
} -result 1

test noise-4.3 {a check run without its .noise total fails} -setup {
    set run [makeDirectory noise_no_total]
    makeFile "no total here\n" trip.log $run
    makeFile "0 0\n" trip.txt $run
} -body {
    run_error_of {moot::noise::trip_check $run 0 0.20}
} -cleanup {
    removeDirectory noise_no_total
} -match glob -result {*trip.log holds no onoise_total}

# The picks and the grid.

test noise-5.1 {the larger density is taken in either order} -body {
    list [moot::noise::larger 2e-28 3e-28] [moot::noise::larger 3e-28 2e-28]
} -result {{2 3e-28} {1 3e-28}}

test noise-5.2 {the grid runs every 50 mV from 0.1 V below the decision to 0.1 V above the resolve supply, carried down to 50 mV} -body {
    moot::noise::grid 0.6449 0.6593 1.8
} -result {0.0949 0.1449 0.1949 0.2449 0.2949 0.3449 0.3949 0.4449 0.4949 0.5449 0.5949 0.6449 0.6949 0.7449 0.7593 1.8000}

test noise-5.3 {a grid point that lands on the upper end is not repeated} -body {
    moot::noise::grid 0.1508 0.1508 1.32
} -result {0.0508 0.1008 0.1508 0.2008 0.2508 1.3200}

test noise-5.4 {the step keeps the noise band ten times above the node and at most 10 ns} -body {
    list [format %.4g [moot::noise::step_for 5.271e6]] [moot::noise::step_for 1e5]
} -result {9.486e-09 1e-8}

test noise-5.5 {each corner's window and step are written} -body {
    set misses {}
    foreach kit {sky130 ihp-sg13g2} {
        foreach corner {tt ss_cold ff_hot} {
            set window [read_window $kit $corner]
            puts [format "noise: %s %s decision %.4f V, resolve %.4f V, NT %.4g s" $kit $corner \
                [dict get $window decision] [dict get $window resolve] [dict get $window step]]
            if {[dict get $window resolve] < [dict get $window decision] || [dict get $window step] > 1e-8} {
                lappend misses "$kit $corner: $window"
            }
        }
    }
    expr {[llength $misses] ? [join $misses "; "] : "ok"}
} -result ok

cleanupTests
