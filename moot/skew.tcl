# Start-up statistics of the cell

# moot skew predicts how the cell's mismatch and its storage-node noise share the
# power-up decision (doc/skew.md). All offsets are gate offsets of the Q-side
# pull-down, the planted offset of the power-up benches, positive towards a one.
#
# While V(Q) - V(QB) stays small the cell is linear in it, so its sign at a time T late
# in that phase is the sign of a sum: delta B for an offset delta, plus the integral of
# G(s) i(s) ds for the differential noise current i, where G(s) is the difference at
# T per unit of charge put on Q at time s. With S the two-sided density of that current,
# the noise gives the variance V = integral of G(s)^2 S(s) ds, and sigma_n = sqrt(V) / B.
# Noiseless ngspice power-ups give B and G: one cell with a small offset, and one cell
# for each of a row of supplies with a small charge put on Q as the ramp passes it, each
# less a cell left alone. T is where the offset cell's difference has grown a hundred
# times. The cells are the cell made symmetric, so that the common mode they follow is
# the balanced one; a last cell, the cell as drawn, gives any systematic offset. S is
# the envelope that the benches inject (moot noise).

namespace eval moot::skew {
    variable confidence 3.09
    variable non_skewed 0.5
    variable injection_step 0.01
    variable probe 1e-4
    variable charge 2e-19
    variable growth 100.0
    variable linear_limit 0.01
    variable linearity 0.05
    # Ramp time of the noisy power-ups of moot flips for the corner supply.
    variable flips_ramp 10e-6
}

# Supplies of the charge injections: every 10 mV from 10 mV to the stop supply.
proc moot::skew::injection_supplies {stop} {
    variable injection_step
    set supplies {}
    for {set k 1} {$k * $injection_step <= $stop + 1e-9} {incr k} {
        lappend supplies [format %.4f [expr {$k * $injection_step}]]
    }
    return $supplies
}

# Write the response deck: cells left alone, with an offset of the probe and of twice
# it, with a pull-up offset, the cell as drawn, and one cell a supply with a charge put
# on Q over 10 ns as the ramp passes it. Each writes V(Q) - V(QB). The deck is read at T,
# where the offset cell's difference has grown to 10 mV, before any cell snaps, so it
# keeps a plain largest step of 10 ns: with the monitors of moot::step the charge
# pulses drove the step below ngspice's least on SG13G2 at tt.
proc moot::skew::deck {kit process temp vdd netlist symmetric supplies stop ramp} {
    variable probe
    variable charge
    set end [expr {$ramp * $stop / $vdd}]
    set current [expr {$charge / 9e-9}]
    set lines [list "Linear responses of the cell, [dict get $kit name], $process, $temp C"]
    lappend lines {*}[moot::kits::model_lines $kit $process] \
        [string map {puf_cell_offset puf_cell_drawn} [moot::powerup::offset_cell $kit $netlist]] \
        [moot::powerup::offset_cell $kit $symmetric] ".temp $temp" ".option method=gear" \
        "vsupply VDD 0 pwl(0 0 [format %g $ramp] $vdd)"
    set cells {}
    foreach {name offset pullup} [list alone 0 0 offset $probe 0 double [expr {2 * $probe}] 0 pullup 0 $probe] {
        lappend lines "x$name VDD VDD 0 q_$name qb_$name VDD 0 puf_cell_offset offset=$offset offset_pullup=$pullup"
        lappend cells $name
    }
    lappend lines "xdrawn VDD VDD 0 q_drawn qb_drawn VDD 0 puf_cell_drawn"
    lappend cells drawn
    set index 0
    foreach supply $supplies {
        incr index
        set start [expr {$ramp * $supply / $vdd}]
        lappend lines "xcharge$index VDD VDD 0 q_charge$index qb_charge$index VDD 0 puf_cell_offset" \
            "icharge$index 0 q_charge$index pulse(0 [format %.6g $current] [format %.6g $start] 1n 1n 8n 1)"
        lappend cells charge$index
    }
    lappend lines ".control" "set wr_singlescale" \
        "tran 1e-08 [format %g $end] 0 1e-08"
    for {set first 0} {$first < [llength $cells]} {incr first 50} {
        set vectors [lmap cell [lrange $cells $first [expr {$first + 49}]] {string cat "v(q_$cell)-v(qb_$cell)"}]
        lappend lines "wrdata responses_$first.txt [join $vectors]"
    }
    lappend lines ".endc" ".end"
    list "[join $lines \n]\n" $cells
}

