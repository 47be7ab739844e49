# Storage-node noise sizing

# moot noise sizes the thermal noise sources of the power-up benches for one corner
# (the plan's Noise section, findings 1, 9 and 10 of its design review):
#   1. a noiseless single-cell power-up with a planted offset gives the decision supply,
#      where |V(Q) - V(QB)| first exceeds 4 UT, and the resolve supply;
#   2. at every 50 mV from 0.1 V below the decision supply to 0.1 V above the resolve
#      supply, carried down to 50 mV, and at the corner supply, each inverter is held
#      at its trip point by a DC source on its input and .noise finds the current
#      noise density S at its output,
#      referred to a current source on that node; S is the white floor, the least density
#      up to 1 / (2 NT) for NT = 10 ns, below which the devices' flicker noise rises;
#   3. NT is the largest step that keeps 1 / (2 NT) ten times above the output node's
#      bandwidth at the decision supply, and at most 10 ns for the 10 us ramp;
#   4. the envelope interpolates ln S between grid points, and the sources' rms is
#      sqrt(S / (2 NT)) for a one-sided density S, on unit noise drawn every NT.
# Below the grid, under 50 mV, S holds its first value, since the held inverter's
# density levels off there; above it S holds its last value.
# At another ramp, such as the trend's 100 us, the power-up of step 1 runs at that ramp
# and the cap of step 3 scales with it (doc/noise.md, The trend's 100 us ramp).

namespace eval moot::noise {
    variable grid_step 0.05
    variable margin 0.1
    variable lowest_supply 0.05
    variable longest_step 10e-9
    variable reference_ramp 10e-6
    variable band_factor 10.0
    variable points_per_decade 20
    variable lowest_frequency 1.0
    variable highest_frequency 1e10
}

# Grid of supplies: from decision - 0.1 V every 50 mV to resolve + 0.1 V, and the corner
# supply, carried down in the same steps to the lowest point above 50 mV. The state is
# chosen where the cell's differential loop gain passes one, far below the decision
# supply (doc/noise.md), so the noise there must come from .noise too.
proc moot::noise::grid {decision resolve vdd} {
    variable grid_step
    variable margin
    variable lowest_supply
    set supplies {}
    set first [expr {$decision - $margin}]
    while {$first - $grid_step >= $lowest_supply - 1e-9} {
        set first [expr {$first - $grid_step}]
    }
    set first [expr {max($first, $lowest_supply)}]
    set last [expr {min($vdd, $resolve + $margin)}]
    for {set k 0} {$first + $k * $grid_step <= $last + 1e-9} {incr k} {
        lappend supplies [format %.4f [expr {$first + $k * $grid_step}]]
    }
    foreach supply [list $last $vdd] {
        if {[format %.4f $supply] > [lindex $supplies end]} {
            lappend supplies [format %.4f $supply]
        }
    }
    return $supplies
}

