# Command line tests

package require tcltest 2.5
namespace import ::tcltest::*

# None of these cases reaches a simulation: each stops on its input first.
set root [file dirname [file dirname [file normalize [info script]]]]
set moot [file join $root bin moot]
set cases [file join $root tests cases moot]
set sizes [file join $root sizes sky130.tcl]
set netlist [file join $root build sky130 netlist puf_cell.spice]
set params [file join $cases params_sky130.tcl]

# Run bin/moot and return {status first_line_of_stderr stdout}.
proc moot {args} {
    global moot
    puts "cli: moot [join $args]"
    set status 0
    set error_file [file join [temporaryDirectory] cli_stderr.txt]
    if {[catch {exec tclsh $moot {*}$args 2> $error_file} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "bin/moot did not run: $output"
        }
        set status [lindex $code 2]
    }
    set channel [open $error_file]
    set errors [string trim [read $channel]]
    close $channel
    list $status $errors $output
}

# Expect exit status 2 and one line of error that matches a pattern.
proc expect_input_error {result pattern} {
    lassign $result status errors output
    if {$status != 2} {
        return "exit status $status, not 2: $errors"
    }
    if {[llength [split $errors \n]] != 1} {
        return "the error is not one line: $errors"
    }
    if {![string match $pattern $errors]} {
        return "wrong error: $errors"
    }
    return ok
}

# Kits.

test cli-1.1 {moot kit rejects the kit nokit, naming the kits it knows} -body {
    expect_input_error [moot kit --kit nokit] {moot kit: unknown kit 'nokit': the kits are sky130 and ihp-sg13g2}
} -result ok

test cli-1.2 {moot model rejects the kit nokit} -body {
    expect_input_error [moot model --kit nokit] {moot model: unknown kit 'nokit': the kits are sky130 and ihp-sg13g2}
} -result ok

test cli-1.4 {moot regen rejects the kit nokit} -body {
    expect_input_error [moot regen --kit nokit --corner ss_cold] {moot regen: unknown kit 'nokit': the kits are sky130 and ihp-sg13g2}
} -result ok

test cli-1.5 {moot regen needs a corner, a number of seconds and an offset other than 0} -body {
    list [expect_input_error [moot regen --kit sky130] {moot regen: --corner is required}] \
        [expect_input_error [moot regen --kit sky130 --corner ss_cold --ramp fast] {moot regen: --ramp 'fast' is not a number}] \
        [expect_input_error [moot regen --kit sky130 --corner ss_cold --offset 0] {moot regen: --ramp must be positive and --offset other than 0}]
} -result {ok ok ok}

test cli-1.3 {a missing --kit fails} -body {
    expect_input_error [moot model --corner tt] {moot model: --kit is required*}
} -result ok

# Options and commands.

test cli-2.1 {an unknown option fails} -body {
    expect_input_error [moot kit --kit sky130 --speed 3] {moot kit: unknown option '--speed'*}
} -result ok

test cli-2.2 {an option without its value fails} -body {
    expect_input_error [moot model --kit sky130 --corner] {moot model: option --corner needs a value}
} -result ok

test cli-2.3 {an option given twice fails} -body {
    expect_input_error [moot model --kit sky130 --kit sky130] {moot model: option --kit is given twice}
} -result ok

test cli-2.4 {an unknown command fails} -body {
    expect_input_error [moot fit --kit sky130] {moot: unknown command 'fit': the commands are kit, noise, regen, skew, flips, fhd, latch, model}
} -result ok

test cli-2.5 {each command prints its options with --help and exits 0} -body {
    set misses {}
    foreach command {kit noise regen skew flips fhd latch model} {
        lassign [moot $command --help] status errors output
        if {$status != 0 || ![string match "usage: moot $command --kit KIT*--kit *" $output]} {
            lappend misses "$command: status $status, output '$output'"
        }
    }
    lassign [moot --help] status errors output
    if {$status != 0 || ![string match "*commands:*kit*noise*model*" $output]} {
        lappend misses "moot --help: status $status"
    }
    expr {[llength $misses] ? [join $misses "; "] : "ok"}
} -result ok