# Read the responses: {times responses}, responses a dict of cell to its list of
# differences, each less that of the cell left alone.
proc moot::skew::read_responses {folder cells} {
    set times {}
    set columns {}
    for {set first 0} {$first < [llength $cells]} {incr first 50} {
        set group [lrange $cells $first [expr {$first + 49}]]
        set rows [moot::spice::read_table [file join $folder responses_$first.txt] [expr {1 + [llength $group]}]]
        if {$first == 0} {
            set times [lmap row $rows {lindex $row 0}]
        } elseif {[llength $rows] != [llength $times]} {
            moot::run_error "$folder/responses_$first.txt has [llength $rows] points, not [llength $times]"
        }
        set index 1
        foreach cell $group {
            dict set columns $cell [lmap row $rows {lindex $row $index}]
            incr index
        }
    }
    set alone [dict get $columns alone]
    set responses {}
    dict for {cell values} $columns {
        dict set responses $cell [lmap value $values base $alone {expr {$value - $base}}]
    }
    list $times $responses
}

# Combine the responses with a density function of the supply: a dict of the time T,
# the supply at T, bias (V of difference per V of offset), variance (V2), sigma_n (V),
# pullup_weight, systematic (V) and peak (the supply whose charge counts most).
proc moot::skew::combine {times responses supplies vdd ramp density} {
    variable probe
    variable charge
    variable growth
    variable linear_limit
    variable linearity
    variable injection_step

    # Find T, where the offset cell's difference has grown a hundred times.
    set index ""
    set position 0
    foreach value [dict get $responses offset] {
        if {$value >= $growth * $probe} {
            set index $position
            break
        }
        incr position
    }
    if {$index eq ""} {
        moot::run_error [format "the offset cell's difference never grows %g times before the ramp stops" $growth]
    }
    set time [lindex $times $index]
    set bias [expr {[lindex [dict get $responses offset] $index] / $probe}]
    set double [expr {[lindex [dict get $responses double] $index] / (2 * $probe)}]
    if {abs($double / $bias - 1) > $linearity} {
        moot::run_error [format "the cell is not linear in its offset at T: twice the offset gives %.3f times the response per volt" \
            [expr {$double / $bias}]]
    }

    # Sum the squared responses to the charges put on before T.
    set variance 0.0
    set peak ""
    set largest 0.0
    set step [expr {$ramp * $injection_step / $vdd}]
    set k 0
    foreach supply $supplies {
        incr k
        set start [expr {$ramp * $supply / $vdd}]
        if {$start + 1e-8 >= $time} break
        set response [expr {[lindex [dict get $responses charge$k] $index] / $charge}]
        set variance [expr {$variance + $response * $response * [{*}$density $supply] * $step}]
        if {abs($response) > $largest} {
            set largest [expr {abs($response)}]
            set peak $supply
        }
    }
    if {$peak eq ""} {
        moot::run_error "no charge was put on before T"
    }

    # Take the systematic offset where the drawn cell is still linear.
    set drawn [dict get $responses drawn]
    set last $index
    for {set i $index} {$i > 0 && abs([lindex $drawn $i]) > $linear_limit} {incr i -1} {
        set last [expr {$i - 1}]
    }
    set reference [lindex [dict get $responses offset] $last]
    set systematic [expr {$reference == 0 ? 0.0 : $probe * [lindex $drawn $last] / $reference}]
    dict create time $time supply [expr {$vdd * $time / $ramp}] bias $bias variance $variance \
        sigma_n [expr {sqrt($variance) / $bias}] \
        pullup_weight [expr {[lindex [dict get $responses pullup] $index] / $probe / $bias}] \
        systematic $systematic peak $peak
}

