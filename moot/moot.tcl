# MOOT package

namespace eval moot {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Raise an input error, which the command line reports with exit status 2.
proc moot::input_error {message} {
    return -code error -errorcode {MOOT INPUT} $message
}

# Raise a run error, such as a failed simulation or fit, with exit status 1.
proc moot::run_error {message} {
    return -code error -errorcode {MOOT RUN} $message
}

# Report progress on standard output.
proc moot::progress {step message} {
    puts "moot $step: $message"
    flush stdout
}

# Read a whole text file, as an input error when it is missing.
proc moot::read_text {path {what file}} {
    if {![file isfile $path]} {
        input_error "$what $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Write a whole text file, making its folder.
proc moot::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Run a file of commands in a safe interpreter that knows only the listed commands, each
# handled by the procedure of the prefix and its name, as an input error naming the
# file when any line does not read.
proc moot::read_commands {path what commands prefix} {
    set text [read_text $path $what]
    set reader [interp create -safe]
    foreach command [$reader eval {info commands}] {
        $reader hide $command
    }
    foreach command $commands {
        $reader alias $command $prefix$command
    }
    set status [catch {$reader invokehidden eval $text} message]
    interp delete $reader
    if {$status} {
        input_error "$what $path does not read: $message"
    }
}

# Check that a value is a finite number.
proc moot::is_number {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}
}

foreach file {toml kits sizes params spice stats model butterfly fit pelgrom step powerup regen noise skew tile fhd compare latchsizes latchsim latchfit latch cli} {
    source [file join [file dirname [file normalize [info script]]] $file.tcl]
}

package provide moot 0.1