test cli-2.6 {a corner the kit lacks fails} -body {
    expect_input_error [moot model --kit sky130 --params $params --corner nocorner] \
        {moot model: kit sky130 has no corner 'nocorner': its corners are tt, ss_cold, ff_hot, sf_hot, fs_hot}
} -result ok

# Pin the signoff report to a valid case, so that a report left in build/ by an earlier
# signoff run, such as a partial one without spec rows, does not change these cases.
set pinned_report [file join $cases report_hold.json]

test cli-2.7 {a temperature the parameter file has no fit at fails} -body {
    expect_input_error [moot model --kit sky130 --params $params --report $pinned_report --corner tt --temp 50] \
        {moot model: parameter file * has no fit of pulldown at tt and 50 C (it has 27 C)}
} -result ok

test cli-2.8 {a corner without a fit in the parameter file fails} -body {
    expect_input_error [moot model --kit sky130 --params $params --report $pinned_report --corner ff_hot] \
        {moot model: parameter file * has no fit at process ff}
} -result ok

test cli-2.9 {a supply that is not a number fails} -body {
    expect_input_error [moot model --kit sky130 --params $params --corner tt --vdd high] \
        {moot model: --vdd 'high' is not a positive number of volts}
} -result ok

test cli-2.10 {moot kit refuses fewer than 200 mismatch samples} -body {
    expect_input_error [moot kit --kit sky130 --samples 199] \
        {moot kit: the mismatch needs at least 200 samples a point, not '199'}
} -result ok

test cli-2.11 {moot noise needs a corner} -body {
    expect_input_error [moot noise --kit sky130] {moot noise: --corner is required}
} -result ok

test cli-2.12 {moot noise rejects the kit nokit} -body {
    expect_input_error [moot noise --kit nokit --corner tt] {moot noise: unknown kit 'nokit': the kits are sky130 and ihp-sg13g2}
} -result ok

test cli-2.13 {moot noise rejects a corner the kit lacks} -body {
    expect_input_error [moot noise --kit ihp-sg13g2 --corner nocorner] {moot noise: kit ihp-sg13g2 has no corner 'nocorner'*}
} -result ok

test cli-2.14 {moot noise rejects a zero offset} -body {
    expect_input_error [moot noise --kit sky130 --corner tt --offset 0] {moot noise: --offset '0' is not a non-zero number of volts}
} -result ok

test cli-2.17 {moot noise rejects a garbled ramp, a ramp of 0 and the kit nokit at the trend's ramp} -body {
    list [expect_input_error [moot noise --kit sky130 --corner tt --ramp fast] {moot noise: --ramp 'fast' is not a positive number of seconds}] \
        [expect_input_error [moot noise --kit ihp-sg13g2 --corner tt --ramp 0] {moot noise: --ramp '0' is not a positive number of seconds}] \
        [expect_input_error [moot noise --kit nokit --corner tt --ramp 100e-6] {moot noise: unknown kit 'nokit': the kits are sky130 and ihp-sg13g2}]
} -result {ok ok ok}

test cli-2.15 {moot skew rejects a ramp that is not a positive time} -body {
    expect_input_error [moot skew --kit sky130 --ramp 0] {moot skew: --ramp '0' is not a positive number of seconds}
} -result ok

test cli-2.16 {moot flips rejects a garbled list of offsets} -body {
    expect_input_error [moot flips --kit sky130 --sigmas 1,x] {moot flips: --sigmas holds 'x', not a multiple of sigma_n of 0 or more}
} -result ok

# Parameter files.

