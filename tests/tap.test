# Tap row connectivity

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] files.tcl]

# Stand in for signoff's lvs of puf_tap, which refuses a cell without devices:
# extract a row of tap, bitcell and tap and check each body's net.
namespace eval tap {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable build [file join $root build sky130]
}

proc tap::extract_row {{build ""}} {
    variable root
    if {$build eq ""} {set build $tap::build}
    set out [makeDirectory tap_row_out]
    file delete {*}[glob -nocomplain -directory $out *]
    set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    foreach cell {puf_tap puf_cell} {
        if {![file exists [file join $build mag $cell.mag]]} {
            error "no Magic view of $cell: run make first"
        }
    }
    puts "  extracting tap, bitcell and tap with Magic"
    exec env BUILD=$build OUT=$out magic -dnull -noconsole -rcfile $magicrc \
        [file join $root tests cases tap_row row.tcl] >& [file join $out magic.txt]
    set netlist [file join $out tap_row_flat.spice]
    if {![file exists $netlist]} {
        error "Magic wrote no row netlist"
    }
    return [read_file $netlist]
}

# Read each transistor as model and its four nets.
proc tap::devices {text} {
    set result {}
    foreach line [split [string map {"\n+" " "} $text] \n] {
        if {[regexp {^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> drain gate source body model]} {
            lappend result [list $model $drain $gate $source $body]
        }
    }
    return $result
}

set tap::row_devices [tap::devices [tap::extract_row]]

# Name the net of every p body.
proc tap::p_body_nets {devices} {
    set nets {}
    foreach device $devices {
        lassign $device model drain gate source body
        if {[string match *pfet* $model]} {lappend nets $body}
    }
    return [lsort -unique $nets]
}

test tap-1 {the row holds the six bitcell devices and nothing else} -body {
    llength $tap::row_devices
} -result 6

test tap-2 {every p body and pull-up source is on the tap VDD} -body {
    set nets {}
    foreach device $tap::row_devices {
        lassign $device model drain gate source body
        if {[string match *pfet* $model]} {
            lappend nets $body
            if {![string match *Q* $source]} {lappend nets $source} else {lappend nets $drain}
        }
    }
    lsort -unique $nets
} -match regexp -result {^\S*puf_tap_\d\.VDD$}

test tap-3 {every n body is on the tap's VSS, apart from VDD} -body {
    set nets {}
    foreach device $tap::row_devices {
        lassign $device model drain gate source body
        if {[string match *nfet* $model]} {lappend nets $body}
    }
    lsort -unique $nets
} -match regexp -result {^\S*puf_tap_\d\.VSS$}

test tap-4 {the row check fails without the tap's Magic view} -body {
    set code [catch {tap::extract_row [makeDirectory no_build]} message]
    list $code $message
} -result {1 {no Magic view of puf_tap: run make first}}

test tap-5 {a tap without its n contact leaves the p bodies on a floating well} -body {
    set damaged [makeDirectory broken_build]
    file mkdir [file join $damaged mag]
    file copy -force [file join $tap::build mag puf_cell.mag] [file join $damaged mag]
    set text [read_file [file join $tap::build mag puf_tap.mag]]
    regsub {<< nsubdiffcont >>\n(rect[^\n]*\n)+} $text {} text
    write_file [file join $damaged mag puf_tap.mag] $text
    tap::p_body_nets [tap::devices [tap::extract_row $damaged]]
} -match regexp -result {^w_\S+#$}

removeDirectory tap_row_out
removeDirectory no_build
removeDirectory broken_build
cleanupTests
