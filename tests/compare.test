# Model against ngspice on both kits

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] files.tcl]

# make kit fits both kits before the tests. These run bin/moot model at every corner of
# each, the way a user does. The SKY130 run reads a signoff report from
# tests/cases/moot, so that its extracted column is known.
set root [file dirname [file dirname [file normalize [info script]]]]
set moot [file join $root bin moot]
set report [file join $root tests cases moot report_hold.json]
lappend auto_path [file join $root moot]
package require moot

# Run bin/moot, failing on a non-zero exit; returns its standard output.
proc moot {args} {
    global moot
    puts "compare: moot [join $args]"
    if {[catch {exec tclsh $moot {*}$args 2>@1} output]} {
        error "moot [join $args] failed: $output"
    }
    return $output
}

# Read a model table into a dict keyed by corner,figure of dicts of its columns.
proc read_table {path} {
    set lines [split [string trim [read_file $path]] \n]
    set header [split [lindex $lines 0] ,]
    if {$header ne {corner vdd_v temp_c figure predicted simulated unit ratio extracted extracted_at note}} {
        error "$path has the columns $header"
    }
    set table {}
    foreach line [lrange $lines 1 end] {
        if {![regexp {^([^,]*),([^,]*),([^,]*),([^,]*),([^,]*),([^,]*),([^,]*),([^,]*),([^,]*),"([^"]*)","([^"]*)"$} \
            $line -> corner vdd temp figure predicted simulated unit ratio extracted at note]} {
            error "$path: a line does not read: $line"
        }
        dict set table $corner,$figure [dict create predicted $predicted simulated $simulated \
            unit $unit ratio $ratio extracted $extracted extracted_at $at note $note]
    }
    return $table
}

# Judge one corner: hold SNM and PSNM of the model within 30 % of ngspice
# (0.77 to 1.3), which a factor of 2 in either fails.
proc within_30_percent {table corner} {
    set misses {}
    foreach figure {hold_snm psnm} {
        set row [dict get $table $corner,$figure]
        if {[dict get $row predicted] eq ""} {
            lappend misses "$figure: [dict get $row note], ngspice [dict get $row simulated] mV"
            continue
        }
        set ratio [expr {[dict get $row predicted] / [dict get $row simulated]}]
        puts [format "compare: %s %s model %.1f mV, ngspice %.1f mV, ratio %.3f" $corner $figure \
            [dict get $row predicted] [dict get $row simulated] $ratio]
        if {$ratio < 0.77 || $ratio > 1.3} {
            lappend misses [format "%s ratio %.3f" $figure $ratio]
        }
    }
    expr {[llength $misses] ? [join $misses "; "] : "ok"}
}

set outputs {}

test compare-1.1 {moot kit fitted every device at every process and temperature of both kits} -body {
    set counts {}
    foreach kit {sky130 ihp-sg13g2} {
        set path [file join $root build kit $kit params.tcl]
        if {![file exists $path]} {
            error "$path is missing: run make kit"
        }
        lappend counts [dict size [dict get [moot::params::read_file $path] fits]]
    }
    return $counts
} -result {45 45}

# The fit against a second simulation.
# A separate ngspice operating point of the SKY130 pull-down and pull-up at tt, 27 C,
# at an overdrive of 0.3 V and a drain voltage of 0.5 V, which is not the fit's 0.9 V,
# must match the fitted square law within 10 %. A factor of 2 in beta, or lambda of the
# wrong sign (a 39 % swing here), breaks it.

