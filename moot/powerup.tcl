# Single-cell power-ups

# A power-up ramps VDD from 0 at a fixed slope, the ramp time for the full corner
# supply, with WL at VSS and both bit lines on VDD. Each power-up is a fresh tran after
# reset, from the operating point at VDD = 0, with the step control of moot::step. A
# planted offset is a DC source in series with the gate of the Q-side pull-down, in a
# copy of the cell that the bench alone uses: a positive offset lowers that gate and
# favours a one (Q high).

namespace eval moot::powerup {
    variable start_limit 1e-4
    variable boltzmann_over_charge 8.617333262e-5
}

# Copy puf_cell of a schematic netlist as puf_cell_offset, with the offset source
# voffset in series with the gate of the Q-side pull-down and voffset_pullup in series
# with the gate of the Q-side pull-up. Both gates are QB, and each source lowers its
# gate by its parameter, offset or offset_pullup, so a positive value of either
# favours a one.
proc moot::powerup::offset_cell {kit netlist_path} {
    set text [regsub -all {\n\+} [moot::read_text $netlist_path "schematic netlist"] " "]
    set inside 0
    set body {}
    set found {pulldown 0 pullup 0}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt" && [lindex $words 1] eq "puf_cell"} {
            set inside 1
            lappend body ".subckt puf_cell_offset [join [lrange $words 2 end]] offset=0 offset_pullup=0"
            continue
        }
        if {!$inside} continue
        if {$keyword eq ".ends"} {
            lappend body "voffset QB QB_gate dc {offset}" "voffset_pullup QB QB_pullup_gate dc {offset_pullup}" ".ends"
            set inside 0
            break
        }
        if {[string match {[xm]*} $keyword]} {
            lassign $words name drain gate source body_net model
            if {[string toupper $gate] eq "QB" && [string toupper $drain] eq "Q"} {
                if {$model eq [dict get $kit nfet]} {
                    lset words 2 QB_gate
                    dict incr found pulldown
                } elseif {$model eq [dict get $kit pfet]} {
                    lset words 2 QB_pullup_gate
                    dict incr found pullup
                }
            }
            lappend body [join $words]
        } elseif {[string index $keyword 0] ne "*"} {
            lappend body $line
        }
    }
    dict for {role count} $found {
        if {$count != 1} {
            moot::input_error "$netlist_path: puf_cell has $count ${role}s from Q gated by QB, not 1"
        }
    }
    join $body \n
}

# Write a deck of repeated single-cell power-ups. Each power-up k writes powerup_k.txt
# with time, V(VDD), V(Q) and V(QB). noise holds extra lines, such as noise sources,
# scale the step scale of moot::step, 0.5 for the halving proof, and largest, when
# given, a fixed largest step in place of moot::step's, as moot regen's fine run takes.
proc moot::powerup::deck {kit process temp vdd netlist args} {
    set options [dict merge {ramp 10e-6 offset 0.0 offset_pullup 0.0 repeats 1 noise {} stop {} scale 1 largest {}} $args]
    dict with options {}
    if {$stop eq ""} {
        set stop $vdd
    }
    set end [expr {$ramp * $stop / $vdd}]
    set lines [list "Single-cell power-up, [dict get $kit name], $process, $temp C, $vdd V, offset $offset V"]
    lappend lines {*}[moot::kits::model_lines $kit $process] ".include \"$netlist\"" \
        [offset_cell $kit $netlist] ".temp $temp" \
        "* Step across the snap by the cell's monitor (moot::step)." \
        [moot::step::option_line $scale] \
        "* Ramp the supply at its slope for the full supply in [format %g $ramp] s." \
        "vsupply VDD 0 pwl(0 0 [format %g $ramp] $vdd)" \
        "xdut VDD VDD 0 Q QB VDD 0 puf_cell_offset offset=$offset offset_pullup=$offset_pullup" \
        {*}[moot::step::monitor_lines {{dut Q QB}}] \
        {*}$noise ".control" "set wr_singlescale"
    set tran [moot::step::tran_line [format %g [dict get [moot::step::settings $scale] largest]] [format %g $end] $scale]
    if {$largest ne ""} {
        set tran "tran [format %g $largest] [format %g $end] 0 [format %g $largest]"
    }
    for {set k 1} {$k <= $repeats} {incr k} {
        lappend lines "reset" $tran \
            "wrdata powerup_$k.txt v(VDD) v(Q) v(QB)"
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# Read one power-up output: a list of {time vdd q qb}.
proc moot::powerup::read_run {path} {
    moot::spice::read_table $path 4
}

# Check the ramp start of one power-up: the largest |V(Q)|, |V(QB)| at time 0 must not
# exceed 0.1 mV, since charge left from an earlier power-up would repeat its state.
proc moot::powerup::check_start {name rows} {
    variable start_limit
    lassign [lindex $rows 0] time vdd q qb
    if {$time != 0} {
        moot::run_error "$name does not start at time 0 but at $time s"
    }
    set largest [expr {max(abs($q), abs($qb))}]
    moot::progress powerup [format "%s: largest |V(Q)|, |V(QB)| at the ramp start %.4g mV" $name [expr {1000 * $largest}]]
    if {$largest > $start_limit} {
        moot::run_error [format "%s starts with %.4g mV on a storage node, above the %.2g mV limit: charge is left from an earlier power-up" \
            $name [expr {1000 * $largest}] [expr {1000 * $start_limit}]]
    }
    return $largest
}

# Check the steps of one power-up against moot::step: no step may grow the cell's
# difference by more than half its local e-folding time. Returns the largest growth.
proc moot::powerup::check_steps {name rows} {
    if {[catch {moot::step::check [moot::step::growth $rows] $name} growth]} {
        moot::run_error $growth
    }
    moot::progress powerup [format "%s: largest step growth %.3f" $name $growth]
    return $growth
}

# Thermal voltage at a temperature in C.
proc moot::powerup::thermal_voltage {temp} {
    variable boltzmann_over_charge
    expr {$boltzmann_over_charge * ($temp + 273.15)}
}

# Find the decision and resolve supplies of one power-up: the supply where
# |V(Q) - V(QB)| first exceeds 4 UT, and where it first exceeds 90 % of the supply from
# the decision on.
# Returns a dict of decision, resolve (volts, {} where never reached) and state (1 for Q high).
proc moot::powerup::window {rows temp} {
    set threshold [expr {4 * [thermal_voltage $temp]}]
    set decision ""
    set resolve ""
    foreach row $rows {
        lassign $row time vdd q qb
        set difference [expr {abs($q - $qb)}]
        if {$decision eq "" && $difference > $threshold} {
            set decision $vdd
        }
        if {$decision ne "" && $resolve eq "" && $difference > 0.9 * $vdd} {
            set resolve $vdd
        }
    }
    lassign [lindex $rows end] time vdd q qb
    dict create decision $decision resolve $resolve state [expr {$q > $qb ? 1 : 0}]
}
