# Power-up cost of the 8x8 tile

# Times one power-up of the schematic 8x8 tile of each kit on one ngspice thread, with
# mismatch from a fixed seed and the step control of moot::step, at tt, ss_cold and ff_hot:
#   noiseless  the ramp of the powerup bench to 80 % of the corner supply, every storage
#              node written, as powerup_check runs it
#   noisy      a noise source from bin/moot noise on both storage nodes of every cell,
#              the ramp stopped where the noiseless run had every cell resolved
# and prints the seconds, the time points and the milliseconds per point. Given the
# extracted SKY130 tile, such as build/signoff/puf_sky130/netlists/puf_tile8.spice after
# a signoff run, it times that too with the same models, and the README's budget scales
# the schematic figures of both kits by the ratio. The SG13G2 tile is not built yet, so
# its schematic tile is assembled here from the bitcell netlist, with the SKY130 tile's
# placement of cells. Needs make netlists and make noise.
# Usage: tclsh benches/budget.tcl ?folder? ?extracted-tile?   (default folder build/budget)

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require moot
source [file join $root moot tile.tcl]

set folder [file normalize [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build budget]}]]
set extracted [expr {$argc > 1 ? [file normalize [lindex $argv 1]] : ""}]
set corners {tt ss_cold ff_hot}

proc fail {reason} {
    puts stderr "budget: $reason"
    exit 1
}