test compare-1.2 {the fitted square law meets a separate ngspice operating point within 10 %} -body {
    set kit [moot::kits::get sky130]
    set params [moot::params::read_file [file join $root build kit sky130 params.tcl]]
    set folder [file join [temporaryDirectory] compare_point]
    set lines [list "Operating point of the pull-down and pull-up" {*}[moot::kits::model_lines $kit tt] ".temp 27" \
        "vsupply s 0 1.8" "vdn dn 0 0.5" "vdp dp 0 1.3"]
    set expected {}
    foreach role {pulldown pullup} {
        set fit [moot::params::lookup $params $role tt 27]
        set device [dict get $params devices $role]
        set gate [expr {[dict get $fit vth] + 0.3}]
        dict set expected $role [moot::model::current $fit $gate 0.5]
        if {$role eq "pulldown"} {
            lappend lines "vgn gn 0 $gate" "vmn dn dn_device 0" \
                [moot::kits::instance $kit m_$role [dict get $kit nfet] dn_device gn 0 0 [dict get $device w] [dict get $device l]]
        } else {
            lappend lines "vgp gp 0 [expr {1.8 - $gate}]" "vmp dp_device dp 0" \
                [moot::kits::instance $kit m_$role [dict get $kit pfet] dp_device gp s s [dict get $device w] [dict get $device l]]
        }
    }
    lappend lines ".control" "op" "print i(vmn) i(vmp)" ".endc" ".end"
    moot::spice::run_all $kit [list [list $folder point [join $lines \n]]] 1
    set log [read_file [file join $folder point.log]]
    set misses {}
    foreach role {pulldown pullup} meter {vmn vmp} {
        if {![regexp -line "^i\\($meter\\) = (\\S+)" $log -> simulated]} {
            error "ngspice printed no current of $meter"
        }
        set model [dict get $expected $role]
        puts [format "compare: %s at 0.3 V overdrive and 0.5 V drain, square law %.2f uA, ngspice %.2f uA" \
            $role [expr {$model * 1e6}] [expr {abs($simulated) * 1e6}]]
        if {abs($model / abs($simulated) - 1) > 0.10} {
            lappend misses "$role off by [format %.1f [expr {100 * ($model / abs($simulated) - 1)}]] %"
        }
    }
    file delete -force $folder
    expr {[llength $misses] ? [join $misses "; "] : "ok"}
} -result ok

test compare-1.3 {moot model runs at every corner of both kits, with the start-up predictions at three} -body {
    dict set outputs sky130 [moot model --kit sky130 --report $report]
    dict set outputs ihp-sg13g2 [moot model --kit ihp-sg13g2]
    set counts {}
    foreach kit {sky130 ihp-sg13g2} {
        lappend counts [dict size [read_table [file join $root build model $kit table.csv]]]
    }
    return $counts
} -result {75 75}

foreach kit {sky130 ihp-sg13g2} {
    foreach corner {tt ss_cold ff_hot sf_hot fs_hot} {
        test compare-2.$kit.$corner "$kit $corner: hold SNM and PSNM of the model within 30 % of ngspice" -body {
            within_30_percent [read_table [file join $root build model $kit table.csv]] $corner
        } -result ok
    }
}

test compare-3.1 {the extracted column holds the report's hold SNM rows at their corners only} -body {
    set table [read_table [file join $root build model sky130 table.csv]]
    set columns {}
    foreach corner {tt ss_cold fs_hot} {
        set row [dict get $table $corner,hold_snm]
        lappend columns $corner [dict get $row extracted] [dict get $row extracted_at]
    }
    lappend columns psnm [dict get $table tt,psnm extracted]
} -result {tt 600.5 {hold_snm, tt temp=125 vdd=1.62 sample 3} ss_cold {} {} fs_hot 480.5 {hold_snm_skewed, fs_hot vdd=1.62 sample 7} psnm {}}

test compare-3.2 {moot model prints the run time of the model against ngspice} -body {
    set misses {}
    dict for {kit output} $outputs {
        if {![regexp {run time: model ([0-9.]+) s, ngspice butterfly ([0-9.]+) s, ngspice over model ([0-9]+)} $output -> model ngspice ratio]} {
            lappend misses "$kit printed no run time"
        } else {
            puts "compare: $kit model $model s, ngspice $ngspice s"
        }
    }
    expr {[llength $misses] ? [join $misses "; "] : "ok"}
} -result ok

cleanupTests
