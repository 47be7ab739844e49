# Tile reads

# Reading the 8x8 tile's benches: the bits that the bit lines give as each word line
# closes, the storage nodes read by name, and the figures made of them. The post
# scripts and commands of the tile's benches use these, so this file stands alone and
# raises plain errors. Its deck writer also needs moot/step.tcl, which stands alone too.
#
# A reads file holds, a line for each time point: time, V(VDD), V(BL[0..7]),
# V(BLB[0..7]) and V(WL[0..7]). A nodes file holds time, then V(Q) and V(QB) of each
# cell, row by row and column by column within a row.

namespace eval moot::tile {
    variable rows 8
    variable columns 8
    # A bit line pair must differ by a tenth of the supply to count as read.
    variable read_margin 0.1
    # A cell counts as resolved when its storage nodes differ by 90 % of the supply.
    variable resolved 0.9
    variable start_limit 1e-4
    # Step the trend's 100 us power-ups at half the scale of moot::step. At the full
    # scale one cell of the SG13G2 schematic tile took another state than at a half
    # and a quarter, which agreed.
    variable slow_scale 0.5
}

# Read a whitespace table of numbers with a fixed number of columns: a list of rows.
proc moot::tile::read_table {path columns} {
    set name [file tail $path]
    if {![file exists $path]} {
        error "$name is missing in [file dirname $path]"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set rows {}
    set line_number 0
    foreach line [split [string trim $text] \n] {
        incr line_number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $columns} {
            error "$name line $line_number has [llength $words] columns, not $columns"
        }
        foreach word $words {
            if {![string is double -strict $word]} {
                error "$name line $line_number holds '$word', not a number"
            }
        }
        lappend rows $words
    }
    if {[llength $rows] == 0} {
        error "$name is empty"
    }
    return $rows
}

# Read the bits of the tile from a reads file: a list of rows, each a list of bits,
# 1 where V(BL) exceeds V(BLB) as the row's word line closes.
proc moot::tile::bits {path} {
    variable rows
    variable columns
    variable read_margin
    set table [read_table $path [expr {2 + 2 * $columns + $rows}]]
    set result {}
    for {set r 0} {$r < $rows} {incr r} {
        set wl_column [expr {2 + 2 * $columns + $r}]
        set closing ""
        set index 0
        foreach line $table {
            if {[lindex $line $wl_column] > [lindex $line 1] / 2.0} {
                set closing $index
            }
            incr index
        }
        if {$closing eq ""} {
            error "word line WL\[$r\] never opens"
        }
        set line [lindex $table $closing]
        set supply [lindex $line 1]
        set bits {}
        for {set c 0} {$c < $columns} {incr c} {
            set difference [expr {[lindex $line [expr {2 + $c}]] - [lindex $line [expr {2 + $columns + $c}]]}]
            if {abs($difference) < $read_margin * $supply} {
                error [format "cell %d,%d reads %.1f mV between its bit lines, under %.0f %% of the supply" \
                    $r $c [expr {1000 * $difference}] [expr {100 * $read_margin}]]
            }
            lappend bits [expr {$difference > 0 ? 1 : 0}]
        }
        lappend result $bits
    }
    return $result
}

# Fraction of ones among bits.
proc moot::tile::ones_fraction {bits} {
    set ones 0
    set count 0
    foreach row $bits {
        foreach bit $row {
            incr ones $bit
            incr count
        }
    }
    if {$count == 0} {
        error "there are no bits"
    }
    expr {double($ones) / $count}
}

# Count the bits that differ from the expected ones, row by row.
proc moot::tile::errors {bits expected} {
    if {[llength $bits] != [llength $expected]} {
        error "[llength $bits] rows read, [llength $expected] expected"
    }
    set count 0
    foreach row $bits wanted $expected {
        if {[llength $row] != [llength $wanted]} {
            error "a row of [llength $row] bits read, [llength $wanted] expected"
        }
        foreach bit $row want $wanted {
            incr count [expr {$bit != $want}]
        }
    }
    return $count
}

