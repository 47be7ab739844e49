# Local mismatch from kit Monte Carlo

# moot kit runs the kit's mismatch section at tt and 27 C on pairs of identical devices,
# at every W x L that the cell draws and on a grid around each, and measures for each
# pair the difference of constant-current thresholds and the relative difference of
# beta. Every instance draws its own mismatch, so one ngspice run holds all the pairs
# of a grid point. doc/model.md gives the bias points.
#
# Between grid points the pair sigma follows A(W, L) / sqrt(W L), with
#   A(W, L) = c0 + c1 / L + c2 / W + c3 / (W L)
# fitted by least squares to each device type. These are the terms of the SKY130
# models' own geometry factors on the threshold mismatch; the fit fails when any grid
# point lies more than 20 % from it.

namespace eval moot::pelgrom {
    variable drain 0.05
    variable step 0.01
    variable current_per_square 1e-7
    variable chunk 50
    variable residual_limit 0.20
    variable least_samples 200
    variable beta_backoff 0.3
}

# Grid of each device type: for every drawn W x L, the points W and 2 W by L and 2 L,
# 4 W by L, W by 4 L and 4 W by 4 L. Returns a dict of type to a sorted list of {w l}.
proc moot::pelgrom::grid {devices} {
    set grid {}
    dict for {role device} $devices {
        set type [dict get $device type]
        set w [dict get $device w]
        set l [dict get $device l]
        foreach {a b} {1 1 2 1 1 2 2 2 4 1 1 4 4 4} {
            dict lappend grid $type [list [format %.6g [expr {$a * $w}]] [format %.6g [expr {$b * $l}]]]
        }
    }
    dict for {type points} $grid {
        dict set grid $type [lsort -real -index 0 [lsort -real -index 1 [lsort -unique $points]]]
    }
    return $grid
}

