# Mismatch measurement tests

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] files.tcl]

# The tables of make kit must exist: build/kit/KIT/pelgrom.csv for both kits.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root moot]
package require moot

# Run a script and return the message of its error and its code, or "no error".
proc error_of {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [list [lrange [dict get $options -errorcode] 0 1] $message]
    }
    return "no error"
}

# Read a pelgrom.csv into a dict keyed by device,w,l of dicts of its columns.
proc read_pelgrom {kit} {
    global root
    set path [file join $root build kit $kit pelgrom.csv]
    if {![file exists $path]} {
        error "$path is missing: run make kit"
    }
    set lines [split [string trim [read_file $path]] \n]
    if {[lindex $lines 0] ne "device,w_um,l_um,samples,sigma_dvth_mv,sigma_dbeta_pct,avt_mv_um"} {
        error "$path has the header [lindex $lines 0]"
    }
    set table {}
    foreach line [lrange $lines 1 end] {
        lassign [split $line ,] device w l samples dvth dbeta avt
        dict set table $device,$w,$l [dict create samples $samples dvth $dvth dbeta $dbeta avt $avt]
    }
    return $table
}

# The kits' own mismatch parameters by hand.
# SKY130 (libs.tech/combined/continuous): the nfet_01v8 threshold varies by
# sw_mm_vth0 = 3.356 mV / sqrt(W L), times the geometry factors of its delvto,
# (0.064 / L + 0.992) (0.245 / W + 0.965) (0.056 / (W L) + 0.999). At 0.42 x 0.15 um that
# is 13.37 mV x 1.4187 x 1.5483 x 1.8879 = 55.45 mV a device, 78.42 mV a pair. The
# pfet_01v8 varies by 5.856 mV / sqrt(W L) alone: 23.33 mV a device, 33.00 mV a pair.
# SG13G2 (cornerMOSlv.lib, mos_tt_mismatch): delvto varies by 3.9 mV / sqrt(W L) for
# the nmos and 2.2 mV / sqrt(W L) for the pmos; at 0.30 x 0.13 um the pairs differ by
# 27.93 mV and 15.75 mV. SG13G2 also varies W, L and mobility, which the pair figure
# includes and this hand figure leaves out.

foreach {case kit key hand} {
    1.1 sky130 nfet,0.42,0.15 78.42
    1.2 sky130 pfet,0.42,0.15 33.00
    1.3 ihp-sg13g2 nfet,0.3,0.13 27.93
    1.4 ihp-sg13g2 pfet,0.3,0.13 15.75
} {
    test pelgrom-$case "$kit $key: the pair sigma of the Monte Carlo is within 20 % of the kit's parameters" -body {
        set row [dict get [read_pelgrom $kit] $key]
        puts [format "pelgrom: %s %s measured %.2f mV over %d pairs, by hand %.2f mV" \
            $kit $key [dict get $row dvth] [dict get $row samples] $hand]
        expr {abs([dict get $row dvth] / $hand - 1) <= 0.20 && [dict get $row samples] >= 200}
    } -result 1
}

test pelgrom-1.5 {every drawn size has four grid points around it in the table} -body {
    set counts {}
    foreach kit {sky130 ihp-sg13g2} {
        lappend counts [dict size [read_pelgrom $kit]]
    }
    return $counts
} -result {18 14}

# Picks, fits and limits.

test pelgrom-2.1 {the larger sigma is picked in either order} -body {
    list [moot::pelgrom::larger {pulldown 0.08 pullup 0.03}] [moot::pelgrom::larger {pullup 0.03 pulldown 0.08}]
} -result {{pulldown 0.08} {pulldown 0.08}}

test pelgrom-2.2 {the geometry fit gives back the form of points that lie on it} -body {
    set coefficients {0.005 -0.0002 0.0003 0.001}
    set points {}
    foreach {w l} {0.42 0.15 0.84 0.15 0.42 0.3 0.84 0.3 1.68 0.6 1.68 0.15} {
        lappend points [list $w $l [moot::pelgrom::form $coefficients $w $l]]
    }
    lassign [moot::pelgrom::fit $points] fitted residuals
    list [lmap c $fitted {format %.6f $c}] [expr {[tcl::mathfunc::max {*}$residuals] < 1e-9}]
} -result {{0.005000 -0.000200 0.000300 0.001000} 1}