# The checkerboard: bit r,c is 1 where r + c is even, or odd for the inverse.
proc moot::tile::checkerboard {inverse} {
    variable rows
    variable columns
    set result {}
    for {set r 0} {$r < $rows} {incr r} {
        set bits {}
        for {set c 0} {$c < $columns} {incr c} {
            lappend bits [expr {(($r + $c) % 2 == 0) != $inverse}]
        }
        lappend result $bits
    }
    return $result
}

# The storage nodes of a nodes file at the first time point at or after a time: a list
# of rows, each a list of {q qb}.
proc moot::tile::nodes_at {table time} {
    variable rows
    variable columns
    set line ""
    foreach candidate $table {
        if {[lindex $candidate 0] >= $time - 1e-15} {
            set line $candidate
            break
        }
    }
    if {$line eq ""} {
        error [format "the nodes file ends before %g s" $time]
    }
    set result {}
    set index 1
    for {set r 0} {$r < $rows} {incr r} {
        set row {}
        for {set c 0} {$c < $columns} {incr c} {
            lappend row [lrange $line $index [expr {$index + 1}]]
            incr index 2
        }
        lappend result $row
    }
    return $result
}

# The largest |V(Q)|, |V(QB)| over the tile, in V.
proc moot::tile::largest {nodes} {
    set largest 0.0
    foreach row $nodes {
        foreach pair $row {
            foreach value $pair {
                set largest [expr {max($largest, abs($value))}]
            }
        }
    }
    return $largest
}

# Count the cells whose storage nodes differ by less than 90 % of a supply.
proc moot::tile::unresolved {nodes supply} {
    variable resolved
    set count 0
    foreach row $nodes {
        foreach pair $row {
            lassign $pair q qb
            incr count [expr {abs($q - $qb) < $resolved * $supply}]
        }
    }
    return $count
}

# The state of each cell from its storage nodes: 1 where Q exceeds QB.
proc moot::tile::states {nodes} {
    lmap row $nodes {
        lmap pair $row {
            lassign $pair q qb
            expr {$q > $qb ? 1 : 0}
        }
    }
}

# Find the hold of a reads table: the supply where VDD first stops rising, and the time
# of the hold's last point before VDD rises again. The ramp rises by at least 1 uV a
# point at a step of at most 10 ns, so two points within 1 nV of each other are the hold.
proc moot::tile::hold {reads} {
    set previous ""
    set supply ""
    set stop ""
    foreach line $reads {
        lassign $line time vdd
        if {$supply eq ""} {
            if {$previous ne "" && $vdd > 0.05 && abs($vdd - $previous) < 1e-9} {
                set supply $vdd
                set stop $time
            }
            set previous $vdd
            continue
        }
        if {abs($vdd - $supply) > 1e-9} {
            break
        }
        set stop $time
    }
    if {$supply eq ""} {
        error "VDD never holds still above 50 mV"
    }
    list $supply $stop
}

