# Symmetry bench tests

package require tcltest 2.5
namespace import ::tcltest::*

# Keep this file's state in its own namespace, since all.tcl runs every file in one interpreter.
namespace eval ::symmetry_test {
    variable tests [file dirname [file normalize [info script]]]
    variable bench [file join $tests .. benches symmetry.tcl]
    variable cases [file join $tests cases symmetry]
}

# Run the bench on a case as a subprocess, returning its exit code and output.
proc ::symmetry_test::run_bench {args} {
    variable bench
    puts "symmetry bench: $args"
    set code [catch {exec [info nameofexecutable] $bench {*}$args 2>@1} output options]
    if {$code != 0} {
        set code [lindex [dict get $options -errorcode] end]
    }
    return [list $code $output]
}

proc ::symmetry_test::run_case {name} {
    variable cases
    return [run_bench [file join $cases $name.spice]]
}

# Read both figures, or report why there are none.
proc ::symmetry_test::figures {name} {
    lassign [run_case $name] code output
    if {$code != 0} {
        return "exit $code: $output"
    }
    set found {}
    foreach figure {storage_c_mismatch_pct size_mismatch_count} {
        if {![regexp -line "^$figure = (\\S+)\$" $output -> value]} {
            return "no $figure in: $output"
        }
        lappend found $value
    }
    return $found
}

# Check a failure: a non-zero exit, one reason, and no figure.
proc ::symmetry_test::refusal {code output} {
    set figure [regexp -line {^\s*[A-Za-z_]\w*\s*=} $output]
    set reasons [regexp -all -line {^symmetry failed: } $output]
    return [list [expr {$code != 0}] $reasons $figure]
}

proc ::symmetry_test::refused {name} {
    return [refusal {*}[run_case $name]]
}

test symmetry-1 {a symmetric cell gives 0 % and no mismatch} -body {
    symmetry_test::figures symmetric
} -result {0.0000 0}

# Q 2.05 fF against QB 2.00 fF: |2.05 - 2.00| / 2.05 * 100 = 2.4390 %.
test symmetry-2 {Q heavier than QB} -body {
    symmetry_test::figures q_heavier
} -result {2.4390 0}

test symmetry-3 {QB heavier than Q by the same amount gives the same figure} -body {
    symmetry_test::figures qb_heavier
} -result {2.4390 0}

# Q 2.0203 fF against QB 2.0000 fF gives 1.0048 %, and 2.0201 fF against 2.0000 fF gives 0.9950 %.
test symmetry-4 {a mismatch just past the 1 % limit} -body {
    symmetry_test::figures just_past_limit
} -result {1.0048 0}

test symmetry-5 {a mismatch just under the 1 % limit} -body {
    symmetry_test::figures just_under_limit
} -result {0.9950 0}

test symmetry-6 {a widened pull-up of Q counts once} -body {
    symmetry_test::figures pullup_wide_q
} -result {0.0000 1}

test symmetry-7 {a widened pull-up of QB counts once} -body {
    symmetry_test::figures pullup_wide_qb
} -result {0.0000 1}

test symmetry-8 {a longer access device counts once} -body {
    symmetry_test::figures access_long_qb
} -result {0.0000 1}

test symmetry-9 {a pull-down with more fingers counts once} -body {
    symmetry_test::figures pulldown_two_fingers_q
} -result {0.0000 1}

test symmetry-10 {a parallel pull-down without a partner counts once} -body {
    symmetry_test::figures pulldown_parallel_q
} -result {0.0000 1}

test symmetry-11 {the pieces of a split net are summed} -body {
    symmetry_test::figures split_pieces
} -result {0.0000 0}

test symmetry-12 {case, continuations, comments and scale factors are read} -body {
    symmetry_test::figures notation
} -result {0.0000 0}

test symmetry-13 {drain and source may be exchanged} -body {
    symmetry_test::figures pair_order
} -result {0.0000 0}

test symmetry-14 {the netlist is taken from SIGNOFF_NETLIST} -setup {
    set ::symmetry_test::saved [array get ::env SIGNOFF_NETLIST]
    set ::env(SIGNOFF_NETLIST) [file join $::symmetry_test::cases q_heavier.spice]
} -body {
    lassign [symmetry_test::run_bench] code output
    list $code [regexp -line {^storage_c_mismatch_pct = 2\.4390$} $output]
} -cleanup {
    unset ::env(SIGNOFF_NETLIST)
    array set ::env $::symmetry_test::saved
} -result {0 1}

test symmetry-15 {a missing net Q fails} -body {
    symmetry_test::refused missing_q
} -result {1 1 0}

test symmetry-16 {a net QB without a capacitor fails} -body {
    symmetry_test::refused qb_no_capacitor
} -result {1 1 0}

test symmetry-17 {a missing access device fails} -body {
    symmetry_test::refused missing_access_qb
} -result {1 1 0}

test symmetry-18 {an empty file fails} -body {
    symmetry_test::refused empty
} -result {1 1 0}

test symmetry-19 {a missing file fails} -body {
    symmetry_test::refused no_such_netlist
} -result {1 1 0}

test symmetry-20 {a capacitor without a value fails} -body {
    symmetry_test::refused garbled_capacitor
} -result {1 1 0}

test symmetry-21 {an unknown scale factor fails} -body {
    symmetry_test::refused unknown_scale
} -result {1 1 0}

test symmetry-22 {a line that is no SPICE card fails} -body {
    symmetry_test::refused garbled_line
} -result {1 1 0}

test symmetry-23 {a netlist without puf_cell fails} -body {
    symmetry_test::refused no_cell
} -result {1 1 0}

test symmetry-24 {no netlist given fails} -setup {
    set ::symmetry_test::saved [array get ::env SIGNOFF_NETLIST]
    unset -nocomplain ::env(SIGNOFF_NETLIST)
} -body {
    symmetry_test::refusal {*}[symmetry_test::run_bench]
} -cleanup {
    array set ::env $::symmetry_test::saved
} -result {1 1 0}

cleanupTests