test cli-3.1 {a missing parameter file fails} -body {
    expect_input_error [moot model --kit sky130 --params [file join $cases no_such_file.tcl]] \
        {moot model: parameter file */no_such_file.tcl is missing}
} -result ok

test cli-3.2 {a garbled fit fails} -body {
    expect_input_error [moot model --kit sky130 --params [file join $cases params_garbled.tcl]] \
        {moot model: parameter file * does not read: fit of pulldown at tt, 27 C: vth 'abc' is not a number}
} -result ok

test cli-3.3 {a line that is not one of the four commands fails} -body {
    expect_input_error [moot model --kit sky130 --params [file join $cases params_unknown_command.tcl]] \
        {moot model: parameter file * does not read: invalid command name "set"}
} -result ok

test cli-3.4 {a device without a fit fails} -body {
    expect_input_error [moot model --kit sky130 --params [file join $cases params_no_fit.tcl]] \
        {moot model: parameter file * holds no fit of pullup}
} -result ok

test cli-3.5 {a parameter file of the other kit fails} -body {
    expect_input_error [moot model --kit sky130 --params [file join $cases params_other_kit.tcl]] \
        {moot model: parameter file * is for kit ihp-sg13g2, not sky130}
} -result ok

test cli-3.6 {a parameter file fitted at other sizes fails} -body {
    expect_input_error [moot model --kit sky130 --params [file join $cases params_other_sizes.tcl]] \
        {moot model: parameter file * was fitted at pullup w = 0.84 um, but * draws 0.42 um: run moot kit with these sizes}
} -result ok

# Sizes files and netlists.

test cli-4.1 {a missing sizes file fails} -body {
    expect_input_error [moot kit --kit sky130 --sizes [file join $cases no_such_sizes.tcl]] \
        {moot kit: sizes file */no_such_sizes.tcl is missing}
} -result ok

test cli-4.2 {a garbled width fails} -body {
    expect_input_error [moot kit --kit sky130 --sizes [file join $cases sizes_garbled.tcl]] \
        {moot kit: sizes file * puf(width_pullup) is 'wide', not a positive number of um}
} -result ok

test cli-4.3 {a missing length fails} -body {
    expect_input_error [moot kit --kit sky130 --sizes [file join $cases sizes_missing.tcl]] \
        {moot kit: sizes file * sets no puf(length_access)}
} -result ok

test cli-4.4 {a sizes file that runs a command fails and runs nothing} -body {
    set result [expect_input_error [moot kit --kit sky130 --sizes [file join $cases sizes_command.tcl]] \
        {moot kit: sizes file * does not read: invalid command name "file"}]
    if {![file exists [file join $cases sizes_command.tcl]]} {
        return "the sizes file deleted itself"
    }
    return $result
} -result ok

test cli-4.5 {a netlist that draws other sizes than the sizes file fails} -body {
    expect_input_error [moot model --kit sky130 --params $params --netlist [file join $cases netlist_wide_pullup.spice]] \
        {moot model: */netlist_wide_pullup.spice draws pullup_q with w = 0.84 um, but * gives 0.42 um}
} -result ok

test cli-4.6 {a missing netlist fails} -body {
    expect_input_error [moot model --kit sky130 --params $params --netlist [file join $cases no_such_netlist.spice]] \
        {moot model: schematic netlist */no_such_netlist.spice is missing}
} -result ok

# Signoff reports.

test cli-5.1 {a garbled signoff report fails} -body {
    expect_input_error [moot model --kit sky130 --params $params --netlist $netlist --corner tt \
        --report [file join $cases report_garbled.json]] {moot model: signoff report * is not JSON*}
} -result ok

test cli-5.2 {a signoff report named but missing fails} -body {
    expect_input_error [moot model --kit sky130 --params $params --netlist $netlist --corner tt \
        --report [file join $cases no_such_report.json]] {moot model: signoff report * is missing}
} -result ok

file delete [file join [temporaryDirectory] cli_stderr.txt]
cleanupTests