# Write the deck of noisy power-ups at one ramp. head holds the title and the lines
# that load the models and the tile, which gives {vdd}. sources is the noise.spice of
# bin/moot noise and step its NT. The deck runs draws power-ups numbered from first,
# each writing powerup_k.txt, each a fresh tran after reset with its own table of unit
# noise (moot::noise::unit_sources) up to span seconds, seeded by seed. The power-ups
# step at most the longer of moot::step's 10 ns and half of NT, at a step scale for the
# halving proof. A whole NT of 100 ns at the trend's 100 us ramp changed one cell of the
# SG13G2 schematic tile when halved. Returns the deck's lines.
proc moot::tile::noisy_deck {head sources step ramp draws first seed span {scale 1}} {
    variable rows
    variable columns

    # Check the arguments and find the largest step.
    foreach {name value} [list ramp $ramp "noise step" $step span $span] {
        if {![string is double -strict $value] || $value <= 0} {
            error "a noisy deck takes a $name of a positive time, not '$value'"
        }
    }
    foreach {name value} [list power-ups $draws "first power-up" $first seed $seed] {
        if {![string is integer -strict $value] || $value < 1} {
            error "a noisy deck takes a whole number of at least 1 for its $name, not '$value'"
        }
    }
    set largest [expr {max([dict get [moot::step::settings] largest], $step / 2.0)}]

    # Write the circuit and its unit noise.
    set nodes {}
    set cells {}
    set monitored {}
    set names {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            lappend nodes "v(xdut.x${r}_${c}_q)" "v(xdut.x${r}_${c}_qb)"
            lappend cells "min(1, max(0, 1000 * (abs(v(xdut.x${r}_${c}_q) - v(xdut.x${r}_${c}_qb)) - 0.9 * v(VDD))))"
            lappend monitored [list ${r}_$c xdut.x${r}_${c}_q xdut.x${r}_${c}_qb]
            lappend names q${r}_$c qb${r}_$c
        }
    }
    set units [moot::noise::unit_sources $names $seed $step [lrepeat $draws [list $span $step]]]
    set lines $head
    lappend lines ".param draw = 1" ".param ramp = $ramp" ".csparam stop_time = {ramp}" \
        ".include \"$sources\"" {*}$units \
        "xdut [lrepeat 16 VDD] [lrepeat 8 VSS] VDD VSS puf_tile8" "vss VSS 0 0" \
        "vsupply VDD 0 pwl(0 0 {ramp} {vdd})"
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            lappend lines "xnoise${r}_$c xdut.x${r}_${c}_q xdut.x${r}_${c}_qb VDD VSS unit_q${r}_$c unit_qb${r}_$c puf_noise"
        }
    }
    lappend lines "* Count the resolved cells, none below 50 mV of supply. Each count rises from" \
        "* 0 to 1 over the first millivolt past 90 % of the supply, since a step could toggle" \
        "* between Newton iterations for a cell that tracks the threshold." \
        "bresolved resolved 0 v = min(1, max(0, 1000 * (v(VDD) - 0.05))) * ([join $cells { + }])" \
        "* Step across each cell's snap by its monitor (moot::step)." \
        {*}[moot::step::monitor_lines $monitored] [moot::step::option_line $scale] ".control" "set wr_singlescale"

    # Run each power-up after a reset, from VDD = 0. The deck's draw counts from 1.
    for {set k 1} {$k <= $draws} {incr k} {
        if {$k > 1} {
            lappend lines "alterparam draw = $k" "reset"
        }
        lappend lines "set stop = \"\$&stop_time\"" "stop when v(resolved) > [expr {$rows * $columns - 0.5}]" \
            [moot::step::tran_line 1n {$stop} $scale $largest] "wrdata powerup_[expr {$first + $k - 1}].txt v(VDD) [join $nodes]"
    }
    lappend lines ".endc" ".end"
    return $lines
}

# Judge one noisy power-up from a table of time, V(VDD) and V(Q), V(QB) of each cell:
# every node inside the rails, 0.5 V of slack, and every cell resolved at the end.
# Returns the largest start voltage, the states, and the supply and time at the end.
proc moot::tile::noisy_run {table} {
    if {[llength $table] < 2} {
        error "the power-up holds [llength $table] time points"
    }
    foreach line $table {
        set supply [lindex $line 1]
        foreach value [lrange $line 2 end] {
            if {$value < -0.5 || $value > $supply + 0.5} {
                error [format "a storage node reaches %.3g V at a supply of %.3g V, so a noise source is not on its node" $value $supply]
            }
        }
    }
    set start [largest [nodes_at [list [concat 0 [lrange [lindex $table 0] 2 end]]] 0]]
    set last [lindex $table end]
    lassign $last time supply
    set nodes [nodes_at [list [concat $time [lrange $last 2 end]]] $time]
    set count [unresolved $nodes $supply]
    if {$count > 0} {
        error [format "%d cells are not resolved when the ramp ends at %.3g V" $count $supply]
    }
    list $start [states $nodes] $supply $time
}

# The fractional Hamming distance in %: the mean share of cells that differ from the
# first power-up in each one after it.
proc moot::tile::fhd_pct {states} {
    variable rows
    variable columns
    if {[llength $states] < 2} {
        error "an FHD needs two power-ups, not [llength $states]"
    }
    set total 0.0
    foreach other [lrange $states 1 end] {
        set total [expr {$total + 100.0 * [errors [lindex $states 0] $other] / ($rows * $columns)}]
    }
    expr {$total / ([llength $states] - 1)}
}

