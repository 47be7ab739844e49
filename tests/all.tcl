# MOOT test runner

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set scratch [file join [file dirname $here] build tests]
file mkdir $scratch
configure -testdir $here -tmpdir $scratch -file *.test -verbose {start pass skip error} -singleproc 1

# Read the listed misses: cases known to fail, printed but not failing the run.
set listed {}
set misses_file [file join $here misses.txt]
if {[file exists $misses_file]} {
    set channel [open $misses_file]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend listed [lindex $line 0]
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