# Read a file whole, failing when it is missing.
proc slurp {path} {
    if {![file readable $path]} {
        fail "$path is missing: run make netlists noise first"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Write the tile netlist of one kit: the SKY130 tile as built, the SG13G2 one from its
# bitcell with the same cell instances and no taps, which hold no device.
proc tile_netlist {kit_name path} {
    global root
    set sky130 [slurp [file join $root build sky130 netlist puf_tile8.spice]]
    if {$kit_name eq "sky130"} {
        set text $sky130
    } else {
        set lines {}
        foreach line [split $sky130 \n] {
            if {[string match ".subckt puf_tap*" $line]} {
                break
            }
            if {![string match "xtap*" $line]} {
                lappend lines $line
            }
        }
        set text "[join $lines \n]\n[slurp [file join $root build sg13g2 netlist puf_cell.spice]]"
    }
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# Write one deck: the tile, its ports held as in the powerup bench, a ramp to stop.
proc deck {kit corner netlist stop noise} {
    set vdd [dict get $corner vdd]
    set ports {}
    foreach name {bl blb} {
        for {set c 0} {$c < 8} {incr c} {
            lappend ports VDD
        }
    }
    for {set r 0} {$r < 8} {incr r} {
        lappend ports VSS
    }
    set nodes {}
    for {set r 0} {$r < 8} {incr r} {
        for {set c 0} {$c < 8} {incr c} {
            lappend nodes "v(xdut.x${r}_${c}_q)" "v(xdut.x${r}_${c}_qb)"
        }
    }
    set monitored {}
    for {set r 0} {$r < 8} {incr r} {
        for {set c 0} {$c < 8} {incr c} {
            lappend monitored [list ${r}_$c xdut.x${r}_${c}_q xdut.x${r}_${c}_qb]
        }
    }
    set lines [list "Tile power-up cost, [dict get $kit name] [dict get $corner name]"]
    lappend lines {*}[moot::kits::model_lines $kit [dict get $corner process] 1] \
        ".include \"$netlist\"" ".option seed=1" ".temp [dict get $corner temp]" \
        [moot::step::option_line] {*}[moot::step::monitor_lines $monitored] \
        "xdut [join $ports] VDD VSS puf_tile8" "vss VSS 0 0" \
        "vsupply VDD 0 pwl(0 0 [format %g [expr {10e-6 * $stop / $vdd}]] [format %g $stop])"
    if {$noise ne ""} {
        lappend lines ".include \"$noise\""
        set names {}
        for {set r 0} {$r < 8} {incr r} {
            for {set c 0} {$c < 8} {incr c} {
                lappend lines "xnoise${r}_$c xdut.x${r}_${c}_q xdut.x${r}_${c}_qb VDD VSS unit_q${r}_$c unit_qb${r}_$c puf_noise"
                lappend names q${r}_$c qb${r}_$c
            }
        }
        set step [dict get [moot::noise::read_window [file dirname $noise]] step]
        lappend lines {*}[moot::noise::unit_sources $names 1 $step [list [list [expr {10e-6 * $stop / $vdd}] $step]]]
    }
    lappend lines ".control" "set wr_singlescale" \
        [moot::step::tran_line 1n [format %g [expr {10e-6 * $stop / $vdd}]]] \
        "wrdata nodes.txt v(VDD) [join $nodes]" ".endc" ".end"
    return "[join $lines \n]\n"
}

# Run one deck in its own folder and return its seconds and time points.
proc run {kit path text} {
    file mkdir $path
    set channel [open [file join $path deck.sp] w]
    puts -nonewline $channel $text
    close $channel
    set channel [open [file join $path .spiceinit] w]
    puts $channel [join [moot::kits::spiceinit_lines $kit] \n]
    close $channel
    set start [clock milliseconds]
    if {[catch {exec sh -c {cd "$1" && ngspice -b deck.sp > deck.log 2>&1} sh $path} message]} {
        fail "ngspice failed in $path: $message"
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set table [moot::tile::read_table [file join $path nodes.txt] 130]
    return [list $seconds $table]
}

# Find the supply at which every cell has resolved, failing when one never does.
proc resolved_supply {table} {
    set done [dict create]
    foreach line $table {
        set supply [lindex $line 1]
        for {set i 0} {$i < 64} {incr i} {
            if {![dict exists $done $i] && $supply > 0.05
                && abs([lindex $line [expr {2 + 2 * $i}]] - [lindex $line [expr {3 + 2 * $i}]]) >= 0.9 * $supply} {
                dict set done $i $supply
            }
        }
        if {[dict size $done] == 64} {
            return $supply
        }
    }
    fail "[expr {64 - [dict size $done]}] cells never resolve"
}

puts [format "%-11s %-10s %-8s %-9s %8s %7s %7s %9s" kit view corner run stop_V seconds points ms/point]
set runs {sky130 schematic ihp-sg13g2 schematic}
if {$extracted ne ""} {
    slurp $extracted
    lappend runs sky130 extracted
}
foreach {kit_name view} $runs {
    set kit [moot::kits::get $kit_name]
    set base [file join $folder $kit_name $view]
    file mkdir $base
    if {$view eq "extracted"} {
        set netlist $extracted
    } else {
        set netlist [file join $base puf_tile8.spice]
        tile_netlist $kit_name $netlist
    }
    foreach corner_name $corners {
        set corner [moot::kits::corner $kit $corner_name]
        set vdd [dict get $corner vdd]
        set noise [file join $root build noise $kit_name $corner_name noise.spice]
        slurp $noise

        # Time the noiseless ramp, then the noisy one to its resolve supply.
        set stop [expr {0.8 * $vdd}]
        lassign [run $kit [file join $base $corner_name noiseless] [deck $kit $corner $netlist $stop ""]] seconds table
        puts [format "%-11s %-10s %-8s %-9s %8.3f %7.1f %7d %9.2f" $kit_name $view $corner_name noiseless $stop \
            $seconds [llength $table] [expr {1000.0 * $seconds / [llength $table]}]]
        set stop [resolved_supply $table]
        lassign [run $kit [file join $base $corner_name noisy] [deck $kit $corner $netlist $stop $noise]] seconds table
        puts [format "%-11s %-10s %-8s %-9s %8.3f %7.1f %7d %9.2f" $kit_name $view $corner_name noisy $stop \
            $seconds [llength $table] [expr {1000.0 * $seconds / [llength $table]}]]
    }
}