# The fractional Hamming distance in % over all pairs of power-ups: the mean share of
# cells that differ between two of them, the statistic of the model's arccos formula.
proc moot::tile::fhd_pairs_pct {states} {
    variable rows
    variable columns
    set count [llength $states]
    if {$count < 2} {
        error "an FHD needs two power-ups, not $count"
    }
    set total 0.0
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set total [expr {$total + 100.0 * [errors [lindex $states $i] [lindex $states $j]] / ($rows * $columns)}]
        }
    }
    expr {$total / ($count * ($count - 1) / 2)}
}

# Fail a start voltage above the limit: charge left from an earlier power-up would
# repeat its state (R2.1a).
proc moot::tile::check_start {start} {
    variable start_limit
    if {$start > $start_limit} {
        error [format "a storage node starts at %.4g mV, above %.4g mV" [expr {1000 * $start}] [expr {1000 * $start_limit}]]
    }
    return $start
}

# Write a deck and its .spiceinit into a folder, run ngspice there, and fail when it
# exits non-zero or its log reports an error. name is the deck's name without .sp; the
# log is name.log. init holds the kit's .spiceinit lines, moot::kits::spiceinit_lines,
# which set one thread and load the kit's compact models.
proc moot::tile::run_deck {folder name lines init} {
    run_decks [list [list $folder $name $lines]] $init
}

# Run several such decks at once, each in its own folder with one ngspice thread, and
# fail when any of them fails. jobs is a list of {folder name lines}.
proc moot::tile::run_decks {jobs init} {
    if {[lsearch -exact $init "set num_threads=1"] < 0} {
        error "the .spiceinit lines do not set one thread: $init"
    }
    set channels {}
    foreach job $jobs {
        lassign $job folder name lines
        file mkdir $folder
        set channel [open [file join $folder $name.sp] w]
        puts $channel [join $lines \n]
        close $channel
        set channel [open [file join $folder .spiceinit] w]
        puts $channel [join $init \n]
        close $channel
        lappend channels [open [list | sh -c {cd "$1" && ngspice -b "$2.sp" > "$2.log" 2>&1} sh $folder $name] r]
    }
    set problems {}
    foreach channel $channels job $jobs {
        lassign $job folder name
        if {[catch {close $channel} message]} {
            lappend problems "ngspice failed: $message (see $folder/$name.log)"
            continue
        }
        set channel [open [file join $folder $name.log]]
        set log [read $channel]
        close $channel
        if {[regexp -line -nocase {^\s*error.*$} $log error_line]} {
            lappend problems "ngspice reported: [string trim $error_line] (see $folder/$name.log)"
        }
    }
    if {[llength $problems] > 0} {
        error [join $problems "; "]
    }
}

# Write the power-up deck of the tile from the lines of benches/powerup.sp: the
# monitors of moot::step on every cell, gated by the deck's monitor_gate, its option
# and tran lines at a step scale, and a record of every storage node by name beside the
# reads. Returns the deck's lines after its title, failing on a bench that does not
# hold each replaced line once.
proc moot::tile::powerup_deck {bench {scale 1}} {
    variable rows
    variable columns
    set nodes {}
    set cells {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            lappend nodes "v(xdut.x${r}_${c}_q)" "v(xdut.x${r}_${c}_qb)"
            lappend cells [list ${r}_$c xdut.x${r}_${c}_q xdut.x${r}_${c}_qb]
        }
    }
    set found {xdut 0 option 0 tran 0 reads 0}
    set lines {}
    foreach line $bench {
        if {[string match "xdut *" $line]} {
            lappend lines $line {*}[moot::step::monitor_lines $cells monitor_gate]
            dict incr found xdut
        } elseif {$line eq ".option method=gear"} {
            lappend lines [moot::step::option_line $scale]
            dict incr found option
        } elseif {$line eq "tran 1n \$stop 0 10n"} {
            lappend lines [moot::step::tran_line 1n \$stop $scale]
            dict incr found tran
        } elseif {[string match "wrdata reads.txt *" $line]} {
            lappend lines $line "wrdata nodes.txt [join $nodes]"
            dict incr found reads
        } else {
            lappend lines $line
        }
    }
    dict for {name count} $found {
        if {$count != 1} {
            error "the power-up bench has $count $name lines, not 1"
        }
    }
    return $lines
}
