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

# Run a script and return the message of its input error, or "no error".
proc input_error_of {script} {
    if {[catch {uplevel 1 $script} message options]} {
        if {[lrange [dict get $options -errorcode] 0 1] ne {MOOT INPUT}} {
            return "not an input error: $message"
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
# The sources of the decade envelope at 0.525 V, each injecting into 1 Ohm, must scale
# their unit noise by the hand rms of 1.2574e-10 A within 1 %; the linear rms, 17 %
# high, must not pass. The ratio of the rms of the current to that of its unit node
# holds whatever the unit noise's own spread.

test noise-2.1 {the written B source injects the log-interpolated rms} -body {
    set folder [file join [temporaryDirectory] noise_envelope]
    set sources [file join [temporaryDirectory] noise_envelope.spice]
    write_file $sources "[moot::noise::subcircuit $decade 1e-8 {Envelope test sources}]\n"
    set deck [join [list "Envelope test" ".include \"$sources\"" "vsupply VDD 0 0.525" \
        "xnoise a b VDD 0 unit_a unit_b puf_noise" {*}[moot::noise::unit_sources {a b} 1 1e-8 {{4e-5 1e-8}}] \
        "ra a 0 1" "rb b 0 1" \
        ".control" "set wr_singlescale" "tran 1e-9 4e-5 0 1e-9" "wrdata trip.txt v(a)" "wrdata unit.txt v(unit_a)" \
        ".endc" ".end"] \n]
    moot::spice::run_all [moot::kits::get sky130] [list [list $folder envelope $deck]] 1
    set rms [expr {[settled_rms [file join $folder trip.txt] 0] / [settled_rms [file join $folder unit.txt] 0]}]
    puts [format "noise: B source %.4g A rms for each V rms of its unit noise, hand %.4g A" $rms 1.2574e-10]
    file delete -force $folder $sources
    list [expr {abs($rms / 1.2574e-10 - 1) < 0.01}] [expr {abs($rms / 1.4716e-10 - 1) < 0.01}]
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
    set deck [join [list "kT/C test" ".include \"$sources\"" ".temp 27" "vsupply VDD 0 0.7" \
        "xnoise n other VDD 0 unit_n unit_other puf_noise" {*}[moot::noise::unit_sources {n other} 1 1e-9 {{2e-5 1e-9}}] \
        "rn n 0 1e6" "cn n 0 10f" "rother other 0 1" \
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
# outside CI in make noise-check. noise-4.6 holds the trend's 100 us sizing.

# Run the trip-point check of each case {kit netlist_folder corner sizing}, where sizing
# names the noise folder, and return "ok" or the misses.
proc run_trip_checks {cases} {
    global root
    set jobs {}
    set settles {}
    foreach {kit folder corner sizing} $cases {
        set window [read_window $kit $sizing]
        set kit_entry [moot::kits::get $kit]
        set corner_entry [moot::kits::corner $kit_entry $corner]
        set tau [expr {1.0 / (2 * acos(-1) * [dict get $window bandwidth])}]
        set run [file join [temporaryDirectory] noise_trip_${kit}_$sizing]
        set supply [lindex [lsort -command [list moot::noise::nearer [dict get $window decision]] \
            [moot::noise::grid [dict get $window decision] [dict get $window resolve] [dict get $corner_entry vdd]]] 0]
        dict lappend jobs $kit [list $run trip [moot::noise::trip_deck $kit_entry [dict get $corner_entry process] \
            [dict get $corner_entry temp] [file join $root build $folder netlist puf_cell.spice] \
            [file join $root build noise $kit $sizing noise.spice] $supply [dict get $window step] [expr {500 * $tau}]]]
        dict set settles $run [expr {20 * $tau}]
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

# Collect the cases {kit netlist_folder corner sizing} of both kits at some corners.
proc trip_cases {corners} {
    set cases {}
    foreach kit {sky130 ihp-sg13g2} folder {sky130 sg13g2} {
        foreach corner $corners {
            lappend cases $kit $folder $corner $corner
        }
    }
    return $cases
}

test noise-4.1 {the trip-point transient rms meets .noise within 20 % at tt and ss_cold of both kits} -body {
    run_trip_checks [trip_cases {tt ss_cold}]
} -result ok

test noise-4.4 {the long form of noise-4.1, at tt, ss_cold and ff_hot of both kits, for make noise-check} -constraints noiseCheck -body {
    run_trip_checks [trip_cases {tt ss_cold ff_hot}]
} -result ok

# The trend's 100 us power-ups take sources sized at that ramp, with a longer NT. The
# same check holds them at the decision supply of that ramp, where the transient of 500
# time constants of the slower node runs 10 times as long at 10 times the step.

test noise-4.6 {the trip-point transient rms meets .noise within 20 % at the trend's 100 us NT on both kits} -body {
    run_trip_checks {sky130 sky130 tt tt_100us ihp-sg13g2 sg13g2 tt tt_100us}
} -result ok

test noise-4.2 {an unbound source, the sized current on a node it does not reach, fails the check} -body {
    set window [read_window sky130 tt]
    set kit [moot::kits::get sky130]
    set tau [expr {1.0 / (2 * acos(-1) * [dict get $window bandwidth])}]
    set run [file join [temporaryDirectory] noise_trip_unbound]
    set deck [moot::noise::trip_deck $kit tt 27 [file join $root build sky130 netlist puf_cell.spice] \
        [file join $root build noise sky130 tt noise.spice] [dict get $window decision] [dict get $window step] [expr {100 * $tau}]]
    set deck [string map {"xnoise QB1 Q1 VDD 0 unit_q unit_qb puf_noise" "xnoise elsewhere Q1 VDD 0 unit_q unit_qb puf_noise\nrelsewhere elsewhere 0 1"} $deck]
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

test noise-5.6 {at the 100 us ramp the cap is 100 ns: just under it the band rule sets NT, just over it the cap} -body {
    list [format %.5g [moot::noise::step_for 5.01e5 100e-6]] [format %.5g [moot::noise::step_for 4.99e5 100e-6]] \
        [format %.5g [moot::noise::band_step 4.99e5]]
} -result {9.98e-08 1e-07 1.002e-07}

test noise-5.7 {the folder of a sizing names its ramp unless it is 10 us} -body {
    list [moot::noise::folder_name tt 10e-6] [moot::noise::folder_name tt 100e-6] [moot::noise::folder_name ss_cold 1e-6]
} -result {tt tt_100us ss_cold_1us}

test noise-5.8 {a ramp of 0, a garbled one and one of no whole microseconds fail} -body {
    lmap ramp {0 fast 1.5e-6} {input_error_of {moot::noise::folder_name tt $ramp}}
} -result {{--ramp '0' is not a positive number of seconds} {--ramp 'fast' is not a positive number of seconds} {--ramp '1.5e-6' is not a whole number of microseconds}}

test noise-5.9 {the trend's 100 us sizing decides lower and steps longer than tt's, at the band rule or the cap} -body {
    set misses {}
    foreach kit {sky130 ihp-sg13g2} {
        set window [read_window $kit tt_100us]
        set fast [read_window $kit tt]
        set expected [moot::noise::step_for [dict get $window bandwidth] 100e-6]
        puts [format "noise: %s tt at 100 us decision %.4f V (%.4f V at 10 us), bandwidth %.4g Hz, band rule %.4g s, NT %.4g s" $kit \
            [dict get $window decision] [dict get $fast decision] [dict get $window bandwidth] \
            [moot::noise::band_step [dict get $window bandwidth]] [dict get $window step]]
        if {[dict get $window ramp] != 100e-6 || [dict get $window decision] >= [dict get $fast decision] \
            || abs([dict get $window step] / $expected - 1) > 1e-6 || [dict get $window step] <= [dict get $fast step]} {
            lappend misses "$kit: $window"
        }
    }
    expr {[llength $misses] ? [join $misses "; "] : "ok"}
} -result ok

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

# The unit noise tables.
# Each table is drawn from the seed, starts at 0 V and holds a draw every step; a
# second segment for a second power-up starts one step after the first ends.

proc unit_table {line} {
    if {![regexp {^bunit_\S+ raw_\S+ 0 v = pwl\(v\(noise_clock\), (.*)\)$} $line -> points]} {
        error "not a unit noise line: [string range $line 0 60]"
    }
    split [string map {" " ""} $points] ,
}

test noise-6.1 {the same seed gives the same tables, another seed others} -body {
    set one [moot::noise::unit_sources {a b} 7 1e-8 {{1e-6 1e-8}}]
    set again [moot::noise::unit_sources {a b} 7 1e-8 {{1e-6 1e-8}}]
    set other [moot::noise::unit_sources {a b} 8 1e-8 {{1e-6 1e-8}}]
    list [expr {$one eq $again}] [expr {[lindex $one 1] ne [lindex $other 1]}] \
        [expr {[lindex [split [lindex $one 1] ,] end] ne [lindex [split [lindex $one 4] ,] end]}]
} -result {1 1 1}

test noise-6.2 {a table starts at 0 V and draws every step to the span, in microseconds} -body {
    set lines [moot::noise::unit_sources {a} 3 1e-8 {{1e-7 1e-8}}]
    set points [unit_table [lindex $lines 1]]
    list [lindex $lines 0] [llength $points] [lrange $points 0 1] [lindex $points 2] [lindex $points end-1]
} -result {{bnoise_clock noise_clock 0 v = time * 1e6} 22 {0 0} 0.01 0.1}

test noise-6.3 {the draws have zero mean and unit variance within their sampling error} -body {
    set points [unit_table [lindex [moot::noise::unit_sources {a} 11 1e-9 {{2e-5 1e-9}}] 1]]
    set values {}
    foreach {time value} [lrange $points 2 end] {
        lappend values $value
    }
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / $count}]
    set variance [expr {[tcl::mathop::+ {*}[lmap value $values {expr {$value * $value}}]] / $count}]
    list $count [expr {abs($mean) < 4.0 / sqrt($count)}] [expr {abs($variance - 1) < 4.0 * sqrt(2.0 / $count)}]
} -result {20000 1 1}

test noise-6.4 {a second power-up reads its own segment, one table step after the first ends} -body {
    set lines [moot::noise::unit_sources {a} 3 1e-8 {{1e-7 1e-8} {2e-7 1e-8}}]
    set points [unit_table [lindex $lines 1]]
    list [lindex $lines 0] [llength $points] [lrange $points 22 23] [lindex $points end-1]
} -result {{bnoise_clock noise_clock 0 v = time * 1e6 + (abs(draw - 2) < 0.5) * 0.11} 64 {0.11 0} 0.31}

test noise-6.5 {a table step four times NT draws half the rms, so the density stays} -body {
    set points [unit_table [lindex [moot::noise::unit_sources {a} 11 1e-9 {{8e-5 4e-9}}] 1]]
    set values {}
    foreach {time value} [lrange $points 2 end] {
        lappend values $value
    }
    set count [llength $values]
    set variance [expr {[tcl::mathop::+ {*}[lmap value $values {expr {$value * $value}}]] / $count}]
    list $count [expr {abs($variance - 0.25) < 4.0 * 0.25 * sqrt(2.0 / $count)}] [lindex $points 2]
} -result {20000 1 0.004}

test noise-6.6 {a garbled step, seed, segment or repeated name fails} -body {
    lmap arguments {{{a} 1 -1e-8 {{1e-6 1e-8}}} {{a} 1 1e-8 {{span 1e-8}}} {{a} 0 1e-8 {{1e-6 1e-8}}}
            {{a} 1.5 1e-8 {{1e-6 1e-8}}} {{a} 1 1e-8 {}} {{a} 1 1e-8 {{1e-6}}} {{a} 1 1e-8 {{1e-6 0}}}
            {{a a} 1 1e-8 {{1e-6 1e-8}}} {{} 1 1e-8 {{1e-6 1e-8}}}} {
        catch {moot::noise::unit_sources {*}$arguments}
    }
} -result {1 1 1 1 1 1 1 1 1}

test noise-6.7 {a deck of unit noise holds no breakpoint: a quiet node steps at the largest step} -body {
    set folder [file join [temporaryDirectory] noise_breakpoints]
    set deck [join [list "Unit noise time points" "xnoise n other VDD 0 unit_n unit_other puf_noise" \
        ".include \"[file join [temporaryDirectory] noise_quiet.spice]\"" "vsupply VDD 0 0.7" \
        {*}[moot::noise::unit_sources {n other} 1 1e-8 {{1e-6 1e-8}}] "rn n 0 1e6" "cn n 0 1p" "rother other 0 1" \
        ".control" "set wr_singlescale" "tran 1e-8 1e-6 0 1e-8" "wrdata trip.txt v(n)" ".endc" ".end"] \n]
    write_file [file join [temporaryDirectory] noise_quiet.spice] \
        "[moot::noise::subcircuit [list [list 0.5 1e-26] [list 1.0 1e-26]] 1e-8 {Quiet test sources}]\n"
    moot::spice::run_all [moot::kits::get sky130] [list [list $folder quiet $deck]] 1
    set points [llength [moot::spice::read_table [file join $folder trip.txt] 2]]
    puts "noise: 1 us of unit noise at NT = 10 ns took $points time points"
    file delete -force $folder [file join [temporaryDirectory] noise_quiet.spice]
    expr {$points < 150}
} -result 1

cleanupTests