# Write the deck of one grid point: samples pairs, a gate sweep at a small drain voltage.
proc moot::pelgrom::deck {kit type w l samples seed supply} {
    variable drain
    variable step
    variable chunk
    set lines [list "Mismatch pairs, [dict get $kit name], $type $w x $l um, seed $seed"]
    lappend lines {*}[moot::kits::model_lines $kit tt 1] ".option seed=$seed" ".temp 27" \
        "* Sweep the gate magnitude on g; a pfet sees it below its source at the supply." \
        "vsweep g 0 0" "vsupply s 0 $supply" "egate gp s g 0 -1"
    if {$type eq "nfet"} {
        lappend lines "vdrain d 0 $drain"
    } else {
        lappend lines "vdrain d 0 [expr {$supply - $drain}]"
    }
    set model [dict get $kit $type]
    set meters {}
    for {set i 0} {$i < 2 * $samples} {incr i} {
        if {$type eq "nfet"} {
            lappend lines "vm$i d d$i 0" [moot::kits::instance $kit m$i $model d$i g 0 0 $w $l]
        } else {
            lappend lines "vm$i d$i d 0" [moot::kits::instance $kit m$i $model d$i gp s s $w $l]
        }
        lappend meters "i(vm$i)"
    }
    lappend lines ".control" "set wr_singlescale" "dc vsweep 0 $supply $step"
    for {set first 0} {$first < [llength $meters]} {incr first $chunk} {
        lappend lines "wrdata sweep_$first.txt [join [lrange $meters $first [expr {$first + $chunk - 1}]]]"
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# Read the sweeps of one run: {gates currents}, currents a list per device of magnitudes.
proc moot::pelgrom::read_sweeps {folder devices} {
    variable chunk
    set gates {}
    set currents {}
    for {set first 0} {$first < $devices} {incr first $chunk} {
        set count [expr {min($chunk, $devices - $first)}]
        set rows [moot::spice::read_table [file join $folder sweep_$first.txt] [expr {1 + $count}]]
        if {$first == 0} {
            set gates [lmap row $rows {lindex $row 0}]
        } elseif {[llength $rows] != [llength $gates]} {
            moot::run_error "$folder/sweep_$first.txt has [llength $rows] points, not [llength $gates]"
        }
        for {set j 1} {$j <= $count} {incr j} {
            lappend currents [lmap row $rows {expr {abs([lindex $row $j])}}]
        }
    }
    list $gates $currents
}

# Constant-current threshold of one swept device, by interpolation of log Id.
proc moot::pelgrom::threshold {gates currents target} {
    set previous_gate ""
    set previous_current ""
    foreach gate $gates current $currents {
        if {$previous_gate ne "" && $previous_current > 0 && $previous_current < $target && $current >= $target} {
            set y0 [expr {log($previous_current)}]
            set y1 [expr {log($current)}]
            return [expr {$previous_gate + (log($target) - $y0) * ($gate - $previous_gate) / ($y1 - $y0)}]
        }
        set previous_gate $gate
        set previous_current $current
    }
    return ""
}

# Sample standard deviation of a list.
proc moot::pelgrom::sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        moot::run_error "a standard deviation needs two values, not $count"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    expr {sqrt($sum / ($count - 1))}
}

# Measure one grid point from its run folder: a dict of sigma_dvth (V), sigma_dbeta (a
# fraction) and mean_vth (V). dbeta/beta compares the two currents at equal overdrive,
# 0.3 V below full gate drive on the first device and dVth lower on the second, so that
# a pure threshold difference leaves no beta difference.
proc moot::pelgrom::measure {folder w l samples} {
    variable current_per_square
    variable beta_backoff
    lassign [read_sweeps $folder [expr {2 * $samples}]] gates currents
    set target [expr {$current_per_square * $w / $l}]
    set thresholds {}
    set index 0
    foreach sweep $currents {
        set vth [threshold $gates $sweep $target]
        if {$vth eq ""} {
            moot::run_error [format "device %d of %s never reaches %.3g A" $index $folder $target]
        }
        lappend thresholds $vth
        incr index
    }
    set reference [expr {[lindex $gates end] - $beta_backoff}]
    set dvth {}
    set dbeta {}
    foreach {vth1 vth2} $thresholds {sweep1 sweep2} $currents {
        set difference [expr {$vth1 - $vth2}]
        if {abs($difference) >= $beta_backoff} {
            moot::run_error [format "a pair of %s differs by %.0f mV in threshold, beyond the %.0f mV that the beta comparison allows" \
                $folder [expr {1000 * $difference}] [expr {1000 * $beta_backoff}]]
        }
        set on1 [moot::butterfly::interpolate [lmap g $gates i $sweep1 {list $g $i}] $reference]
        set on2 [moot::butterfly::interpolate [lmap g $gates i $sweep2 {list $g $i}] [expr {$reference - $difference}]]
        lappend dvth $difference
        lappend dbeta [expr {2.0 * ($on1 - $on2) / ($on1 + $on2)}]
    }
    dict create sigma_dvth [sigma $dvth] sigma_dbeta [sigma $dbeta] \
        mean_vth [expr {[tcl::mathop::+ {*}$thresholds] / double([llength $thresholds])}]
}

# Solve a small linear system by Gaussian elimination with partial pivoting.
proc moot::pelgrom::solve {matrix vector} {
    set n [llength $vector]
    for {set i 0} {$i < $n} {incr i} {
        set pivot $i
        for {set k [expr {$i + 1}]} {$k < $n} {incr k} {
            if {abs([lindex $matrix $k $i]) > abs([lindex $matrix $pivot $i])} {
                set pivot $k
            }
        }
        if {abs([lindex $matrix $pivot $i]) < 1e-300} {
            moot::run_error "the geometry fit is singular: the grid does not separate its terms"
        }
        if {$pivot != $i} {
            set row [lindex $matrix $i]
            lset matrix $i [lindex $matrix $pivot]
            lset matrix $pivot $row
            set value [lindex $vector $i]
            lset vector $i [lindex $vector $pivot]
            lset vector $pivot $value
        }
        for {set k [expr {$i + 1}]} {$k < $n} {incr k} {
            set factor [expr {[lindex $matrix $k $i] / [lindex $matrix $i $i]}]
            for {set j $i} {$j < $n} {incr j} {
                lset matrix $k $j [expr {[lindex $matrix $k $j] - $factor * [lindex $matrix $i $j]}]
            }
            lset vector $k [expr {[lindex $vector $k] - $factor * [lindex $vector $i]}]
        }
    }
    set result [lrepeat $n 0.0]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $vector $i]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set sum [expr {$sum - [lindex $matrix $i $j] * [lindex $result $j]}]
        }
        lset result $i [expr {$sum / [lindex $matrix $i $i]}]
    }
    return $result
}

# Terms of the geometry form at one size.
proc moot::pelgrom::terms {w l} {
    list 1.0 [expr {1.0 / $l}] [expr {1.0 / $w}] [expr {1.0 / ($w * $l)}]
}

# Pair sigma of the geometry form at one size, in V.
proc moot::pelgrom::form {coefficients w l} {
    set area [expr {0.0}]
    foreach c $coefficients t [terms $w $l] {
        set area [expr {$area + $c * $t}]
    }
    expr {$area / sqrt($w * $l)}
}