# Class of a cell offset: non-skewed below 0.5 sigma_n, fully skewed beyond the
# fully-skewed mismatch, partially skewed between.
proc moot::skew::classify {offset sigma_n fully} {
    variable non_skewed
    set size [expr {abs($offset)}]
    if {$size < $non_skewed * $sigma_n} {
        return non-skewed
    }
    if {$size > $fully} {
        return fully-skewed
    }
    return partially-skewed
}

# Shares of the three classes for offsets normal with sigma_m: a dict.
proc moot::skew::shares {sigma_m sigma_n fully} {
    variable non_skewed
    set non [expr {2 * [moot::stats::phi [expr {$non_skewed * $sigma_n / $sigma_m}]] - 1}]
    set full [expr {2 * (1 - [moot::stats::phi [expr {$fully / $sigma_m}]])}]
    dict create non-skewed $non partially-skewed [expr {1 - $non - $full}] fully-skewed $full
}

# FHD between power-ups of one instance: arccos(sigma_m^2 / (sigma_m^2 + sigma_n^2)) / pi.
proc moot::skew::fhd {sigma_m sigma_n} {
    expr {acos($sigma_m ** 2 / ($sigma_m ** 2 + $sigma_n ** 2)) / acos(-1)}
}

# Fraction of ones for a systematic offset with mismatch sigma_m and noise sigma_n.
proc moot::skew::ones {systematic sigma_m sigma_n} {
    moot::stats::phi [expr {$systematic / sqrt($sigma_m ** 2 + $sigma_n ** 2)}]
}

# Fit sigma_n by probit to flip counts at positive planted offsets: a list of
# {offset flips runs}. A flip is a power-up against the offset, so each rate must lie
# below one half. Returns sigma_n in V.
proc moot::skew::probit_fit {counts} {
    set numerator 0.0
    set denominator 0.0
    foreach count $counts {
        lassign $count offset flips runs
        if {$offset <= 0 || $runs <= 0 || $flips < 0 || $flips > $runs} {
            moot::run_error "a flip count needs a positive offset and 0 to runs flips, not '$count'"
        }
        if {2 * $flips >= $runs} {
            moot::run_error [format "%d flips in %d runs at %.3g mV: the offset does not move the cell towards a one" \
                $flips $runs [expr {1000 * $offset}]]
        }
        # Take half a flip for none, so that the probit stays finite.
        set rate [expr {max($flips, 0.5) / double($runs)}]
        set z [expr {-[moot::stats::probit $rate]}]
        set numerator [expr {$numerator + $offset * $offset}]
        set denominator [expr {$denominator + $offset * $z}]
    }
    if {$denominator <= 0} {
        moot::run_error "the flip counts give no probit slope"
    }
    expr {$numerator / $denominator}
}

