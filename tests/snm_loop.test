# Hold SNM by two methods

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] files.tcl]

# Seevinck's loop method (noise sources in series with the inverter gates) and the
# butterfly bench must give the same hold SNM of the schematic cell at tt, 27 C, 1.8 V.
# Both decks run here with the kit's tt section, not through signoff.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set netlist_file [file join $root build sky130 netlist puf_cell.spice]
set loop_file [file join $here cases snm_loop loop.sp]
set bench_file [file join $root benches butterfly.sp]
set post_file [file join $root benches butterfly_post.tcl]
set vdd 1.8

# Make a scratch folder beside the system's temporary files.
proc scratch_folder {} {
    close [file tempfile probe]
    file delete $probe
    set folder [file join [file dirname $probe] snm_loop_[pid]]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Put lines after the title line of a deck.
proc insert_after_title {deck lines} {
    set title [lindex [split $deck \n] 0]
    set rest [join [lrange [split $deck \n] 1 end] \n]
    return "$title\n[join $lines \n]\n$rest"
}

# Copy the six transistors of puf_cell into puf_loop, with each inverter gate brought out.
proc loop_cell {netlist} {
    set lines {}
    foreach line [split $netlist \n] {
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set inside 0
    set devices {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt" && [string tolower [lindex $words 1]] eq "puf_cell"} {
            if {[string toupper [lrange $words 2 end]] ne "BL BLB WL Q QB VDD VSS"} {
                error "puf_cell has ports [lrange $words 2 end], not BL BLB WL Q QB VDD VSS"
            }
            set inside 1
        } elseif {$inside && $keyword eq ".ends"} {
            set inside 0
        } elseif {$inside && [string match {[xXmM]*} $keyword]} {
            lappend devices $words
        }
    }
    if {[llength $devices] != 6} {
        error "puf_cell has [llength $devices] transistors, not 6"
    }

    # Rewire the gates: the inverter whose gate is QB drives Q, and the reverse.
    set body {}
    set gates {}
    foreach words $devices {
        set gate [string toupper [lindex $words 2]]
        lappend gates $gate
        switch -- $gate {
            QB {lset words 2 GATE_Q}
            Q {lset words 2 GATE_QB}
        }
        lappend body [join $words]
    }
    if {[lsort $gates] ne "Q Q QB QB WL WL"} {
        error "puf_cell gates are [lsort $gates], not two each on Q, QB and WL"
    }
    return [list ".subckt puf_loop BL BLB WL Q QB GATE_Q GATE_QB VDD VSS" {*}$body ".ends"]
}

# Run ngspice on a deck in a folder, failing on a non-zero exit or an error line.
proc run_ngspice {folder name deck} {
    write_file [file join $folder .spiceinit] \
        "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
    write_file [file join $folder $name.sp] $deck
    puts "snm_loop: ngspice on $name.sp in $folder"
    set status [catch {
        exec sh -c {cd "$1" && ngspice -b "$2.sp" > "$2.log" 2>&1} sh $folder $name
    } message]
    set log [read_file [file join $folder $name.log]]
    if {$status} {
        error "ngspice failed on $name.sp: $message\n$log"
    }
    if {[regexp -line -nocase {^\s*error.*$} $log error_line]} {
        error "ngspice reported on $name.sp: $error_line"
    }
}

# Find the largest noise voltage that keeps each stored state.
proc loop_margins {path} {
    set last_zero ""
    set last_one ""
    set flip_zero ""
    set flip_one ""
    set rows 0
    foreach line [split [string trim [read_file $path]] \n] {
        if {[llength $line] != 5} {
            error "$path: row is not five numbers: '$line'"
        }
        lassign $line noise q_zero qb_zero q_one qb_one
        incr rows
        if {$flip_zero eq ""} {
            if {$q_zero < $qb_zero} {set last_zero $noise} else {set flip_zero $noise}
        }
        if {$flip_one eq ""} {
            if {$q_one > $qb_one} {set last_one $noise} else {set flip_one $noise}
        }
    }
    if {$rows < 1000} {
        error "$path has $rows rows, too few for a 0.5 mV step"
    }
    if {$last_zero eq "" || $last_one eq ""} {
        error "a cell did not start in its stored state"
    }
    if {$flip_zero eq "" || $flip_one eq ""} {
        error "a stored state never flipped within the sweep"
    }
    return [list $last_zero $last_one]
}

set folder ""

test snm_loop-1.1 {ngspice, the kit and the netlist are present} -body {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the PATH"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set ::models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    foreach path [list $::models $netlist_file $loop_file $bench_file $post_file] {
        if {![file exists $path]} {
            error "$path is missing (run make netlists for the netlist)"
        }
    }
    set ::folder [scratch_folder]
    return ok
} -result ok

test snm_loop-1.2 {the loop deck flips each stored state} -body {
    set cell [loop_cell [read_file $netlist_file]]
    set lines [list ".lib \"$::models\" tt" {*}$cell]
    run_ngspice $::folder loop [insert_after_title [read_file $loop_file] $lines]
    lassign [loop_margins [file join $::folder loop.txt]] zero one
    set ::loop_snm_mv [expr {1000 * min($zero, $one)}]
    puts [format "snm_loop: loop method keeps zero up to %.1f mV and one up to %.1f mV" \
        [expr {1000 * $zero}] [expr {1000 * $one}]]
    expr {$::loop_snm_mv > 0}
} -result 1

test snm_loop-1.3 {the butterfly hold SNM is within 10 % of the loop SNM} -body {
    set lines [list ".lib \"$::models\" tt" ".include \"$netlist_file\"" ".temp 27" ".param vdd=$vdd"]
    run_ngspice $::folder butterfly [insert_after_title [read_file $bench_file] $lines]
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_DIR) $::folder
    set ::env(SIGNOFF_VDD) $vdd
    set status [catch {exec tclsh $post_file 2>@1} output]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    if {$status} {
        error "the post script failed: $output"
    }
    if {![regexp -line {^hold_snm_mv = (\S+)$} $output -> butterfly_snm_mv]} {
        error "the post script printed no hold_snm_mv: $output"
    }
    set difference [expr {abs($butterfly_snm_mv - $::loop_snm_mv) / $::loop_snm_mv}]
    puts [format "snm_loop: butterfly hold SNM %.1f mV, loop SNM %.1f mV, %.2f %% apart" \
        $butterfly_snm_mv $::loop_snm_mv [expr {100 * $difference}]]
    expr {$difference <= 0.10}
} -result 1

# Keep the scratch folder only when a test failed.
if {$folder ne "" && $::tcltest::numTests(Failed) == 0} {
    file delete -force $folder
}

cleanupTests
