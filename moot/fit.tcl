# Square-law fit of the kit devices

# moot kit sweeps each bitcell device at its drawn size in ngspice, at every process and
# temperature of the kit's locked limits, and fits the square law of the thesis's
# Table 4.2 to it. doc/model.md gives the method and its bias points:
#   Vth and beta from the transfer sweep at |Vds| of half the supply, where
#          sqrt(Id / (1 + lambda |Vds|)) is steepest: Vth is where that tangent meets
#          zero and beta is twice its slope squared;
#   lambda from the output sweeps, Id = I0 (1 + lambda |Vds|), by least squares over
#          |Vds| from half the supply to the supply, at the overdrive of fit_run below;
#   Ioff, which the square law does not use, at Vgs = 0 and |Vds| of the supply.

namespace eval moot::fit {
    variable step 0.005
    variable window 0.05
    variable gate_step 0.05
}

# Write the sweep deck of the three devices at one process, for every temperature.
# Each temperature gives transfer_T.txt, and output_T_K.txt for each gate magnitude K
# steps of the gate grid, from K = 0, whose last point is the off current.
proc moot::fit::deck {kit devices process temperatures supply} {
    variable step
    variable gate_step
    set half [expr {$supply / 2.0}]
    set lines [list "Square-law fit sweeps, [dict get $kit name], $process"]
    lappend lines {*}[moot::kits::model_lines $kit $process]
    lappend lines ".temp [lindex $temperatures 0]" \
        "* Sweep the gate magnitude on g and the drain magnitude on dr; each pfet sees them" \
        "* below its source at the supply through the inverting sources." \
        "vsweep g 0 0" \
        "vdrain dr 0 $half" \
        "vsupply s 0 $supply" \
        "egate gp s g 0 -1" \
        "edrain dp s dr 0 -1"
    dict for {role device} $devices {
        set model [dict get $kit [dict get $device type]]
        set w [dict get $device w]
        set l [dict get $device l]
        if {[dict get $device type] eq "nfet"} {
            lappend lines "vm_$role dr d_$role 0" \
                [moot::kits::instance $kit m_$role $model d_$role g 0 0 $w $l]
        } else {
            lappend lines "vm_$role d_$role dp 0" \
                [moot::kits::instance $kit m_$role $model d_$role gp s s $w $l]
        }
    }
    set meters [join [lmap role [dict keys $devices] {string cat "i(vm_$role)"}]]
    lappend lines ".control" "set wr_singlescale"
    foreach temp $temperatures {
        lappend lines "option temp=$temp" \
            "alter vdrain dc = $half" \
            "dc vsweep 0 $supply $step" \
            "wrdata transfer_$temp.txt $meters"
        for {set k 0} {$k * $gate_step <= $supply + 1e-9} {incr k} {
            lappend lines "alter vsweep dc = [format %.6g [expr {$k * $gate_step}]]" \
                "dc vdrain 0 $supply $step" \
                "wrdata output_${temp}_$k.txt $meters"
        }
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# Fit lambda to an output sweep: a list of {vds id}.
proc moot::fit::lambda {points supply} {
    set sum_x 0.0
    set sum_y 0.0
    set sum_xx 0.0
    set sum_xy 0.0
    set count 0
    foreach point $points {
        lassign $point x y
        if {$x < $supply / 2.0 - 1e-9} continue
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
        set sum_xx [expr {$sum_xx + $x * $x}]
        set sum_xy [expr {$sum_xy + $x * $y}]
        incr count
    }
    if {$count < 10} {
        moot::run_error "the output sweep has $count points above half the supply, fewer than 10"
    }
    set slope [expr {($count * $sum_xy - $sum_x * $sum_y) / ($count * $sum_xx - $sum_x * $sum_x)}]
    set intercept [expr {($sum_y - $slope * $sum_x) / $count}]
    if {$intercept <= 0} {
        moot::run_error "the output sweep extrapolates to a current of $intercept A at zero drain voltage"
    }
    expr {$slope / $intercept}
}

# Fit Vth and beta to a transfer sweep: a list of {vgs id}, taken at drain voltage vds.
proc moot::fit::threshold {points lambda vds} {
    variable window
    set roots {}
    foreach point $points {
        lassign $point x y
        lappend roots [list $x [expr {sqrt(max($y, 0.0) / (1.0 + $lambda * $vds))}]]
    }
    set step [expr {[lindex $roots 1 0] - [lindex $roots 0 0]}]
    set span [expr {max(1, round($window / $step / 2.0))}]
    set best 0.0
    set vth ""
    for {set i $span} {$i < [llength $roots] - $span} {incr i} {
        lassign [lindex $roots [expr {$i - $span}]] x0 y0
        lassign [lindex $roots [expr {$i + $span}]] x1 y1
        set slope [expr {($y1 - $y0) / ($x1 - $x0)}]
        if {$slope > $best} {
            set best $slope
            lassign [lindex $roots $i] x y
            set vth [expr {$x - $y / $slope}]
        }
    }
    if {$vth eq "" || $best <= 0} {
        moot::run_error "the transfer sweep does not rise"
    }
    list $vth [expr {2.0 * $best * $best}]
}

# Split a sweep table into one {x y} list per device, with magnitudes of the currents.
proc moot::fit::columns {rows roles} {
    set result {}
    set index 1
    foreach role $roles {
        set points {}
        foreach row $rows {
            lappend points [list [lindex $row 0] [expr {abs([lindex $row $index])}]]
        }
        dict set result $role $points
        incr index
    }
    return $result
}

# Fit lambda at one gate magnitude by interpolating between the output sweeps of the
# two grid gates around it.
proc moot::fit::lambda_at {run temp role roles gate supply} {
    variable gate_step
    set k [expr {int(floor($gate / $gate_step + 1e-9))}]
    set top [expr {int(floor($supply / $gate_step + 1e-9))}]
    if {$k < 1 || $k + 1 > $top} {
        moot::run_error [format "the lambda bias of %.3f V lies outside the gate grid" $gate]
    }
    set columns [expr {1 + [llength $roles]}]
    set values {}
    foreach index [list $k [expr {$k + 1}]] {
        set sweep [columns [moot::spice::read_table [file join $run output_${temp}_$index.txt] $columns] $roles]
        lappend values [lambda [dict get $sweep $role] $supply]
    }
    set fraction [expr {$gate / $gate_step - $k}]
    expr {[lindex $values 0] + $fraction * ([lindex $values 1] - [lindex $values 0])}
}

# Fit every device at one process and temperature from its run folder.
# lambda is taken at the overdrive that each inverter device has at the trip point of
# a balanced inverter at the fit supply, (supply - Vtn - |Vtp|) / 2 from first
# thresholds without lambda, since that is where the VTC's gain is set.
proc moot::fit::fit_run {run temp roles supply} {
    set half [expr {$supply / 2.0}]
    set columns [expr {1 + [llength $roles]}]
    set transfer [columns [moot::spice::read_table [file join $run transfer_$temp.txt] $columns] $roles]
    set first {}
    foreach role $roles {
        dict set first $role [lindex [threshold [dict get $transfer $role] 0.0 $half] 0]
    }
    set overdrive [expr {($supply - [dict get $first pulldown] - [dict get $first pullup]) / 2.0}]
    if {$overdrive <= 0} {
        moot::run_error [format "Vtn + |Vtp| = %.3f V is above the fit supply of %g V" \
            [expr {$supply - 2 * $overdrive}] $supply]
    }
    set off [columns [moot::spice::read_table [file join $run output_${temp}_0.txt] $columns] $roles]
    set fits {}
    foreach role $roles {
        set lambda [lambda_at $run $temp $role $roles [expr {[dict get $first $role] + $overdrive}] $supply]
        lassign [threshold [dict get $transfer $role] $lambda $half] vth beta
        set ioff [lindex [dict get $off $role] end 1]
        dict set fits $role [dict create vth $vth beta $beta lambda $lambda ioff $ioff]
    }
    list $overdrive $fits
}

# Run moot kit: fit every device at every process and temperature, write params.tcl.
proc moot::fit::run {kit sizes_path output workers samples command_line} {
    set sizes [moot::sizes::read_file $sizes_path]
    if {![string is integer -strict $samples] || $samples < $moot::pelgrom::least_samples} {
        moot::input_error "the mismatch needs at least $moot::pelgrom::least_samples samples a point, not '$samples'"
    }
    set supply [moot::kits::typical_supply $kit]
    set processes [lsort -unique [lmap corner [moot::kits::corners $kit] {dict get $corner process}]]
    set temperatures [lmap temp [moot::kits::temperatures $kit] {format %g $temp}]

    set devices {}
    foreach {role type} $moot::kits::roles {
        dict set devices $role [dict create type $type model [dict get $kit $type] \
            w [dict get $sizes $role w] l [dict get $sizes $role l]]
    }
    set roles [dict keys $devices]
    moot::progress kit "[dict get $kit name]: fitting [join $roles {, }] from $sizes_path"
    moot::progress kit "processes [join $processes {, }] at [join $temperatures {, }] C, drain bias [expr {$supply / 2.0}] V, $workers workers"

    # Run one sweep deck a process, holding every temperature.
    set folder [file join [file dirname $output] runs]
    set jobs {}
    foreach process $processes {
        lappend jobs [list [file join $folder $process] fit [deck $kit $devices $process $temperatures $supply]]
    }
    set start [clock milliseconds]
    moot::spice::run_all $kit $jobs $workers
    moot::progress kit [format "%d ngspice runs in %.1f s" [llength $jobs] [expr {([clock milliseconds] - $start) / 1000.0}]]

    # Fit each device.
    set fits {}
    moot::progress kit [format "%-9s %-4s %6s %8s %12s %10s %12s %10s" device proc "T (C)" "Vth (V)" "beta (uA/V2)" "lambda (1/V)" "at Vov (V)" "Ioff (pA)"]
    foreach process $processes {
        foreach temp $temperatures {
            if {[catch {fit_run [file join $folder $process] $temp $roles $supply} result options]} {
                if {[lrange [dict get $options -errorcode] 0 1] eq {MOOT INPUT}} {
                    return -options $options $result
                }
                moot::run_error "fit at $process, $temp C: $result"
            }
            lassign $result overdrive device_fits
            dict for {role fit} $device_fits {
                dict set fits $role,$process,$temp $fit
                moot::progress kit [format "%-9s %-4s %6g %8.4f %12.2f %10.4f %12.3f %10.4g" $role $process $temp \
                    [dict get $fit vth] [expr {[dict get $fit beta] * 1e6}] [dict get $fit lambda] $overdrive \
                    [expr {[dict get $fit ioff] * 1e12}]]
            }
        }
    }

    set params [dict create kit [dict get $kit name] supply $supply devices $devices fits $fits]
    moot::params::write_file $output $params $command_line
    moot::progress kit "wrote $output"

    # Measure the local mismatch of every device type.
    moot::pelgrom::run $kit $devices [file dirname $output] $samples $workers $command_line
    return $params
}
