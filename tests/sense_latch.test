# StrongARM latch cell tests

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] files.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root moot moot.tcl]
source [file join $root moot kits.tcl]
source [file join $root moot toml.tcl]
set cases [file join $root tests cases latch]
set sky130_init [moot::kits::spiceinit_lines [moot::kits::get sky130]]

# Run a script and return its error message, or "no error".
proc error_of {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# The bit line load

test sense_latch-1.1 {the load file carries the load of the sizes file} -body {
    set path [file join [temporaryDirectory] load.spice]
    exec tclsh [file join $root benches latch_load.tcl] [file join $root sizes sky130_latch.tcl] $path
    source [file join $root sizes sky130_latch.tcl]
    list [regexp -line {^\.param load_ff = (\S+)$} [read_file $path] -> load] [expr {$load == $latch(load_ff)}]
} -result {1 1}

test sense_latch-1.2 {a sizes file without a load fails} -body {
    list [catch {exec tclsh [file join $root benches latch_load.tcl] [file join $cases no_load.tcl] [file join [temporaryDirectory] none.spice]} message] $message
} -match glob -result {1 {*sets no latch(load_ff)*}}

test sense_latch-1.3 {a load that carries a unit fails} -body {
    list [catch {exec tclsh [file join $root benches latch_load.tcl] [file join $cases bad_load.tcl] [file join [temporaryDirectory] none.spice]} message] $message
} -match glob -result {1 {*not a positive number of fF: '7.3fF'*}}

test sense_latch-1.4 {the load writer refuses a missing argument} -body {
    catch {exec tclsh [file join $root benches latch_load.tcl] [file join $root sizes sky130_latch.tcl]}
} -result 1

# The sizes that the layout reads

source [file join $root layout common sizes.tcl]

test sense_latch-2.1 {the kit's sizes file holds every key of the interface} -body {
    array unset latch
    read_latch_sizes sky130
    llength [array names latch]
} -result 20

test sense_latch-2.2 {a sizes file without a key fails, naming it} -body {
    array unset latch
    error_of {read_latch_sizes sky130 [file join $cases missing_key.tcl]}
} -match glob -result {*sets no latch(cross_p_length)}

test sense_latch-2.3 {a finger count that is not whole fails} -body {
    array unset latch
    error_of {read_latch_sizes sky130 [file join $cases half_finger.tcl]}
} -match glob -result {*latch(input_fingers) is not a whole number: '2.5'}

# The row patterns and the row helpers' arithmetic

source [file join $root layout sky130 latch_geometry.tcl]
source [file join $root layout common mos_rows.tcl]
source [file join $root layout common latch_rows.tcl]

# Mirror a row about the axis with p and n exchanged: reverse the islands and each
# island's items, and swap each net for its partner.
proc mirrored {rows} {
    set swap {drain_p drain_n drain_n drain_p latch_p latch_n latch_n latch_p INP INN INN INP}
    lmap items [lreverse $rows] {
        lmap name [lreverse $items] {expr {[dict exists $swap $name] ? [dict get $swap $name] : $name}}
    }
}

foreach count {1 2 3 4 5} {
    test sense_latch-3.1.$count "the input row of $count fingers a side is its own mirror with p and n exchanged" -body {
        lassign [pair_row $count drain_p INP tail INN drain_n 0.27 2.4] rows gaps
        list [expr {[mirrored $rows] eq $rows}] [expr {[lreverse $gaps] eq $gaps}] [llength $gaps] \
            [llength [lsearch -all [join $rows] INP]] [llength [lsearch -all [join $rows] INN]]
    } -result [list 1 1 [expr {$count + $count % 2 - 1}] $count $count]

    test sense_latch-3.2.$count "the cross-coupled n row of $count fingers a side is its own mirror, latch nets on the axis" -body {
        lassign [single_row $count 0.27 1.4] rows gaps
        set inner [list [lindex $rows [expr {$count - 1}] end] [lindex $rows $count 0]]
        list [expr {[mirrored $rows] eq $rows}] [lsearch -all -inline -exact $gaps 1.4] [lsort $inner]
    } -result {1 1.4 {latch_n latch_p}}
}

test sense_latch-3.3 {a switch island alternates its columns from the one nearest the axis} -body {
    list [switch_island 1 VSS CLK tail] [switch_island 2 VSS CLK tail]
} -result {{VSS CLK tail} {VSS CLK tail CLK VSS}}

test sense_latch-4.1 {an island of one gate spans its two columns and the gate} -body {
    format %.3f [island_width 0.15 {a g b}]
} -result 0.680

test sense_latch-4.2 {a strip takes a second contact only where two fit inside its sides} -body {
    list [llength [contact_rows 0.0 0.63]] [llength [contact_rows 0.0 0.625]]
} -result {2 1}

test sense_latch-4.3 {twisted straps step by the line pitch where pads fit side by side, and apart where they do not} -body {
    list [pair_step 0.2] [pair_step 0.195] [pair_step 0.5] [pair_step 0.15 0.46]
} -result {0.34 0.55 0.34 0.55}

test sense_latch-4.4 {a strip too narrow for a contact fails} -body {
    error_of {contact_rows 0.0 0.25}
} -result {a strip 0.25 um wide holds no contact}

# The bench decks, on a behavioural latch

# Lines of a latch deck to run here: the header, then the bench of benches/ after its
# title with its includes made absolute, the step file replaced by step when given.
# Fails on a bench that does not include the step file once.
proc latch_deck {bench header {step ""}} {
    global root
    set path [expr {[file pathtype $bench] eq "absolute" ? $bench : [file join $root benches $bench]}]
    set lines [split [read_file $path] \n]
    set deck [list "[lindex $lines 0], test run" {*}$header]
    set found 0
    foreach line [lrange $lines 1 end] {
        if {$line eq {.include "benches/latch_step.spice"}} {
            incr found
            if {$step ne ""} {
                set line ".include \"$step\""
            }
        }
        regsub {^\.include "benches/} $line ".include \"$root/benches/" line
        lappend deck $line
    }
    if {$found != 1} {
        error "[file tail $bench] includes benches/latch_step.spice $found times, not once"
    }
    return $deck
}

# Header of a run on the behavioural latch.
proc fake_header {offset {stuck 0}} {
    global cases
    list ".param vdd = 1.8" ".param load_ff = 7.3" ".param fake_offset = $offset" ".param fake_stuck = $stuck" \
        ".include \"[file join $cases fake_latch.spice]\""
}

# Run decks two at a time, each {folder name lines} in its own folder with one ngspice
# thread, and fail when any fails or prints an error. The benches print a figure named
# errors, so an error here is a line that begins "error:" in any case.
proc run_jobs {jobs} {
    set problems {}
    while {[llength $jobs] > 0} {
        set batch [lrange $jobs 0 1]
        set jobs [lrange $jobs 2 end]
        set channels {}
        foreach job $batch {
            lassign $job folder name lines
            file mkdir $folder
            write_file [file join $folder $name.sp] [join $lines \n]\n
            write_file [file join $folder .spiceinit] [join $::sky130_init \n]\n
            lappend channels [open [list | sh -c {cd "$1" && ngspice -b "$2.sp" > "$2.log" 2>&1} sh $folder $name] r]
        }
        foreach channel $channels job $batch {
            lassign $job folder name
            if {[catch {close $channel}]} {
                lappend problems "ngspice failed on $folder/$name.sp"
            } elseif {[regexp -line -nocase {^\s*error\s*:.*$} [read_file [file join $folder $name.log]] line]} {
                lappend problems "ngspice reported: [string trim $line] ($folder/$name.log)"
            }
        }
    }
    if {[llength $problems] > 0} {
        error [join $problems "; "]
    }
}

# Run one deck in a scratch folder and return its status and log.
proc run_logged {name lines} {
    set folder [file join [temporaryDirectory] $name]
    set status [catch {run_jobs [list [list $folder $name $lines]]}]
    list $status [read_file [file join $folder $name.log]]
}

# The figures that a log prints as name = number.
proc figures {log} {
    set found {}
    foreach {- name value} [regexp -all -inline -line {^(errors|time_ps|offset_mv) = (\S+)$} $log] {
        dict set found $name $value
    }
    return $found
}

test sense_latch-5.1 {a latch that decides right gives no error and a decision time} -body {
    lassign [run_logged decide_right [latch_deck latch_decide.sp [fake_header 0]]] status log
    set found [figures $log]
    list $status [dict get $found errors] [expr {[dict get $found time_ps] > 0 && [dict get $found time_ps] < 200}]
} -result {0 0 1}

test sense_latch-5.2 {a latch stuck at one gets one sign wrong and prints no decision time} -body {
    lassign [run_logged decide_one [latch_deck latch_decide.sp [fake_header -1]]] status log
    list $status [figures $log]
} -result {0 {errors 1}}

test sense_latch-5.3 {a latch that never resolves gets both signs wrong} -body {
    lassign [run_logged decide_stuck [latch_deck latch_decide.sp [fake_header 0 1]]] status log
    list $status [figures $log]
} -result {0 {errors 2}}

test sense_latch-5.4 {the trim search finds an offset of 3.2 mV to 0.1 mV} -body {
    lassign [run_logged offset_found [latch_deck latch_offset.sp [fake_header 0.0032]]] status log
    list $status [expr {abs([dict get [figures $log] offset_mv] - 3.2) <= 0.05}]
} -result {0 1}

test sense_latch-5.5 {the trim search finds a negative offset of -87.3 mV, inside its range} -body {
    lassign [run_logged offset_negative [latch_deck latch_offset.sp [fake_header -0.0873]]] status log
    list $status [expr {abs([dict get [figures $log] offset_mv] + 87.3) <= 0.05}]
} -result {0 1}

test sense_latch-5.6 {an offset past the search range fails the run, in either direction} -body {
    lassign [run_logged offset_high [latch_deck latch_offset.sp [fake_header 0.15]]] high high_log
    lassign [run_logged offset_low [latch_deck latch_offset.sp [fake_header -0.15]]] low low_log
    list $high [regexp {beyond 100 mV} $high_log] [dict exists [figures $high_log] offset_mv] \
        $low [regexp {beyond -100 mV} $low_log] [dict exists [figures $low_log] offset_mv]
} -result {1 1 0 1 1 0}

test sense_latch-5.7 {a trial that never resolves fails the search} -body {
    lassign [run_logged offset_stuck [latch_deck latch_offset.sp [fake_header 0 1]]] status log
    list $status [regexp {did not resolve in 16 ns} $log] [dict exists [figures $log] offset_mv]
} -result {1 1 0}

test sense_latch-5.8 {a bench without its step file once is refused} -body {
    set path [file join [temporaryDirectory] no_step.sp]
    write_file $path "Latch bench without its step\n.end\n"
    error_of {latch_deck $path {}}
} -result {no_step.sp includes benches/latch_step.spice 0 times, not once}

# Convergence in the time step.
# Both benches run on the schematic latch, once at the step of benches/latch_step.spice
# and once at half its largest step and an eighth of its trtol, which halves the step
# that ngspice's truncation estimate allows (doc/step.md). latch_decide runs at each
# corner of the locked limits, and latch_offset at tt on one fixed mismatch draw
# (seed 1). A regenerating latch decides a state as a power-up does, and a decision
# counts only where halving the step changes none (design review, finding 13). A trial
# of the search that falls within microvolts of the flip is balanced and may go either
# way on any step, so the two searches must find the same offset to the search's
# 0.1 mV, not the same last trial.

# Write the halved step settings to a file and return its path. Fails on step
# settings that do not give trtol and the largest step once each.
proc halved_step {text path} {
    if {[regexp -all {trtol=} $text] != 1 || ![regexp {trtol=([0-9.eE+-]+)} $text -> trtol]} {
        error "the step settings give no single trtol"
    }
    if {[regexp -all -line {^\.csparam largest_step = } $text] != 1 ||
        ![regexp -line {^\.csparam largest_step = ([0-9.eE+-]+)$} $text -> largest]} {
        error "the step settings give no single largest step"
    }
    regsub {trtol=[0-9.eE+-]+} $text "trtol=[expr {$trtol / 8.0}]" text
    regsub -line {^\.csparam largest_step = .*$} $text ".csparam largest_step = [expr {$largest / 2.0}]" text
    write_file $path $text
    return $path
}

test sense_latch-6.1 {halving the step settings halves the largest step and cuts trtol to an eighth} -body {
    set path [halved_step [read_file [file join $root benches latch_step.spice]] [file join [temporaryDirectory] halved.spice]]
    set text [read_file $path]
    list [regexp {trtol=0.125\M} $text] [regexp -line {^\.csparam largest_step = 5e-13$} $text]
} -result {1 1}

test sense_latch-6.2 {step settings without a trtol are refused} -body {
    error_of {halved_step ".csparam largest_step = 1e-12\n" [file join [temporaryDirectory] none.spice]}
} -result {the step settings give no single trtol}

# Header of a run on the schematic latch at a corner, with the kit's library section.
proc schematic_header {corner {mismatch 0}} {
    global root
    set kit [moot::kits::get sky130]
    set netlist [file join $root build sky130 netlist sense_latch.spice]
    set load [file join $root build sky130 latch_load.spice]
    foreach path [list $netlist $load] {
        if {![file exists $path]} {
            error "$path is missing: run make"
        }
    }
    list {*}[moot::kits::model_lines $kit [dict get $corner process] $mismatch] ".option seed=1" \
        ".temp [dict get $corner temp]" ".param vdd = [dict get $corner vdd]" \
        ".include \"$load\"" ".include \"$netlist\""
}

set latch_corners [dict get [moot::toml::read_file [file join $root signoff latch_sky130.limits.toml]] corner]
set halved_step_file [halved_step [read_file [file join $root benches latch_step.spice]] [file join [temporaryDirectory] latch_halved.spice]]

foreach corner $latch_corners {
    set name [dict get $corner name]
    test sense_latch-7.1.$name "both decisions at $name and their time hold when the step is halved" -body {
        set folder [file join [temporaryDirectory] halving_$name]
        set jobs {}
        foreach {scale step} [list 1 "" 0.5 $::halved_step_file] {
            lappend jobs [list [file join $folder $scale] decide [latch_deck latch_decide.sp [schematic_header $corner] $step]]
        }
        run_jobs $jobs
        lassign [lmap scale {1 0.5} {figures [read_file [file join $folder $scale decide.log]]}] bench halved
        set shift [expr {abs([dict get $halved time_ps] / [dict get $bench time_ps] - 1)}]
        puts [format "latch: at %s %s ps at the bench's step and %s ps halved, %d and %d errors" $name \
            [dict get $bench time_ps] [dict get $halved time_ps] [dict get $bench errors] [dict get $halved errors]]
        list [dict get $bench errors] [dict get $halved errors] [expr {$shift < 0.005}]
    } -result {0 0 1}
}

test sense_latch-7.2 {the trim search of one mismatch draw at tt finds its offset within the search's 0.1 mV when the step is halved} -body {
    set corner [lindex $latch_corners [lsearch -exact [lmap c $latch_corners {dict get $c name}] tt]]
    set folder [file join [temporaryDirectory] halving_offset]
    set jobs {}
    foreach {scale step} [list 1 "" 0.5 $halved_step_file] {
        lappend jobs [list [file join $folder $scale] offset [latch_deck latch_offset.sp [schematic_header $corner 1] $step]]
    }
    run_jobs $jobs
    set logs [lmap scale {1 0.5} {read_file [file join $folder $scale offset.log]}]
    lassign [lmap log $logs {dict get [figures $log] offset_mv}] bench halved
    puts [format "latch: at tt, seed 1, offset %s mV at the bench's step and %s mV halved, %s and %s" $bench $halved \
        {*}[lmap log $logs {regexp -inline {flips between \S+ and \S+ V} $log}]]
    expr {abs($bench - $halved) <= 0.1}
} -result 1

# The layout for other sizes, drawn by Magic and held to its full rules

# Draw the latch from a sizes file into a folder and return Magic's count of errors in
# its full rules.
proc drawn_errors {sizes folder} {
    global root
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    file mkdir $folder
    set ::env(LATCH_SIZES) $sizes
    set ::env(BUILD) $folder
    set status [catch {exec magic -dnull -noconsole -rcfile $rc [file join $root layout sky130 sense_latch.tcl] \
        > [file join $folder layout.log] 2>@1} message]
    unset ::env(LATCH_SIZES) ::env(BUILD)
    set log [read_file [file join $folder layout.log]]
    if {$status || ![regexp {sense_latch: \S+ x \S+ um} $log]} {
        error "the layout was not drawn from $sizes: [string range $log end-300 end]"
    }
    set script [file join $folder drc.tcl]
    write_file $script [join [list "cd [file join $folder mag]" "load sense_latch" "select top cell" \
        "drc style drc(full)" "drc check" "drc catchup" "puts \"errors \[drc list count total\]\"" "quit -noprompt"] \n]
    set output [exec magic -dnull -noconsole -rcfile $rc $script 2>@1]
    if {![regexp -line {^errors (\d+)$} $output -> count]} {
        error "Magic printed no count of errors: [string range $output end-300 end]"
    }
    return $count
}

foreach sizes {odd_sizes wide_sizes least_sizes} {
    test sense_latch-8.1.$sizes "the latch drawn from $sizes keeps Magic's full rules" -body {
        set count [drawn_errors [file join $cases $sizes.tcl] [file join [temporaryDirectory] drawn_$sizes]]
        puts "latch: $sizes drawn with $count errors of Magic's full rules"
        set count
    } -result 0
}

test sense_latch-8.2 {a drawing with a rule broken is counted} -body {
    set folder [file join [temporaryDirectory] drawn_broken]
    drawn_errors [file join $cases least_sizes.tcl] $folder
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set script [file join $folder broken.tcl]
    write_file $script [join [list "cd [file join $folder mag]" "load sense_latch" "box -30um 0um -29.9um 0.1um" "paint metal1" \
        "box -30um 0.15um -29.9um 0.25um" "paint metal1" "select top cell" "drc style drc(full)" "drc check" "drc catchup" \
        "puts \"errors \[drc list count total\]\"" "quit -noprompt"] \n]
    regexp -line {^errors (\d+)$} [exec magic -dnull -noconsole -rcfile $rc $script 2>@1] -> count
    expr {$count > 0}
} -result 1

cleanupTests