# Write a deck of count noisy power-ups, one cell each with its own noise sources and
# a planted offset, and measure V(Q) - V(QB) of each at the end of the ramp.
proc moot::skew::flips_deck {kit process temp vdd netlist sources offset count stop seed args} {
    variable flips_ramp
    set options [dict merge [list ramp $flips_ramp offset_pullup 0.0] $args]
    if {![dict exists $options step]} {
        moot::input_error "a flips deck needs the noise step NT of its sources"
    }
    set end [expr {[dict get $options ramp] * $stop / $vdd}]
    set lines [list "Noisy power-ups, [dict get $kit name], $process, $temp C, offset $offset V, $count cells"]
    lappend lines {*}[moot::kits::model_lines $kit $process] ".include \"$netlist\"" ".include \"$sources\"" \
        [moot::powerup::offset_cell $kit $netlist] ".temp $temp" [moot::step::option_line 1 seed=$seed] \
        "vsupply VDD 0 pwl(0 0 [format %g [dict get $options ramp]] $vdd)"
    set units {}
    for {set i 0} {$i < $count} {incr i} {
        lappend lines "x$i VDD VDD 0 q$i qb$i VDD 0 puf_cell_offset offset=$offset offset_pullup=[dict get $options offset_pullup]" \
            "xnoise$i q$i qb$i VDD 0 unit_q$i unit_qb$i puf_noise" {*}[moot::step::monitor_lines [list [list $i q$i qb$i]]]
        lappend units q$i qb$i
    }
    lappend lines {*}[moot::noise::unit_sources $units $seed [dict get $options step] [list [list $end [dict get $options step]]]]
    lappend lines ".control" "set wr_singlescale" [moot::step::tran_line 1e-08 [format %g $end]]
    set nodes {}
    for {set i 0} {$i < $count} {incr i} {
        lappend nodes "v(q$i)" "v(qb$i)"
    }
    lappend lines "wrdata nodes.txt v(VDD) [join $nodes]"
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# Count the ones of a finished flips run from the last point of its record of every
# storage node: {ones count}. The run must reach its stop time, every cell must have
# resolved to at least a quarter of the stop supply, and no step may have grown a cell's
# difference by more than moot::step allows.
proc moot::skew::count_ones {folder count stop end} {
    set table [moot::spice::read_table [file join $folder nodes.txt] [expr {2 + 2 * $count}]]
    set last [lindex $table end]
    # The deck writes its stop time to six digits.
    if {[lindex $last 0] < $end * (1 - 1e-5)} {
        moot::run_error [format "%s stops at %g s, short of %g s" $folder [lindex $last 0] $end]
    }
    if {[catch {moot::step::check [moot::step::growth $table] $folder} message]} {
        moot::run_error $message
    }
    set ones 0
    for {set i 0} {$i < $count} {incr i} {
        set q [lindex $last [expr {2 + 2 * $i}]]
        set qb [lindex $last [expr {3 + 2 * $i}]]
        set value [expr {$q - $qb}]
        if {abs($value) < $stop / 4} {
            moot::run_error [format "cell %d of %s ends %.1f mV apart, unresolved" $i $folder [expr {1000 * $value}]]
        }
        if {$value > 0} {
            incr ones
        }
    }
    list $ones $count
}

# Write a symmetric copy of a cell netlist, whose Q-side devices take the W and L of
# their QB-side partners. The common mode of its power-up serves an asymmetric cell,
# which would otherwise leave the balanced point before its loop gain passes one.
proc moot::skew::symmetric_copy {kit path output} {
    set text [regsub -all {\n\+} [moot::read_text $path "schematic netlist"] " "]
    set sizes {}
    foreach device [moot::compare::netlist_devices $kit $path] {
        lassign $device name w l
        dict set sizes $name [list $w $l]
    }
    set lines {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match {[xXmM]*} [lindex $words 0]] && [llength $words] > 6} {
            lassign $words name drain gate source body model
            set nodes [string toupper [list $drain $source]]
            if {"Q" in $nodes} {
                set role [expr {$model eq [dict get $kit pfet] ? "pullup" : ([string toupper $gate] eq "WL" ? "access" : "pulldown")}]
                lassign [dict get $sizes ${role}_qb] w l
                set scale [expr {[dict get $kit diffusion_um] eq "" ? "u" : ""}]
                set words [lmap word $words {
                    if {[regexp {^([wW])=} $word -> key]} {
                        set word "$key=[format %g $w]$scale"
                    } elseif {[regexp {^([lL])=} $word -> key]} {
                        set word "$key=[format %g $l]$scale"
                    }
                    set word
                }]
                set line [join $words]
            }
        }
        lappend lines $line
    }
    moot::write_text $output "[join $lines \n]\n"
    return $output
}

# The pair sigma of a role with the sizes of both sides, from the mismatch tables.
proc moot::skew::pair_sigma {mismatch type sides role} {
    set sum 0.0
    foreach side {q qb} {
        set device [dict get $sides ${role}_$side]
        set sum [expr {$sum + [moot::pelgrom::sigma_at $mismatch $type [dict get $device w] [dict get $device l]] ** 2}]
    }
    expr {sqrt($sum / 2.0)}
}