test pelgrom-2.3 {a residual just past 20 % fails} -body {
    error_of {moot::pelgrom::check_fit nfet {0.05 0.201 0.02}}
} -result {{MOOT RUN} {the geometry form misses the nfet mismatch by 20.1 % at one grid point, over the 20 % limit}}

test pelgrom-2.4 {a residual just under 20 % passes} -body {
    moot::pelgrom::check_fit nfet {0.199 0.05}
} -result 0.199

test pelgrom-2.5 {a fit with no more points than terms fails} -body {
    lindex [error_of {moot::pelgrom::fit {{0.42 0.15 0.08} {0.84 0.15 0.04} {0.42 0.3 0.04} {0.84 0.3 0.02}}}] 1
} -result {the geometry fit needs more than 4 grid points, not 4}

test pelgrom-2.6 {the grid holds each drawn size with four points around it} -body {
    moot::pelgrom::grid {pullup {type pfet w 0.42 l 0.15}}
} -result {pfet {{0.42 0.15} {0.42 0.3} {0.42 0.6} {0.84 0.15} {0.84 0.3} {1.68 0.15} {1.68 0.6}}}

test pelgrom-2.7 {fewer than 200 samples a point fail} -body {
    lindex [error_of {moot::pelgrom::run [moot::kits::get sky130] {} [temporaryDirectory] 199 1 test}] 0
} -result {MOOT INPUT}

# No mismatch.
# The test writes the deck of one SG13G2 grid point with the section without mismatch
# in a copy; every pair then matches, which must fail.

test pelgrom-3.1 {pairs without threshold mismatch fail} -body {
    set kit [moot::kits::get ihp-sg13g2]
    set folder [file join [temporaryDirectory] pelgrom_no_mismatch]
    set deck [moot::pelgrom::deck $kit nfet 0.3 0.13 200 1 1.2]
    set deck [string map [list " mos_tt_mismatch" " mos_tt"] $deck]
    moot::spice::run_all $kit [list [list $folder pairs $deck]] 1
    set values [moot::pelgrom::measure $folder 0.3 0.13 200]
    file delete -force $folder
    error_of {moot::pelgrom::check_mismatch nfet 0.3 0.13 [dict get $values sigma_dvth]}
} -match glob -result {{MOOT RUN} {the nfet pair at 0.3 x 0.13 um shows no threshold mismatch*}}

# Missing and garbled sweeps.

test pelgrom-4.1 {a missing sweep fails} -setup {
    set folder [makeDirectory pelgrom_missing]
} -body {
    lindex [error_of {moot::pelgrom::measure $folder 0.42 0.15 200}] 0
} -cleanup {
    removeDirectory pelgrom_missing
} -result {MOOT RUN}

test pelgrom-4.2 {a device that never reaches the threshold current fails} -setup {
    set folder [makeDirectory pelgrom_weak]
    set lines {}
    foreach gate {0.0 0.01 0.02} {
        lappend lines "$gate 1e-12 1e-12"
    }
    makeFile "[join $lines \n]\n" sweep_0.txt $folder
} -body {
    error_of {moot::pelgrom::measure $folder 0.42 0.15 1}
} -cleanup {
    removeDirectory pelgrom_weak
} -match glob -result {{MOOT RUN} {device 0 of * never reaches 2.8e-07 A}}

test pelgrom-4.3 {a garbled sweep line fails} -setup {
    set folder [makeDirectory pelgrom_garbled]
    makeFile "0.0 1e-12 1e-12\n0.01 1e-12\n" sweep_0.txt $folder
} -body {
    lindex [error_of {moot::pelgrom::measure $folder 0.42 0.15 1}] 0
} -cleanup {
    removeDirectory pelgrom_garbled
} -result {MOOT RUN}

cleanupTests
