# MOOT test runner

# tclsh tests/all.tcl                 runs every test file in one process
# tclsh tests/all.tcl -files LIST     runs the files named, judging their listed misses
# tclsh tests/all.tcl -except LIST    runs every other file, judging every other listed miss
# tclsh tests/all.tcl -split LIST     runs the two groups above at once, in two processes
#
# A listed miss belongs to the file its name starts with, so skew-8.sky130.ss_cold
# belongs to skew.test. The -except group also judges a listed miss whose file does
# not exist, so that it fails as a miss that did not run. -dir, -misses and -tmpdir
# choose the test folder, the list of misses and the scratch folder, for the runner's
# own tests.

package require tcltest 2.5
namespace import ::tcltest::*
fconfigure stdout -buffering line

set script [file normalize [info script]]
set here [file dirname $script]

# Read the options.
proc usage_error {message} {
    puts "tests/all.tcl: $message"
    puts "usage: tclsh tests/all.tcl ?-dir DIR? ?-misses FILE? ?-tmpdir DIR? ?-files LIST | -except LIST | -split LIST?"
    exit 2
}
set options [dict create -dir $here -misses "" -tmpdir [file join [file dirname $here] build tests]]
set mode all
set group {}
if {[llength $argv] % 2} {
    usage_error "option '[lindex $argv end]' has no value"
}
foreach {name value} $argv {
    switch -- $name {
        -dir - -misses - -tmpdir {
            dict set options $name [file normalize $value]
        }
        -files - -except - -split {
            set mode [string range $name 1 end]
            set group $value
        }
        default {
            usage_error "unknown option '$name'"
        }
    }
}
set directory [dict get $options -dir]
set misses_file [dict get $options -misses]
if {$misses_file eq ""} {
    set misses_file [file join $directory misses.txt]
}

# Check the named files.
if {$mode ne "all"} {
    if {[llength $group] == 0} {
        usage_error "-$mode names no test file"
    }
    foreach name $group {
        if {[file extension $name] ne ".test" || [file tail $name] ne $name || ![file isfile [file join $directory $name]]} {
            usage_error "$name is not a test file in $directory"
        }
    }
}

# Run both groups at once, printing each line with its group's number.
proc run_split {group} {
    global options misses_file script
    set common [list -dir [dict get $options -dir] -misses $misses_file]
    set commands [dict create \
        1 [list -files $group -tmpdir [file join [dict get $options -tmpdir] group1]] \
        2 [list -except $group -tmpdir [file join [dict get $options -tmpdir] group2]]]
    set ::split_open 2
    dict for {number arguments} $commands {
        puts "group $number: tclsh tests/all.tcl [join $arguments]"
        set channel [open |[list [info nameofexecutable] $script {*}$common {*}$arguments 2>@1] r]
        fconfigure $channel -buffering line -blocking 0
        set ::verdict($number) ""
        fileevent $channel readable [list split_line $channel $number]
    }
    while {$::split_open > 0} {
        vwait ::split_open
    }

    # Report both groups' verdicts.
    set failed 0
    foreach number {1 2} {
        set files [expr {$number == 1 ? [join $group {, }] : "every other file"}]
        if {$::status($number) != 0} {
            set failed 1
        }
        if {$::verdict($number) eq ""} {
            set ::verdict($number) "stopped with exit status $::status($number) and no verdict"
        } elseif {$::status($number) != 0 && ![string match "tests failed*" $::verdict($number)]} {
            set ::verdict($number) "$::verdict($number), but exit status $::status($number)"
        }
        puts "group $number ($files): $::verdict($number)"
    }
    return $failed
}

proc split_line {channel number} {
    if {[gets $channel line] >= 0} {
        puts "\[$number\] $line"
        if {[regexp {^(tests failed: .*|tests passed, .*)$} $line]} {
            set ::verdict($number) $line
        }
        return
    }
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set ::status($number) 0
    if {[catch {close $channel} message details]} {
        set code [dict get $details -errorcode]
        set ::status($number) [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 1}]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            puts "\[$number\] $message"
        }
    }
    incr ::split_open -1
}

if {$mode eq "split"} {
    exit [run_split $group]
}

file mkdir [dict get $options -tmpdir]
configure -testdir $directory -tmpdir [dict get $options -tmpdir] -verbose {start pass skip error} -singleproc 1
switch -- $mode {
    all {configure -file *.test}
    files {configure -file $group}
    except {configure -file *.test -notfile $group}
}

# Read the listed misses that this run judges: cases known to fail, printed but not
# failing the run.
proc owned {name} {
    global mode group
    set file [lindex [split $name -] 0].test
    switch -- $mode {
        all {return 1}
        files {return [expr {$file in $group}]}
        except {return [expr {$file ni $group}]}
    }
}
set listed {}
if {[file exists $misses_file]} {
    set channel [open $misses_file]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        regexp {^\S+} $line name
        if {[owned $name]} {
            lappend listed $name
        }
    }
    close $channel
}

# Collect each failed test name from the output of the test files.
namespace eval ::runner {
    variable failed {}
    variable broken 0
}
proc ::tcltest::cleanupTestsHook {} {}
rename ::puts ::original_puts
proc ::puts {args} {
    set text [lindex $args end]
    if {[regexp {^==== (\S+) .*FAILED} $text -> name]} {
        lappend ::runner::failed $name
    }
    if {[regexp {Test files exiting with errors|^Test file error} $text]} {
        set ::runner::broken 1
    }
    uplevel 1 [list ::original_puts {*}$args]
}

runAllTests
rename ::puts {}
rename ::original_puts ::puts

# Split the failures into listed misses and new ones.
set new {}
foreach name [lsort -unique $::runner::failed] {
    if {$name in $listed} {
        puts "listed miss: $name"
    } else {
        lappend new $name
    }
}
foreach name $listed {
    if {$name ni $::runner::failed} {
        puts "listed miss $name passed or did not run: take it off tests/misses.txt"
        lappend new $name
    }
}
if {$::runner::broken} {
    puts "a test file stopped with an error"
    lappend new "(test file error)"
}
if {[llength $new] > 0} {
    puts "tests failed: [join $new {, }]"
    exit 1
}
puts "tests passed, [llength $listed] listed misses"
exit 0
