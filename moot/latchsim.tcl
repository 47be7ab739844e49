# Latch benches of the tool

# Two ngspice decks set the latch model against the schematic netlist of
# moot::latch::netlist, as the signoff benches latch_decide and latch_offset do on the
# drawn cell:
#   decide  one latch without mismatch at a corner: the inputs at VDD and VDD - 50 mV
#           through the bit line load, both signs, each at the bench step and at half of
#           it. Tcl reads the waveforms: the decision of each sign and the time from the
#           clock edge at 50 % to the rising output at 90 % of the supply;
#   offset  latches of the kit's mismatch section in one deck, each with its own input
#           difference, found by bisection to the resolution inside one ngspice run, so
#           that every latch keeps its draw; then each latch decides again at both ends
#           of its final interval, at the bench step and at half of it.
# Each input is a bit line: its load capacitance, charged by the source through 1 Mohm,
# which holds it for 30 ns at 30 fF, so the bit line floats through the decision.

namespace eval moot::latch {
    variable clock_delay 100e-12
    variable clock_rise 20e-12
    variable window 1e-9
    variable bench_step 2e-12
    variable overdrive 0.05
    variable bitline_resistance 1e6
    variable resolution 0.1e-3
}

# Lines shared by both decks: models, temperature, supply, clock and the latch.
proc moot::latch::deck_head {kit title process mismatch temp vdd sizes offsets} {
    variable clock_delay
    variable clock_rise
    variable window
    set lines [list $title]
    lappend lines {*}[moot::kits::model_lines $kit $process $mismatch] ".temp $temp" \
        [netlist $kit $sizes $offsets] \
        "vvdd vdd 0 $vdd" \
        [format "vclk clk 0 pulse(0 %g %g %g %g %g %g)" $vdd $clock_delay $clock_rise $clock_rise \
            [expr {2 * $window}] [expr {4 * $window}]]
    return $lines
}

# Lines of one latch with its two bit lines: INN at level, INP a source above it.
proc moot::latch::bench_latch {index level difference load_ff} {
    variable bitline_resistance
    set load [format %gf $load_ff]
    list "vn$index sn$index 0 $level" "vd$index sp$index sn$index $difference" \
        "rp$index sp$index inp$index [format %g $bitline_resistance]" "cp$index inp$index 0 $load" \
        "rn$index sn$index inn$index [format %g $bitline_resistance]" "cn$index inn$index 0 $load" \
        "x$index clk inp$index inn$index outp$index outn$index vdd 0 sense_latch"
}