# Run moot skew at one corner; returns the dict it writes.
proc moot::skew::run {options command_line} {
    variable confidence
    set kit [dict get $options kit]
    set corner [moot::kits::corner $kit [dict get $options corner]]
    dict with corner {}
    set netlist [dict get $options netlist]
    set sizes_path [dict get $options sizes]
    moot::compare::check_netlist $kit $netlist $sizes_path
    set sides [moot::sizes::read_sides $sizes_path]
    set params [moot::params::read_file [dict get $options params]]
    if {[dict get $params kit] ne [dict get $kit name]} {
        moot::input_error "parameter file [dict get $options params] is for kit [dict get $params kit], not [dict get $kit name]"
    }
    set mismatch [moot::pelgrom::read_files [file dirname [dict get $options params]]]
    set noise_folder [dict get $options noise]
    set window [moot::noise::read_window $noise_folder]
    if {[dict get $window kit] ne [dict get $kit name] || [dict get $window corner] ne $name} {
        moot::input_error "noise folder $noise_folder holds [dict get $window kit] [dict get $window corner], not [dict get $kit name] $name"
    }
    set envelope [moot::noise::read_envelope $noise_folder]
    set ramp [dict get $options ramp]
    if {![moot::is_number $ramp] || $ramp <= 0} {
        moot::input_error "--ramp '$ramp' is not a positive number of seconds"
    }
    set level [dict get $options confidence]
    if {![moot::is_number $level] || $level <= 0} {
        moot::input_error "--confidence '$level' is not a positive number of sigmas"
    }
    set folder [dict get $options output]

    # Measure the linear responses of noiseless power-ups.
    set stop [expr {min($vdd, [dict get $window resolve] + 0.2)}]
    set symmetric [symmetric_copy $kit $netlist [file join $folder symmetric.spice]]
    set supplies [injection_supplies $stop]
    moot::progress skew [format "%s %s: responses of %d noiseless power-ups over %g s for %g V, to %.3f V" \
        [dict get $kit name] $name [expr {[llength $supplies] + 5}] $ramp $vdd $stop]
    set run [file join $folder responses]
    lassign [deck $kit $process $temp $vdd $netlist $symmetric $supplies $stop $ramp] text cells
    moot::spice::run_all $kit [list [list $run responses $text]] 1
    lassign [read_responses $run $cells] times responses
    set result [combine $times $responses $supplies $vdd $ramp [list moot::noise::density_at $envelope]]

    # Combine with the mismatch.
    set sigma_pulldown [pair_sigma $mismatch nfet $sides pulldown]
    set sigma_pullup [pair_sigma $mismatch pfet $sides pullup]
    set weight [dict get $result pullup_weight]
    set sigma_m [expr {sqrt($sigma_pulldown ** 2 + ($weight * $sigma_pullup) ** 2)}]
    set sigma_n [dict get $result sigma_n]
    set fully [expr {$level * $sigma_n}]
    set vth [dict get [moot::params::lookup $params pulldown $process $temp] vth]
    set systematic [dict get $result systematic]
    set classes [shares $sigma_m $sigma_n $fully]
    dict set result sigma_m $sigma_m
    dict set result sigma_pulldown $sigma_pulldown
    dict set result sigma_pullup $sigma_pullup
    dict set result fully $fully
    dict set result fully_share [expr {$fully / $vth}]
    dict set result confidence $level
    dict set result ones_single [ones $systematic 0.0 $sigma_n]
    dict set result ones [ones $systematic $sigma_m $sigma_n]
    dict set result fhd [fhd $sigma_m $sigma_n]
    dict set result classes $classes

    # Print and write.
    moot::progress skew [format "T at %.3f V; noise counts most at %.3f V; the decision supply of moot noise is %.3f V" \
        [dict get $result supply] [dict get $result peak] [dict get $window decision]]
    moot::progress skew [format "sigma_m %.2f mV (pull-down pairs %.2f mV, pull-up pairs %.2f mV at weight %.3f)" \
        [expr {1000 * $sigma_m}] [expr {1000 * $sigma_pulldown}] [expr {1000 * $sigma_pullup}] $weight]
    moot::progress skew [format "sigma_n %.3f mV, sigma_m / sigma_n %.1f" [expr {1000 * $sigma_n}] [expr {$sigma_m / $sigma_n}]]
    moot::progress skew [format "fully-skewed mismatch %.2f mV at %.2f sigma_n, %.2f %% of the pull-down Vth of %.3f V" \
        [expr {1000 * $fully}] $level [expr {100 * $fully / $vth}] $vth]
    moot::progress skew [format "cells: %.1f %% non-skewed, %.1f %% partially skewed, %.1f %% fully skewed" \
        [expr {100 * [dict get $classes non-skewed]}] [expr {100 * [dict get $classes partially-skewed]}] \
        [expr {100 * [dict get $classes fully-skewed]}]]
    moot::progress skew [format "systematic offset %.3f mV: ones fraction %.4f for one cell without mismatch, %.4f for a tile" \
        [expr {1000 * $systematic}] [dict get $result ones_single] [dict get $result ones]]
    moot::progress skew [format "FHD %.3f %%" [expr {100 * [dict get $result fhd]}]]
    set lines [list "# Start-up statistics, [dict get $kit name] $name, generated by $command_line" \
        "kit [dict get $kit name]" "corner $name" "ramp $ramp"]
    foreach key {sigma_m sigma_n sigma_pulldown sigma_pullup pullup_weight fully fully_share confidence \
        systematic ones_single ones fhd peak supply} {
        lappend lines "$key [dict get $result $key]"
    }
    dict for {class share} $classes {
        lappend lines "$class $share"
    }
    moot::write_text [file join $folder skew.tcl] "[join $lines \n]\n"
    moot::progress skew "wrote [file join $folder skew.tcl]"
    return $result
}

