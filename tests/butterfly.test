# Butterfly post script tests

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set post [file join [file dirname $here] benches butterfly_post.tcl]
set cases [file join $here cases butterfly]

# The cases are sampled at VDD = 1.8 V with 5 mV steps, except fine_step (2 mV steps).
# Each holds hold_q.txt and read_q.txt (inverter 1, Q to QB) and hold_qb.txt and
# read_qb.txt (inverter 2, QB to Q), the forced node first. The limit cases are
# left_small with the named files changed. In the plane x = Q, y = QB, inverter 2 is drawn
# with its input on the y axis.

# Run the post script on one case: a dict of status, output and figures.
proc run_post {case {vdd 1.8}} {
    global post cases
    puts "butterfly: post script on $case, SIGNOFF_VDD = $vdd"
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_DIR) [file join $cases $case]
    if {$vdd eq ""} {
        unset -nocomplain ::env(SIGNOFF_VDD)
    } else {
        set ::env(SIGNOFF_VDD) $vdd
    }
    set status 0
    if {[catch {exec tclsh $post 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "the post script did not run: $output"
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    array unset ::env SIGNOFF_*
    array set ::env $saved

    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [dict create status $status output $output figures $figures]
}

# Compare the figures of a passing run with their expected values, within a tolerance in mV.
proc expect_figures {result expected {tolerance 1.0}} {
    if {[dict get $result status] != 0} {
        return "failed: [dict get $result output]"
    }
    set misses {}
    dict for {name value} $expected {
        if {![dict exists $result figures $name]} {
            lappend misses "$name not printed"
        } elseif {abs([dict get $result figures $name] - $value) > $tolerance} {
            lappend misses "$name = [dict get $result figures $name], expected $value"
        }
    }
    if {[llength $misses] > 0} {
        return [join $misses "; "]
    }
    return ok
}

# Check a failing run: non-zero exit, one line of reason matching a pattern, no figure.
proc expect_failure {result pattern} {
    set output [dict get $result output]
    if {[dict get $result status] == 0} {
        return "passed: $output"
    }
    if {[dict size [dict get $result figures]] > 0} {
        return "printed a figure: $output"
    }
    if {[llength [split [string trim $output] \n]] != 1} {
        return "reason is not one line: $output"
    }
    if {![regexp -- $pattern $output]} {
        return "wrong reason: $output"
    }
    return ok
}

# Squares by hand, hold.
# Inverter 1 holds VDD up to 0.7 V and falls straight to 0 at 0.9 V (slope -9), inverter 2
# does the same from 0.8 V to 1.0 V. In the eye of Q low the largest square has its
# lower-left corner on the corner of inverter 2 at (0, 1.0) and its upper-right corner
# on y = 1.8 - 9 (x - 0.7), on the diagonal y = x + 1.0, so 10 x = 7.1 and x = 0.71:
# 710 mV. Its other candidate, the corner of inverter 1 at (0.7, 1.8), gives 700 mV.
# In the eye of Q high the lower-left corner is that of inverter 1 at (0.9, 0) and the
# upper-right lies on x = 9 (1.0 - y) along y = x - 0.9, so 10 x = 17.1 and x = 1.71:
# 810 mV (the corner of inverter 2 at (1.8, 0.8) gives 800 mV). The hold SNM is 710 mV.
#
# Squares by hand, read.
# Inverter 1 holds VDD up to 0.5 V and falls to 0.2 V at 0.9 V (slope -4), then stays at
# 0.2 V. Inverter 2 does the same from 0.6 V to 1.0 V. In the eye of Q low the square
# runs from the corner of inverter 2 at (0.2, 1.0) to y = 1.8 - 4 (x - 0.5) along
# y = x + 0.8, so 5 x = 3.0 and x = 0.6: 400 mV. In the eye of Q high it runs from the
# corner of inverter 1 at (0.9, 0.2) to x = 0.2 + 4 (1.0 - y) along y = x - 0.7, so
# 5 x = 7.0 and x = 1.4: 500 mV. The read SNM is 400 mV.
#
# right_small swaps the two inverters in both modes, which swaps the eyes.

test butterfly-1.1 {the smaller eye is taken when the eye of Q low is smaller} -body {
    expect_figures [run_post left_small] {hold_snm_mv 710 read_snm_mv 400}
} -result ok

test butterfly-1.2 {the smaller eye is taken when the eye of Q high is smaller} -body {
    expect_figures [run_post right_small] {hold_snm_mv 710 read_snm_mv 400}
} -result ok

test butterfly-1.3 {a 2 mV step gives the same squares as a 5 mV step} -body {
    expect_figures [run_post fine_step] {hold_snm_mv 710 read_snm_mv 400}
} -result ok

# PSNM by hand.
# The inverter with trip point VM gives Vout = VDD - Vin^2 / VM below VM and
# (VDD - Vin)^2 / (VDD - VM) above it. Its slope is -1 at V_IL = VM / 2, where
# V_OH = VDD - VM / 4, and at V_IH = (VDD + VM) / 2, where V_OL = (VDD - VM) / 4.
#
# | VM (V) | V_IL | V_OH | V_IH | V_OL |
# |---|---|---|---|---|
# | 0.8 | 0.4 | 1.6 | 1.3 | 0.25 |
# | 0.9 | 0.45 | 1.575 | 1.35 | 0.225 |
# | 1.0 | 0.5 | 1.55 | 1.4 | 0.2 |
# | 1.1 | 0.55 | 1.525 | 1.45 | 0.175 |
#
# VM 0.9 V then 0.8 V: NM_H = 1.575 - 1.3 = 0.275, NM_L = 0.45 - 0.25 = 0.2,
# NM'_H = 1.6 - 1.35 = 0.25, NM'_L = 0.4 - 0.225 = 0.175. PSNM = NM'_L = 175 mV.
# Swapped, the same numbers fall on the other names and PSNM = NM_L = 175 mV.
# VM 1.0 V then 1.1 V: NM_H = 1.55 - 1.45 = 0.1, NM_L = 0.5 - 0.175 = 0.325,
# NM'_H = 1.525 - 1.4 = 0.125, NM'_L = 0.55 - 0.2 = 0.35. PSNM = NM_H = 100 mV.
# Swapped, PSNM = NM'_H = 100 mV.

test butterfly-2.1 {psnm when the least margin is NM'_L} -body {
    expect_figures [run_post psnm_low_primed] {psnm_mv 175}
} -result ok

test butterfly-2.2 {psnm when the least margin is NM_L} -body {
    expect_figures [run_post psnm_low_unprimed] {psnm_mv 175}
} -result ok

test butterfly-2.3 {psnm when the least margin is NM_H} -body {
    expect_figures [run_post psnm_high_unprimed] {psnm_mv 100}
} -result ok

test butterfly-2.4 {psnm when the least margin is NM'_H} -body {
    expect_figures [run_post psnm_high_primed] {psnm_mv 100}
} -result ok

# Limits of the curves.
# inside_limits ends hold_qb.txt 0.5 mV short of VDD, starts read_q.txt at 0.5 mV and
# lets read_qb.txt rise by 0.05 mV once. The cases past the limits move the same by 1.5 mV,
# 1.5 mV and 0.15 mV. one_point_too_few samples hold_q.txt with 360 points, a step of 5.014 mV.

test butterfly-3.1 {curves just inside every limit pass} -body {
    expect_figures [run_post inside_limits] {hold_snm_mv 710 read_snm_mv 400}
} -result ok

test butterfly-3.2 {one point too few fails} -body {
    expect_failure [run_post one_point_too_few] {hold_q.txt steps by 5.014 mV}
} -result ok

test butterfly-3.3 {a curve that stops 1.5 mV short of VDD fails} -body {
    expect_failure [run_post short_of_vdd] {hold_qb.txt spans 0.0000 to 1.7985 V}
} -result ok

test butterfly-3.4 {a curve that starts 1.5 mV above 0 fails} -body {
    expect_failure [run_post late_start] {read_q.txt spans 0.0015 to 1.8000 V}
} -result ok

test butterfly-3.5 {an output that rises by 0.15 mV fails} -body {
    expect_failure [run_post output_rises] {read_qb.txt is not an inverter}
} -result ok

test butterfly-3.6 {a repeated forced value fails} -body {
    expect_failure [run_post repeated_point] {hold_qb.txt forced column does not rise}
} -result ok

test butterfly-3.7 {curves that end short of a different supply fail} -body {
    expect_failure [run_post left_small 1.62] {spans 0.0000 to 1.8000 V, not 0 to 1.6200 V}
} -result ok

# Missing and garbled inputs.

test butterfly-4.1 {a missing curve fails} -body {
    expect_failure [run_post missing_file] {hold_qb.txt is missing}
} -result ok

test butterfly-4.2 {an empty curve fails} -body {
    expect_failure [run_post empty_file] {read_qb.txt is empty}
} -result ok

test butterfly-4.3 {a garbled line fails} -body {
    expect_failure [run_post garbled_line] {hold_q.txt line 100 is not two numbers}
} -result ok

test butterfly-4.4 {a missing supply fails} -body {
    expect_failure [run_post left_small ""] {SIGNOFF_VDD is not set}
} -result ok

# Closed eyes by hand.
# In closed_eye the read inverter 2 never pulls Q below 0.6 V, while inverter 1 has
# fallen to its floor of 0.2 V at Vin = 0.5 V, so the curves cross once and the eye of
# Q low has no square.
# In eye_under_limit inverter 1, sampled at 0 and then every 5 mV from 0.2 mV, holds VDD
# up to 0.2 mV and falls to 0 at 5.2 mV (slope -360). Inverter 2 falls from VDD at 1.35 V to 0 at 1.55 V. The square in the
# eye of Q low runs from (0, 1.55) to y = 1.8 - 360 (x - 0.0002) along y = x + 1.55,
# so 361 x = 0.322 and x = 0.892 mV, under the 1 mV limit. eye_over_limit moves
# inverter 2 to 1.25 V and 1.45 V: 361 x = 0.422 and x = 1.169 mV.
# In gain_below_one inverter 1 is the line 1.8 - 0.9 Vin: the eyes are open, but it
# has no point of slope -1.

test butterfly-5.1 {a closed eye fails} -body {
    expect_failure [run_post closed_eye] {read eye of Q low is closed: no square fits}
} -result ok

test butterfly-5.2 {an eye of 0.892 mV counts as closed} -body {
    expect_failure [run_post eye_under_limit] {hold eye of Q low is closed: its largest square is 0.892 mV}
} -result ok

test butterfly-5.3 {an eye of 1.169 mV is measured} -body {
    expect_figures [run_post eye_over_limit] {hold_snm_mv 1.169 read_snm_mv 400} 0.01
} -result ok

test butterfly-5.4 {an inverter without a point of slope -1 fails} -body {
    expect_failure [run_post gain_below_one] {hold_q.txt has no point of slope -1}
} -result ok

# Generated cases.
# make_cases.tcl writes every case file. Running it into a temporary folder must give
# the committed files byte for byte, so a hand edit of a case file fails here.

# Read a file as bytes.
proc read_bytes {path} {
    set channel [open $path rb]
    set bytes [read $channel]
    close $channel
    return $bytes
}

# Run the generator into a folder and list every file that differs from the committed one.
proc compare_generated {folder} {
    global cases
    puts "butterfly: make_cases.tcl into $folder"
    set generator [file join $cases make_cases.tcl]
    if {[catch {exec [info nameofexecutable] $generator $folder 2>@1} output]} {
        return "the generator failed: $output"
    }
    set committed [lsort [glob -nocomplain -tails -directory $cases */*.txt]]
    set generated [lsort [glob -nocomplain -tails -directory $folder */*.txt]]
    if {[llength $generated] == 0} {
        return "the generator wrote no curve file"
    }

    set misses {}
    foreach name $committed {
        if {$name ni $generated} {
            lappend misses "$name is committed but not generated"
        }
    }
    foreach name $generated {
        if {$name ni $committed} {
            lappend misses "$name is generated but not committed"
        } elseif {[read_bytes [file join $cases $name]] ne [read_bytes [file join $folder $name]]} {
            lappend misses "$name differs from the generated file"
        }
    }
    puts "butterfly: compared [llength $generated] generated files"
    if {[llength $misses] > 0} {
        return [join $misses "; "]
    }
    return ok
}

test butterfly-6.1 {the committed case files equal those make_cases.tcl writes} -setup {
    set generated_folder [makeDirectory butterfly_generated]
} -body {
    compare_generated $generated_folder
} -cleanup {
    removeDirectory butterfly_generated
} -result ok

cleanupTests