# Fit the geometry form to points {w l sigma}: {coefficients residuals}, where each
# residual is |fit - measured| / measured. The fit weights each point by 1 / sigma, so
# that it minimises the relative error.
proc moot::pelgrom::fit {points} {
    set count [llength [terms 1 1]]
    if {[llength $points] <= $count} {
        moot::run_error "the geometry fit needs more than $count grid points, not [llength $points]"
    }
    set normal [lrepeat $count [lrepeat $count 0.0]]
    set right [lrepeat $count 0.0]
    foreach point $points {
        lassign $point w l sigma
        set scale [expr {1.0 / ($sigma * sqrt($w * $l))}]
        set row [lmap t [terms $w $l] {expr {$t * $scale}}]
        for {set i 0} {$i < $count} {incr i} {
            for {set j 0} {$j < $count} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] + [lindex $row $i] * [lindex $row $j]}]
            }
            lset right $i [expr {[lindex $right $i] + [lindex $row $i]}]
        }
    }
    set coefficients [solve $normal $right]
    set residuals [lmap point $points {
        lassign $point w l sigma
        expr {abs([form $coefficients $w $l] - $sigma) / $sigma}
    }]
    list $coefficients $residuals
}

# Fail a grid point whose pairs show no threshold mismatch, as from a section that
# gives every device the same draw or none.
proc moot::pelgrom::check_mismatch {type w l sigma} {
    if {$sigma < 1e-6} {
        moot::run_error [format "the %s pair at %s x %s um shows no threshold mismatch (%.3g mV)" \
            $type $w $l [expr {1000 * $sigma}]]
    }
}

# Fail a fit whose worst residual exceeds the limit; returns the worst residual.
proc moot::pelgrom::check_fit {type residuals} {
    variable residual_limit
    set worst [tcl::mathfunc::max {*}$residuals]
    if {$worst > $residual_limit} {
        moot::run_error [format "the geometry form misses the %s mismatch by %.1f %% at one grid point, over the %.0f %% limit" \
            $type [expr {100 * $worst}] [expr {100 * $residual_limit}]]
    }
    return $worst
}

# Pick the device with the larger pair sigma at its drawn size: {role sigma}.
proc moot::pelgrom::larger {sigmas} {
    set best ""
    dict for {role sigma} $sigmas {
        if {$best eq "" || $sigma > [lindex $best 1]} {
            set best [list $role $sigma]
        }
    }
    return $best
}

# Run the Monte Carlo of every grid point, fit each device type and write pelgrom.csv
# and pelgrom.tcl beside the parameter file. Returns a dict of type to its rows and fit.
proc moot::pelgrom::run {kit devices folder samples workers command_line} {
    variable least_samples
    variable drain
    variable current_per_square
    if {![string is integer -strict $samples] || $samples < $least_samples} {
        moot::input_error "the mismatch needs at least $least_samples samples a point, not '$samples'"
    }
    set supply [moot::kits::typical_supply $kit]
    set grid [grid $devices]
    set jobs {}
    set seed 0
    dict for {type points} $grid {
        foreach point $points {
            lassign $point w l
            incr seed
            lappend jobs [list [file join $folder runs pelgrom_${type}_${w}_$l] pairs \
                [deck $kit $type $w $l $samples $seed $supply]]
        }
    }
    moot::progress kit [format "mismatch: %d grid points, %d pairs each, at tt and 27 C, Id = %g A x W/L at |Vds| = %g V" \
        [llength $jobs] $samples $current_per_square $drain]
    set start [clock milliseconds]
    moot::spice::run_all $kit $jobs $workers
    moot::progress kit [format "%d ngspice runs in %.1f s" [llength $jobs] [expr {([clock milliseconds] - $start) / 1000.0}]]

    # Measure and fit each device type.
    set result {}
    set csv [list "device,w_um,l_um,samples,sigma_dvth_mv,sigma_dbeta_pct,avt_mv_um"]
    moot::progress kit [format "%-5s %6s %6s %8s %12s %12s %12s %10s %9s" device "W (um)" "L (um)" samples \
        "dVth (mV)" "dbeta (%)" "A_VT (mV um)" "fit (mV)" "residual"]
    dict for {type points} $grid {
        set measured {}
        foreach point $points {
            lassign $point w l
            set run [file join $folder runs pelgrom_${type}_${w}_$l]
            set values [measure $run $w $l $samples]
            check_mismatch $type $w $l [dict get $values sigma_dvth]
            lappend measured [list $w $l [dict get $values sigma_dvth] [dict get $values sigma_dbeta]]
        }
        lassign [fit [lmap m $measured {lrange $m 0 2}]] coefficients residuals
        set rows {}
        foreach m $measured residual $residuals {
            lassign $m w l dvth dbeta
            set avt [expr {1000 * $dvth * sqrt($w * $l)}]
            set fitted [expr {1000 * [form $coefficients $w $l]}]
            moot::progress kit [format "%-5s %6s %6s %8d %12.2f %12.3f %12.3f %10.2f %8.1f%%" $type $w $l $samples \
                [expr {1000 * $dvth}] [expr {100 * $dbeta}] $avt $fitted [expr {100 * $residual}]]
            lappend csv [format "%s,%s,%s,%d,%.4f,%.4f,%.4f" $type $w $l $samples \
                [expr {1000 * $dvth}] [expr {100 * $dbeta}] $avt]
            lappend rows [dict create w $w l $l sigma_dvth $dvth sigma_dbeta $dbeta residual $residual]
        }
        set worst [check_fit $type $residuals]
        dict set result $type [dict create rows $rows coefficients $coefficients worst $worst]
    }
    set csv_path [file join $folder pelgrom.csv]
    moot::write_text $csv_path "[join $csv \n]\n"
    write_file [file join $folder pelgrom.tcl] [dict get $kit name] $result $command_line
    moot::progress kit "wrote $csv_path"

    # Name the cell device of largest mismatch.
    set drawn {}
    dict for {role device} $devices {
        dict set drawn $role [sigma_at $result [dict get $device type] [dict get $device w] [dict get $device l]]
    }
    lassign [larger $drawn] role value
    moot::progress kit [format "largest pair sigma among the cell's devices: %s, %.2f mV" $role [expr {1000 * $value}]]
    return $result
}