# Read the results of moot skew at a corner: a dict of its keys.
proc moot::skew::read_results {folder} {
    set path [file join $folder skew.tcl]
    set result {}
    foreach line [split [moot::read_text $path "skew results"] \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^([\w-]+) (\S+)$} $line -> key value]} {
            moot::input_error "skew results $path has a line that is not 'key value': $line"
        }
        dict set result $key $value
    }
    foreach key {kit corner sigma_n sigma_m ones_single fhd} {
        if {![dict exists $result $key]} {
            moot::input_error "skew results $path give no $key"
        }
    }
    return $result
}

# The flip window of the short form, for a planted offset of 1 sigma_n: rates between
# Phi(-1.5) and Phi(-0.75), the midpoints on the probit scale between the predicted
# 1 sigma_n and a sigma_n twice (Phi(-0.5), 30.9 %) or half (Phi(-2), 2.3 %) as large.
proc moot::skew::short_window {runs} {
    list [expr {int(ceil($runs * [moot::stats::phi -1.5]))}] [expr {int(floor($runs * [moot::stats::phi -0.75]))}]
}

# Run moot flips: noisy single-cell power-ups at planted offsets of sigma_n multiples.
proc moot::skew::flips {options command_line} {
    variable flips_ramp
    set kit [dict get $options kit]
    set corner [moot::kits::corner $kit [dict get $options corner]]
    dict with corner {}
    set netlist [dict get $options netlist]
    moot::compare::check_netlist $kit $netlist [dict get $options sizes]
    set noise_folder [dict get $options noise]
    set window [moot::noise::read_window $noise_folder]
    set predicted [read_results [dict get $options skew]]
    foreach entry [list $window $predicted] {
        if {[dict get $entry kit] ne [dict get $kit name] || [dict get $entry corner] ne $name} {
            moot::input_error "the noise and skew results must be of [dict get $kit name] $name"
        }
    }
    set runs [dict get $options runs]
    if {![string is integer -strict $runs] || $runs < 1} {
        moot::input_error "--runs '$runs' is not a positive whole number"
    }
    set multiples [split [dict get $options sigmas] ,]
    foreach multiple $multiples {
        if {![moot::is_number $multiple] || $multiple < 0} {
            moot::input_error "--sigmas holds '$multiple', not a multiple of sigma_n of 0 or more"
        }
    }
    set seed [dict get $options seed]
    if {![string is integer -strict $seed] || $seed < 1} {
        moot::input_error "--seed '$seed' is not a positive whole number"
    }
    set sigma_n [dict get $predicted sigma_n]
    set stop [expr {min($vdd, [dict get $window resolve] + 0.1)}]
    set sources [file join $noise_folder noise.spice]
    set folder [dict get $options output]

    # Split the runs into decks of at most 100 cells, each with its own seed.
    set jobs {}
    set parts {}
    foreach multiple $multiples {
        set offset [expr {$multiple * $sigma_n}]
        set left $runs
        set part 0
        while {$left > 0} {
            set count [expr {min(100, $left)}]
            incr part
            set job [file join $folder sigma_${multiple}_$part]
            lappend jobs [list $job flips [flips_deck $kit $process $temp $vdd $netlist $sources $offset $count $stop $seed \
                step [dict get $window step]]]
            dict lappend parts $multiple [list $job $count]
            incr seed
            incr left -$count
        }
    }
    moot::progress flips [format "%s %s: %d noisy power-ups at each of %s sigma_n, sigma_n = %.3f mV, ramp to %.3f V" \
        [dict get $kit name] $name $runs [join $multiples {, }] [expr {1000 * $sigma_n}] $stop]
    moot::spice::run_all $kit $jobs [dict get $options jobs]

    # Count and fit.
    set counts {}
    set lines [list "# Noisy power-ups, [dict get $kit name] $name, generated by $command_line" \
        "sigma_n_predicted $sigma_n"]
    foreach multiple $multiples {
        set ones 0
        foreach entry [dict get $parts $multiple] {
            lassign $entry job count
            incr ones [lindex [count_ones $job $count $stop [expr {$flips_ramp * $stop / $vdd}]] 0]
        }
        set offset [expr {$multiple * $sigma_n}]
        if {$multiple > 0} {
            set flips [expr {$runs - $ones}]
            lappend counts [list $offset $flips $runs]
            moot::progress flips [format "offset %.3f mV (%s sigma_n): %d flips in %d, %.1f %%, %.1f %% expected" \
                [expr {1000 * $offset}] $multiple $flips $runs [expr {100.0 * $flips / $runs}] \
                [expr {100 * [moot::stats::phi [expr {-$multiple}]]}]]
        } else {
            moot::progress flips [format "no offset: %d ones in %d, %.3f, %.3f predicted for one cell" \
                $ones $runs [expr {double($ones) / $runs}] [dict get $predicted ones_single]]
        }
        lappend lines "ones_$multiple $ones" "runs_$multiple $runs"
    }
    set status ok
    if {[llength $counts] > 0} {
        set fitted [probit_fit $counts]
        moot::progress flips [format "sigma_n by probit %.3f mV, predicted %.3f mV: fitted over predicted %.3f, predicted over fitted %.3f" \
            [expr {1000 * $fitted}] [expr {1000 * $sigma_n}] [expr {$fitted / $sigma_n}] [expr {$sigma_n / $fitted}]]
        lappend lines "sigma_n_fitted $fitted"
        if {$multiples eq {1}} {
            lassign [short_window $runs] low high
            set flips [lindex $counts 0 1]
            moot::progress flips "short form: $flips flips must lie from $low to $high of $runs"
            if {$flips < $low || $flips > $high} {
                set status "short form: $flips flips of $runs, outside $low to $high"
            }
        }
    }
    lappend lines "status [list $status]"
    moot::write_text [file join $folder flips.tcl] "[join $lines \n]\n"
    if {$status ne "ok"} {
        moot::run_error $status
    }
}