# Write the .noise deck of one corner: at each supply, hold inverter 1 (input Q, output
# QB) and inverter 2 (input QB, output Q) at the trip point that a cell with Q tied to
# QB settles at, and find the density referred to a current source on the output.
proc moot::noise::deck {kit process temp netlist supplies} {
    variable points_per_decade
    variable lowest_frequency
    variable highest_frequency
    set lines [list "Storage-node noise of held inverters, [dict get $kit name], $process, $temp C"]
    lappend lines {*}[moot::kits::model_lines $kit $process] ".include \"$netlist\"" ".temp $temp" \
        "vsupply VDD 0 [lindex $supplies 0]" \
        "* The cell with Q tied to QB settles at the trip point of its equal inverters." \
        "xtrip VDD VDD 0 T T VDD 0 puf_cell" \
        "xone VDD VDD 0 Q1 QB1 VDD 0 puf_cell" "vin1 Q1 0 0" "iout1 0 QB1 dc 0 ac 1" \
        "xtwo VDD VDD 0 Q2 QB2 VDD 0 puf_cell" "vin2 QB2 0 0" "iout2 0 Q2 dc 0 ac 1" \
        ".control" "set wr_singlescale"
    set index 0
    foreach supply $supplies {
        incr index
        lappend lines "alter vsupply dc = $supply" "op" "let trip = v(t)" "set trip_value = \"\$&trip\"" \
            "echo \"trip_$index = \$trip_value\"" \
            "alter vin1 dc = \$trip_value" "alter vin2 dc = \$trip_value"
        foreach inverter {1 2} output {QB1 Q2} {
            lappend lines "noise v($output) iout$inverter dec $points_per_decade $lowest_frequency $highest_frequency" \
                "setplot previous" "wrdata noise_${index}_$inverter.txt inoise_spectrum onoise_spectrum"
        }
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# Read one noise spectrum: a list of {frequency input_density_a2_hz output_density_v2_hz}.
proc moot::noise::read_spectrum {path} {
    set rows {}
    foreach row [moot::spice::read_table $path 3] {
        lassign $row frequency input output
        lappend rows [list $frequency [expr {$input * $input}] [expr {$output * $output}]]
    }
    return $rows
}

# The white floor of a spectrum up to a frequency: the least input-referred density.
proc moot::noise::floor {spectrum top} {
    set least ""
    foreach row $spectrum {
        lassign $row frequency input
        if {$frequency > $top * (1 + 1e-9)} break
        if {$least eq "" || $input < $least} {
            set least $input
        }
    }
    if {$least eq "" || $least <= 0} {
        moot::run_error "a noise spectrum has no positive density below [format %g $top] Hz"
    }
    return $least
}

# Bandwidth of the output node: where |Z| = onoise / inoise falls to 1 / sqrt 2 of its
# value at the lowest frequency.
proc moot::noise::bandwidth {spectrum} {
    lassign [lindex $spectrum 0] - input output
    set low [expr {sqrt($output / $input)}]
    set previous ""
    foreach row $spectrum {
        lassign $row frequency input output
        set impedance [expr {sqrt($output / $input)}]
        if {$impedance < $low / sqrt(2.0)} {
            if {$previous eq ""} {
                return $frequency
            }
            lassign $previous f0 z0
            set target [expr {$low / sqrt(2.0)}]
            return [expr {exp(log($f0) + (log($frequency) - log($f0)) * (log($z0) - log($target)) / (log($z0) - log($impedance)))}]
        }
        set previous [list $frequency $impedance]
    }
    moot::run_error [format "the output node's bandwidth lies above %g Hz" [lindex $spectrum end 0]]
}

# The larger of two densities, naming which inverter gave it: {inverter density}.
proc moot::noise::larger {one two} {
    if {$two > $one} {
        return [list 2 $two]
    }
    list 1 $one
}

# Order two supplies by their distance from a target.
proc moot::noise::nearer {target a b} {
    set da [expr {abs($a - $target)}]
    set db [expr {abs($b - $target)}]
    expr {$da < $db ? -1 : ($da > $db ? 1 : 0)}
}

# Noise step for a bandwidth: the largest step whose band 1 / (2 NT) lies ten times
# above it, and at most 10 ns at the 10 us ramp. The cap scales with the ramp, because
# it is the bench step limit of R2.1a, set at 10 us, and a ramp k times slower passes
# the decision k times slower, where the cell's growth below its snap is about k times
# slower too (doc/step.md).
proc moot::noise::step_for {bandwidth {ramp 10e-6}} {
    variable longest_step
    variable reference_ramp
    expr {min($longest_step * $ramp / $reference_ramp, [band_step $bandwidth])}
}

# The band rule alone: the step whose band 1 / (2 NT) lies ten times above a bandwidth.
proc moot::noise::band_step {bandwidth} {
    variable band_factor
    expr {1.0 / (2.0 * $band_factor * $bandwidth)}
}

# The noise folder's name for a corner and ramp: the corner's own at 10 us, and the
# corner with the ramp in whole microseconds at another ramp, such as tt_100us.
proc moot::noise::folder_name {corner ramp} {
    variable reference_ramp
    if {![moot::is_number $ramp] || $ramp <= 0} {
        moot::input_error "--ramp '$ramp' is not a positive number of seconds"
    }
    set microseconds [expr {1e6 * $ramp}]
    if {abs($microseconds - round($microseconds)) > 1e-6 * $microseconds} {
        moot::input_error "--ramp '$ramp' is not a whole number of microseconds"
    }
    if {abs($ramp / $reference_ramp - 1) < 1e-9} {
        return $corner
    }
    return [format "%s_%dus" $corner [expr {round($microseconds)}]]
}

# The rms amplitude of a white source of one-sided density S at step NT.
proc moot::noise::amplitude {density step} {
    expr {sqrt($density / (2.0 * $step))}
}

# The pwl points of ln S against the supply, with the first value held from 0 V to the
# grid and the last value held above it.
proc moot::noise::envelope_points {envelope} {
    if {[llength $envelope] < 2} {
        moot::run_error "an envelope needs two grid points, not [llength $envelope]"
    }
    set points {}
    lassign [lindex $envelope 0] v0 s0
    if {$v0 > 0} {
        lappend points 0 [format %.6g [expr {log($s0)}]]
    }
    foreach point $envelope {
        lassign $point supply density
        lappend points $supply [format %.6g [expr {log($density)}]]
    }
    lappend points [format %.6g [expr {[lindex $envelope end 0] + 10.0}]] [format %.6g [expr {log([lindex $envelope end 1])}]]
    return $points
}

# Log interpolation of the envelope at one supply, as the B source computes it.
proc moot::noise::density_at {envelope supply} {
    set points [envelope_points $envelope]
    set pairs {}
    foreach {v y} $points {
        lappend pairs [list $v $y]
    }
    expr {exp([moot::butterfly::interpolate $pairs $supply])}
}

# Write the noise sources of one cell as the subcircuit puf_noise: a B source for each
# storage node that injects the unit noise on its port UQ or UQB, scaled by the
# envelope of the supply, into that node. A bench places it once a cell and gives every
# unit port its own table from moot::noise::unit_sources.
proc moot::noise::subcircuit {envelope step title} {
    set points [join [envelope_points $envelope] ", "]
    set lines [list "* $title" \
        "* Unit noise on UQ and UQB: moot::noise::unit_sources, drawn every [format %g $step] s." \
        ".subckt puf_noise Q QB VDD VSS UQ UQB"]
    foreach node {Q QB} {
        set name [string tolower $node]
        lappend lines "binject_$name VSS $node i = v(U$node) * sqrt(exp(pwl(v(VDD, VSS), $points)) / [format %.6g [expr {2.0 * $step}]])"
    }
    lappend lines ".ends puf_noise"
    join $lines \n
}

# Write unit white noise for each name: a B source that interpolates Gaussian draws
# from a table drawn here with a fixed seed, filtered onto node unit_NAME. The
# subcircuit of moot noise scales the unit noise for a density of 2 NT, one-sided, at
# 1 V rms and a draw every NT, which step gives. Linear interpolation keeps that density
# at the frequencies the nodes pass, a tenth of 1 / (2 NT) and below.
# ngspice's trrandom sets a breakpoint at every draw and then cuts its step to a tenth
# of NT, about 4.5 time points a draw on the tile, while a table read by a B source sets
# none. Each segment of a table starts at 0 V, so the operating point carries no noise.
#
# segments holds one {span table_step} for each power-up of the deck: a draw every
# table_step seconds up to span. A longer table step keeps the density by drawing
# sqrt(step / table_step) V rms. Power-up k reads segment k through the node
# noise_clock, which the returned lines drive from the deck's parameter draw where
# there are several. The clock counts microseconds, because a node of some 1e-5 V
# would sit below ngspice's voltage tolerance.
proc moot::noise::unit_sources {names seed step segments} {
    if {![string is double -strict $step] || $step <= 0} {
        moot::input_error "the unit noise needs a positive step, not '$step'"
    }
    if {![string is integer -strict $seed] || $seed < 1} {
        moot::input_error "the unit noise needs a whole seed of 1 or more, not '$seed'"
    }
    if {[llength $names] == 0 || [llength [lsort -unique $names]] != [llength $names]} {
        moot::input_error "the unit noise needs distinct names, not '$names'"
    }
    if {[llength $segments] == 0} {
        moot::input_error "the unit noise needs a segment for each power-up"
    }

    # Lay the segments out on the clock, one table step apart.
    set layout {}
    set start 0.0
    foreach segment $segments {
        lassign $segment span table_step
        if {[llength $segment] != 2 || ![string is double -strict $span] || $span <= 0 \
                || ![string is double -strict $table_step] || $table_step <= 0} {
            moot::input_error "a unit noise segment is {span table_step} in positive seconds, not '$segment'"
        }
        set count [expr {int(ceil($span / $table_step - 1e-9))}]
        lappend layout [list $start $count [expr {$table_step * 1e6}] [expr {sqrt($step / $table_step)}]]
        set start [expr {$start + ($count + 1) * $table_step * 1e6}]
    }
    # Pick the segment by distance: ngspice 45 reads (draw == 3) as false after
    # alterparam draw = 3, while 1, 2, 4 and 5 compare equal.
    set offsets {}
    set draw 0
    foreach entry $layout {
        incr draw
        if {[lindex $entry 0] > 0} {
            lappend offsets "(abs(draw - $draw) < 0.5) * [format %.9g [lindex $entry 0]]"
        }
    }
    set lines [list "bnoise_clock noise_clock 0 v = [join [list {time * 1e6} {*}$offsets] { + }]"]

    # Round the table's corners. Each table feeds unit_NAME through 1 MOhm and a
    # capacitor of a quarter of the shortest table step in time constant, whose corner
    # lies 1.3 times above the band 1 / (2 NT). Without it the monitors of moot::step
    # saw every corner of the table, and a tile at ff_hot ended in a step too small. The
    # capacitor's femtocoulombs stay under chgtol, so its own steps go unjudged.
    set shortest [tcl::mathfunc::min {*}[lmap segment $segments {lindex $segment 1}]]
    set filter [expr {$shortest / 4.0 / 1e6}]

    # Draw every table from one seeded stream.
    expr {srand($seed)}
    set pi [expr {acos(-1)}]
    foreach name $names {
        set points {}
        foreach entry $layout {
            lassign $entry start count table_step scale
            lappend points [format %.9g $start] 0
            for {set k 1} {$k <= $count} {incr k 2} {
                set radius [expr {$scale * sqrt(-2.0 * log(1.0 - rand()))}]
                set angle [expr {2.0 * $pi * rand()}]
                lappend points [format %.9g [expr {$start + $k * $table_step}]] [format %.4f [expr {$radius * cos($angle)}]]
                if {$k < $count} {
                    lappend points [format %.9g [expr {$start + ($k + 1) * $table_step}]] [format %.4f [expr {$radius * sin($angle)}]]
                }
            }
        }
        lappend lines "bunit_$name raw_$name 0 v = pwl(v(noise_clock), [join $points {, }])" \
            "rfilter_$name raw_$name unit_$name 1e6" "cfilter_$name unit_$name 0 [format %.6g $filter]"
    }
    return $lines
}

# Run moot noise at one corner.
proc moot::noise::run {options command_line} {
    variable longest_step
    set kit [dict get $options kit]
    set corner [moot::kits::corner $kit [dict get $options corner]]
    dict with corner {}
    set netlist [dict get $options netlist]
    moot::compare::check_netlist $kit $netlist [dict get $options sizes]
    set offset [dict get $options offset]
    if {![moot::is_number $offset] || $offset == 0} {
        moot::input_error "--offset '$offset' is not a non-zero number of volts"
    }
    set ramp [dict get $options ramp]
    set folder_name [folder_name $name $ramp]
    set folder [dict get $options output]
    if {"output" ni [dict get $options given]} {
        set folder [file join $moot::root build noise [dict get $kit name] $folder_name]
    }

    # Find the decision window.
    moot::progress noise [format "%s %s: noiseless power-up at %g C and %g V, %g us ramp, offset %g mV" \
        [dict get $kit name] $name $temp $vdd [expr {1e6 * $ramp}] [expr {1000 * $offset}]]
    set run [file join $folder powerup]
    moot::spice::run_all $kit [list [list $run powerup [moot::powerup::deck $kit $process $temp $vdd $netlist ramp $ramp offset $offset]]] 1
    set rows [moot::powerup::read_run [file join $run powerup_1.txt]]
    moot::powerup::check_start "the noiseless power-up" $rows
    moot::powerup::check_steps "the noiseless power-up" $rows
    set window [moot::powerup::window $rows $temp]
    foreach key {decision resolve} {
        if {[dict get $window $key] eq ""} {
            moot::run_error "the noiseless power-up at $name never reaches its $key supply"
        }
    }
    set decision [dict get $window decision]
    set resolve [dict get $window resolve]
    moot::progress noise [format "window: decision at %.4f V, resolve at %.4f V, power-up state %d" $decision $resolve [dict get $window state]]

    # Size the noise at every grid supply.
    set supplies [grid $decision $resolve $vdd]
    set run [file join $folder noise]
    moot::progress noise "[llength $supplies] grid supplies: [join $supplies {, }] V"
    moot::spice::run_all $kit [list [list $run noise [deck $kit $process $temp $netlist $supplies]]] 1
    set top [expr {1.0 / (2.0 * $longest_step)}]
    set envelope {}
    set bandwidths {}
    set index 0
    foreach supply $supplies {
        incr index
        set densities {}
        foreach inverter {1 2} {
            set spectrum [read_spectrum [file join $run noise_${index}_$inverter.txt]]
            lappend densities [floor $spectrum $top]
            dict set bandwidths $supply $inverter [bandwidth $spectrum]
        }
        lassign [larger {*}$densities] which density
        lappend envelope [list $supply $density]
    }

    # Set the step from the bandwidth at the grid supply nearest the decision supply.
    set at_decision [lindex [lsort -command [list moot::noise::nearer $decision] $supplies] 0]
    set bandwidth [tcl::mathfunc::max {*}[dict values [dict get $bandwidths $at_decision]]]
    set step [step_for $bandwidth $ramp]
    moot::progress noise [format "output node bandwidth at %s V: %.4g Hz, so NT = %.4g s (noise band %.4g Hz, band rule %.4g s)" \
        $at_decision $bandwidth $step [expr {1.0 / (2.0 * $step)}] [band_step $bandwidth]]

    # Print and write the envelope and the sources.
    moot::progress noise [format "%8s %14s %12s %14s" "VDD (V)" "S (A2/Hz)" "rms (A)" "bandwidth (Hz)"]
    set csv [list "vdd_v,density_a2_hz,rms_a"]
    foreach point $envelope {
        lassign $point supply density
        set rms [amplitude $density $step]
        moot::progress noise [format "%8s %14.4g %12.4g %14.4g" $supply $density $rms \
            [tcl::mathfunc::max {*}[dict values [dict get $bandwidths $supply]]]]
        lappend csv [format "%s,%.6g,%.6g" $supply $density $rms]
    }
    moot::write_text [file join $folder envelope.csv] "[join $csv \n]\n"
    set title "Storage-node noise sources, [dict get $kit name] $folder_name, generated by $command_line. Do not edit."
    moot::write_text [file join $folder noise.spice] "[subcircuit $envelope $step $title]\n"
    set summary [list "kit [dict get $kit name]" "corner $name" "ramp $ramp" "decision $decision" "resolve $resolve" \
        "step $step" "bandwidth $bandwidth" "at_decision $at_decision"]
    moot::write_text [file join $folder window.tcl] "# Decision window and noise step, generated by $command_line\n[join $summary \n]\n"
    moot::progress noise "wrote [file join $folder envelope.csv] and [file join $folder noise.spice]"
    dict create decision $decision resolve $resolve step $step bandwidth $bandwidth envelope $envelope supplies $supplies \
        ramp $ramp
}

# Write the trip-point check of one corner: inverter 1 held at its trip point at one
# supply, with the sized source on its output QB1, first through .noise integrated over
# the band that the transient sees, 1 / duration to 1 / (2 NT), then through a
# transient with the sources of noise.spice. The transient starts from the operating
# point and is read from settle seconds on.
proc moot::noise::trip_deck {kit process temp netlist sources supply step duration} {
    set low [expr {1.0 / $duration}]
    set high [expr {1.0 / (2.0 * $step)}]
    set lines [list "Trip-point noise check, [dict get $kit name], $process, $temp C, $supply V"]
    lappend lines {*}[moot::kits::model_lines $kit $process] ".include \"$netlist\"" \
        ".include \"$sources\"" ".temp $temp" ".option method=gear seed=1" \
        "vsupply VDD 0 $supply" \
        "xtrip VDD VDD 0 T T VDD 0 puf_cell" \
        "xone VDD VDD 0 Q1 QB1 VDD 0 puf_cell" "vin1 Q1 0 dc 0 ac 1" \
        "xnoise QB1 Q1 VDD 0 unit_q unit_qb puf_noise" \
        {*}[unit_sources {q qb} 1 $step [list [list $duration $step]]] \
        ".control" "set wr_singlescale" "op" "let trip = v(t)" "set trip_value = \"\$&trip\"" \
        "alter vin1 dc = \$trip_value" \
        "noise v(QB1) vin1 dec 50 [format %g $low] [format %g $high]" \
        "print onoise_total" \
        "tran [format %g $step] [format %g $duration] 0 [format %g $step]" \
        "wrdata trip.txt v(QB1)" ".endc" ".end"
    return "[join $lines \n]\n"
}

# Judge a trip-point check run: the transient rms from settle seconds on against the
# .noise rms, within a fraction. Returns {transient_rms noise_rms}.
proc moot::noise::trip_check {folder settle tolerance} {
    set log [moot::read_text [file join $folder trip.log] "ngspice log"]
    if {![regexp -line {^onoise_total = (\S+)} $log -> integrated] || ![moot::is_number $integrated]} {
        moot::run_error "$folder/trip.log holds no onoise_total"
    }
    set values {}
    foreach row [moot::spice::read_table [file join $folder trip.txt] 2] {
        lassign $row time value
        if {$time >= $settle} {
            lappend values $value
        }
    }
    if {[llength $values] < 1000} {
        moot::run_error "$folder/trip.txt holds [llength $values] points after settling, fewer than 1000"
    }
    set rms [moot::pelgrom::sigma $values]
    if {$integrated <= 0 || abs($rms / $integrated - 1) > $tolerance} {
        moot::run_error [format "the sized source gives %.4g V rms on the held node, against %.4g V from .noise, beyond %.0f %%" \
            $rms $integrated [expr {100 * $tolerance}]]
    }
    list $rms $integrated
}

# Read the window file of a noise folder: a dict of kit, corner, decision, resolve,
# step and bandwidth.
proc moot::noise::read_window {folder} {
    set path [file join $folder window.tcl]
    set window {}
    foreach line [split [moot::read_text $path "noise window file"] \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\w+) (\S+)$} $line -> key value]} {
            moot::input_error "noise window file $path has a line that is not 'key value': $line"
        }
        dict set window $key $value
    }
    foreach key {kit corner decision resolve step bandwidth} {
        if {![dict exists $window $key]} {
            moot::input_error "noise window file $path gives no $key"
        }
    }
    foreach key {decision resolve step bandwidth} {
        if {![moot::is_number [dict get $window $key]]} {
            moot::input_error "noise window file $path: $key is not a number"
        }
    }
    return $window
}

# Read the envelope of a noise folder: a list of {vdd density}.
proc moot::noise::read_envelope {folder} {
    set path [file join $folder envelope.csv]
    set lines [split [string trim [moot::read_text $path "noise envelope"]] \n]
    if {[lindex $lines 0] ne "vdd_v,density_a2_hz,rms_a"} {
        moot::input_error "noise envelope $path has the header '[lindex $lines 0]'"
    }
    set envelope {}
    foreach line [lrange $lines 1 end] {
        lassign [split $line ,] supply density rms
        if {![moot::is_number $supply] || ![moot::is_number $density] || $density <= 0} {
            moot::input_error "noise envelope $path has a line that is not a supply and a positive density: $line"
        }
        lappend envelope [list $supply $density]
    }
    return $envelope
}