# Pair sigma of a device type at a size: the measured one at a grid point, the
# geometry form between them.
proc moot::pelgrom::sigma_at {result type w l} {
    foreach row [dict get $result $type rows] {
        if {abs([dict get $row w] - $w) < 1e-9 && abs([dict get $row l] - $l) < 1e-9} {
            return [dict get $row sigma_dvth]
        }
    }
    form [dict get $result $type coefficients] $w $l
}

# Write the geometry form of each device type for later steps.
proc moot::pelgrom::write_file {path kit result command_line} {
    set lines [list "# Mismatch geometry form of the bitcell devices, $kit" \
        "# Generated by $command_line, from ngspice Monte Carlo of the kit's mismatch section. Do not edit." \
        "# Pair sigma(dVth) in V = (c0 + c1 / L + c2 / W + c3 / (W L)) / sqrt(W L), W and L in um."]
    dict for {type entry} $result {
        lappend lines [list form $type [lmap c [dict get $entry coefficients] {format %.6g $c}]]
    }
    moot::write_text $path "[join $lines \n]\n"
}

# Read the tables that moot kit wrote beside a parameter file: a dict of type to its
# rows and coefficients, as run returns it.
proc moot::pelgrom::read_files {folder} {
    set csv_path [file join $folder pelgrom.csv]
    set lines [split [string trim [moot::read_text $csv_path "mismatch table"]] \n]
    if {[lindex $lines 0] ne "device,w_um,l_um,samples,sigma_dvth_mv,sigma_dbeta_pct,avt_mv_um"} {
        moot::input_error "mismatch table $csv_path has the header '[lindex $lines 0]'"
    }
    set result {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != 7} {
            moot::input_error "mismatch table $csv_path line $number has [llength $fields] fields, not 7"
        }
        lassign $fields type w l samples dvth dbeta avt
        foreach value [list $w $l $dvth $dbeta] {
            if {![moot::is_number $value]} {
                moot::input_error "mismatch table $csv_path line $number holds '$value', not a number"
            }
        }
        set rows [expr {[dict exists $result $type rows] ? [dict get $result $type rows] : {}}]
        lappend rows [dict create w $w l $l sigma_dvth [expr {$dvth / 1000.0}] sigma_dbeta [expr {$dbeta / 100.0}]]
        dict set result $type rows $rows
    }
    set form_path [file join $folder pelgrom.tcl]
    set text [moot::read_text $form_path "mismatch form file"]
    foreach line [split $text \n] {
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} continue
        if {[catch {llength $line} count] || $count != 3 || [lindex $line 0] ne "form" \
            || [llength [lindex $line 2]] != 4} {
            moot::input_error "mismatch form file $form_path has a line that is not 'form TYPE {c0 c1 c2 c3}': $line"
        }
        lassign $line - type coefficients
        foreach value $coefficients {
            if {![moot::is_number $value]} {
                moot::input_error "mismatch form file $form_path: '$value' is not a number"
            }
        }
        if {![dict exists $result $type]} {
            moot::input_error "mismatch form file $form_path has a form of $type, which the table lacks"
        }
        dict set result $type coefficients $coefficients
    }
    dict for {type entry} $result {
        if {![dict exists $entry coefficients]} {
            moot::input_error "mismatch form file $form_path has no form of $type"
        }
    }
    return $result
}
