# Test runner tests

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] files.tcl]

# Each case copies some of the files of tests/cases/runner into a folder of its own,
# lists its misses there and runs tests/all.tcl on it. alpha.test holds a pass and a
# failure (alpha-2), beta.test a pass (beta-1), and broken.test stops with an error.
set root [file dirname [file dirname [file normalize [info script]]]]
set runner [file join $root tests all.tcl]
set cases [file join $root tests cases runner]

# Run the runner on a folder of case files; return its exit status and the lines that
# judge the run.
proc run_runner {name files misses args} {
    global runner cases
    set folder [makeDirectory runner_$name]
    foreach file $files {
        file copy -force [file join $cases $file] $folder
    }
    write_file [file join $folder misses.txt] "# Listed misses of case $name\n[join [lmap miss $misses {list $miss reason}] \n]\n"
    set status 0
    if {[catch {exec [info nameofexecutable] $runner -dir $folder -tmpdir [file join $folder scratch] {*}$args 2>@1} output details]} {
        set code [dict get $details -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "the runner did not run: $output"
        }
        set status [lindex $code 2]
    }
    removeDirectory runner_$name
    set lines [lsearch -all -inline -regexp [split $output \n] \
        {^(\[\d\] )?(listed miss|a test file|tests passed|tests failed|group \d \(|tests/all.tcl: )}]
    puts "runner: $name exit status $status"
    list $status $lines
}

test runner-1.1 {a listed miss prints and a group with it passes} -body {
    run_runner listed {alpha.test beta.test} alpha-2 -files {alpha.test beta.test}
} -result {0 {{listed miss: alpha-2} {tests passed, 1 listed misses}}}

test runner-1.2 {a group judges only the listed misses of its own files} -body {
    list [run_runner own_files {alpha.test beta.test} {alpha-2 beta-1} -files alpha.test] \
        [run_runner own_except {alpha.test beta.test} {alpha-2 beta-1} -except beta.test]
} -result {{0 {{listed miss: alpha-2} {tests passed, 1 listed misses}}} {0 {{listed miss: alpha-2} {tests passed, 1 listed misses}}}}

test runner-1.3 {a group whose listed miss passes fails} -body {
    run_runner passing {alpha.test beta.test} {alpha-2 beta-1} -files beta.test
} -result {1 {{listed miss beta-1 passed or did not run: take it off tests/misses.txt} {tests failed: beta-1}}}

test runner-1.4 {a listed miss whose file is gone fails the group of every other file} -body {
    list [run_runner gone_files {alpha.test beta.test} {alpha-2 gone-1} -files {alpha.test beta.test}] \
        [run_runner gone_except {alpha.test beta.test} {alpha-2 gone-1} -except alpha.test]
} -result {{0 {{listed miss: alpha-2} {tests passed, 1 listed misses}}} {1 {{listed miss gone-1 passed or did not run: take it off tests/misses.txt} {tests failed: gone-1}}}}

test runner-1.5 {a failure that is not listed fails} -body {
    run_runner unlisted {alpha.test beta.test} {} -files {alpha.test beta.test}
} -result {1 {{tests failed: alpha-2}}}

test runner-1.6 {a test file that stops with an error fails} -body {
    run_runner broken {beta.test broken.test} {} -files {beta.test broken.test}
} -result {1 {{a test file stopped with an error} {tests failed: (test file error)}}}

test runner-1.7 {a group naming a file that is not there, or no file, fails before running} -body {
    list [lindex [run_runner missing_file {alpha.test} {} -files {alpha.test nothere.test}] 0] \
        [lindex [run_runner no_file {alpha.test} {} -files {}] 0] \
        [lindex [run_runner missing_value {alpha.test} {} -files] 0]
} -result {2 2 2}

test runner-2.1 {two groups at once both pass} -body {
    lassign [run_runner split_pass {alpha.test beta.test} alpha-2 -split beta.test] status lines
    list $status [lrange $lines end-1 end]
} -result {0 {{group 1 (beta.test): tests passed, 0 listed misses} {group 2 (every other file): tests passed, 1 listed misses}}}

test runner-2.2 {two groups at once report both groups' failures} -body {
    lassign [run_runner split_fail {alpha.test beta.test broken.test} {alpha-2 beta-1} -split {alpha.test beta.test}] status lines
    list $status [lrange $lines end-1 end]
} -result {1 {{group 1 (alpha.test, beta.test): tests failed: beta-1} {group 2 (every other file): tests failed: (test file error)}}}

test runner-2.3 {the first group failing alone fails the run} -body {
    lassign [run_runner split_first {alpha.test beta.test} {alpha-2 beta-1} -split beta.test] status lines
    list $status [lrange $lines end-1 end]
} -result {1 {{group 1 (beta.test): tests failed: beta-1} {group 2 (every other file): tests passed, 1 listed misses}}}

test runner-2.4 {the second group failing alone fails the run} -body {
    lassign [run_runner split_second {alpha.test beta.test broken.test} alpha-2 -split {alpha.test beta.test}] status lines
    list $status [lrange $lines end-1 end]
} -result {1 {{group 1 (alpha.test, beta.test): tests passed, 1 listed misses} {group 2 (every other file): tests failed: (test file error)}}}

cleanupTests