# Write the decide deck of one corner: cases p (INP at VDD) and n (INN at VDD), each at
# the bench step and at half of it, into decide_CASE_STEP.txt.
proc moot::latch::decide_deck {kit sizes corner {offsets {}}} {
    variable clock_delay
    variable window
    variable bench_step
    variable overdrive
    dict with corner {}
    set lines [deck_head $kit "sense_latch decide, [dict get $kit name], $name: $process, $temp C, $vdd V" \
        $process 0 $temp $vdd $sizes $offsets]
    set low [format %.6g [expr {$vdd - $overdrive}]]
    lappend lines {*}[bench_latch 0 $low $overdrive [dict get $sizes load_ff]]
    set stop [format %g [expr {$clock_delay + $window}]]
    lappend lines ".save v(clk) v(outp0) v(outn0)" ".control" "set wr_singlescale"
    foreach case {p n} level [list $low $vdd] difference [list $overdrive -$overdrive] {
        foreach step {1 2} {
            set largest [format %g [expr {$bench_step / $step}]]
            lappend lines "alter vn0 dc = $level" "alter vd0 dc = $difference" \
                "tran $largest $stop 0 $largest" \
                "wrdata decide_${case}_$step.txt v(clk) v(outp0) v(outn0)" "destroy all"
        }
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# First time at which a column of rows crosses a level in a direction, by interpolation,
# from a start time on; "" when it never does.
proc moot::latch::crossing {rows column level direction {from 0.0}} {
    set previous ""
    foreach row $rows {
        set time [lindex $row 0]
        set value [lindex $row $column]
        if {$previous ne "" && $time >= $from} {
            lassign $previous t0 v0
            if {($direction > 0 && $v0 < $level && $value >= $level) || ($direction < 0 && $v0 > $level && $value <= $level)} {
                return [expr {$t0 + ($level - $v0) * ($time - $t0) / ($value - $v0)}]
            }
        }
        set previous [list $time $value]
    }
    return ""
}

# Read one decide waveform {time clk outp outn}: decision +1 (OUTP high), -1 or 0, and
# the time from the clock at 50 % to the rising output at 90 %.
proc moot::latch::decide_case {path vdd} {
    set rows [moot::spice::read_table $path 4]
    lassign [lindex $rows end] - - outp outn
    set decision 0
    if {$outp > 0.9 * $vdd && $outn < 0.1 * $vdd} {
        set decision 1
    } elseif {$outn > 0.9 * $vdd && $outp < 0.1 * $vdd} {
        set decision -1
    }
    set edge [crossing $rows 1 [expr {0.5 * $vdd}] 1]
    if {$edge eq ""} {
        moot::run_error "the clock in $path never reaches half the supply"
    }
    set time ""
    if {$decision != 0} {
        set column [expr {$decision > 0 ? 2 : 3}]
        set rise [crossing $rows $column [expr {0.9 * $vdd}] 1 $edge]
        if {$rise ne ""} {
            set time [expr {$rise - $edge}]
        }
    }
    dict create decision $decision time $time
}

# Read a decide run: a dict of errors (wrong or missing decisions at the bench step),
# time (slower sign, s), times by case and the largest change of the time between the
# step and its half. A decision that the halved step changes is a run error.
proc moot::latch::decide_read {folder vdd} {
    set errors 0
    set times {}
    set change 0.0
    foreach case {p n} expected {1 -1} {
        set full [decide_case [file join $folder decide_${case}_1.txt] $vdd]
        set half [decide_case [file join $folder decide_${case}_2.txt] $vdd]
        if {[dict get $full decision] != [dict get $half decision]} {
            moot::run_error "in $folder, case $case decides [dict get $full decision] at the bench step and [dict get $half decision] at half of it"
        }
        if {[dict get $full decision] != $expected} {
            incr errors
            continue
        }
        dict set times $case [dict get $full time]
        if {[dict get $full time] ne "" && [dict get $half time] ne ""} {
            set change [expr {max($change, abs([dict get $full time] - [dict get $half time]))}]
        }
    }
    set slower ""
    if {$errors == 0} {
        set slower [tcl::mathfunc::max {*}[dict values $times]]
    }
    dict create errors $errors time $slower times $times step_change $change
}

# Write the offset deck: samples latches at one corner, of the mismatch section or with
# planted gate offsets, INN at VDD - 25 mV, a bisection on INP - INN over +-range to the
# resolution, then each latch one resolution outside both ends of its interval at the
# bench step and at half of it. Writes offset.txt, one line a latch: index, low, high,
# and the four decisions (1 for OUTP high).
proc moot::latch::offset_deck {kit sizes corner samples seed range {mismatch 1} {offsets {}}} {
    variable clock_delay
    variable window
    variable bench_step
    variable overdrive
    variable resolution
    dict with corner {}
    set lines [deck_head $kit "sense_latch offset, [dict get $kit name], $name: $process, $temp C, $vdd V, seed $seed" \
        $process $mismatch $temp $vdd $sizes $offsets]
    lappend lines ".option seed=$seed"
    set level [format %.6g [expr {$vdd - $overdrive / 2.0}]]
    set saved {}
    for {set k 0} {$k < $samples} {incr k} {
        lappend lines {*}[bench_latch $k $level 0 [dict get $sizes load_ff]]
        lappend saved "v(outp$k)" "v(outn$k)"
    }
    set stop [format %g [expr {$clock_delay + $window}]]
    set iterations [expr {int(ceil(log(2.0 * $range / $resolution) / log(2.0)))}]
    set read_at [format %g [expr {$clock_delay + $window - $bench_step}]]
    lappend lines ".save [join $saved]" ".control"

    # Make every control vector before the first analysis, so that it lives in the
    # constant plot and keeps its value across the analyses.
    for {set k 0} {$k < $samples} {incr k} {
        lappend lines "let lo$k = [format %g [expr {-$range}]]" "let hi$k = [format %g $range]" "let mid$k = 0" \
            "let glo$k = 0" "let ghi$k = 0"
        foreach end {lo hi} {
            foreach step {1 2} {
                lappend lines "let d${end}${step}_$k = -1"
            }
        }
    }
    lappend lines "repeat $iterations"
    for {set k 0} {$k < $samples} {incr k} {
        lappend lines "let mid$k = (lo$k + hi$k) / 2" "alter vd$k dc = \$&mid$k"
    }
    lappend lines "tran $bench_step $stop 0 $bench_step"
    for {set k 0} {$k < $samples} {incr k} {
        lappend lines "meas tran p$k find v(outp$k) at=$read_at" "meas tran n$k find v(outn$k) at=$read_at" \
            "if p$k gt n$k" "let hi$k = mid$k" "else" "let lo$k = mid$k" "end"
    }
    lappend lines "destroy all" "end"

    # Decide again one resolution outside each end of the interval, at the bench step
    # and at half of it, so that a flip point that the halved step moves by less than
    # the resolution still gives the same decisions.
    for {set k 0} {$k < $samples} {incr k} {
        lappend lines "let glo$k = lo$k - $resolution" "let ghi$k = hi$k + $resolution"
    }
    foreach end {lo hi} {
        foreach step {1 2} {
            set largest [format %g [expr {$bench_step / $step}]]
            for {set k 0} {$k < $samples} {incr k} {
                lappend lines "alter vd$k dc = \$&g$end$k"
            }
            lappend lines "tran $largest $stop 0 $largest"
            for {set k 0} {$k < $samples} {incr k} {
                lappend lines "meas tran p$k find v(outp$k) at=$read_at" "meas tran n$k find v(outn$k) at=$read_at" \
                    "let d${end}${step}_$k = p$k gt n$k"
            }
            lappend lines "destroy all"
        }
    }
    lappend lines "echo \"index low high low_full high_full low_half high_half\" > offset.txt"
    for {set k 0} {$k < $samples} {incr k} {
        lappend lines "echo \"$k \$&lo$k \$&hi$k \$&dlo1_$k \$&dhi1_$k \$&dlo2_$k \$&dhi2_$k\" >> offset.txt"
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# Read an offset run: a list of offsets (V), the middle of each final interval, failing
# where the decisions outside the interval are not low below it and high above it at
# both steps.
proc moot::latch::offset_read {folder samples} {
    set path [file join $folder offset.txt]
    set lines [lrange [split [string trim [moot::read_text $path "offset table"]] \n] 1 end]
    if {[llength $lines] != $samples} {
        moot::run_error "$path holds [llength $lines] latches, not $samples"
    }
    set offsets {}
    foreach line $lines {
        if {[llength $line] != 7} {
            moot::run_error "$path has a line of [llength $line] fields, not 7: $line"
        }
        lassign $line index low high low_full high_full low_half high_half
        foreach value [lrange $line 1 end] {
            if {![moot::is_number $value]} {
                moot::run_error "$path: latch $index holds '$value', not a number"
            }
        }
        if {$low_full != 0 || $high_full != 1 || $low_half != 0 || $high_half != 1} {
            moot::run_error [format "%s: latch %d does not flip inside %.2f to %.2f mV at both steps (decisions %s), out of the search range or moved by the halved step" \
                $path $index [expr {1000 * $low}] [expr {1000 * $high}] [lrange $line 3 end]]
        }
        lappend offsets [expr {($low + $high) / 2.0}]
    }
    return $offsets
}
