# Latch device characterisation

# moot latch fits the square law to every device geometry that the latch may draw, one
# finger each, at every corner of the kit's latch limits, and measures the mismatch of
# the nfet geometries of the input and cross-coupled pairs there. It writes
# build/kit/KIT/latch/devices.tcl beside the bitcell's files of moot kit, which it leaves
# alone. One deck a corner holds every geometry, since loading the kit's models costs
# more than the sweeps. doc/latch.md gives the bias points:
#   vth, beta, lambda  as moot kit fits them, from the transfer sweep at |Vds| of half the
#                      supply and the output sweep at an overdrive of 0.5 V;
#   theta              the velocity-saturation factor of Id = beta / 2 Vov^2 / (1 + theta
#                      Vov), fitted by least squares to the same transfer sweep from 0.1 V
#                      above Vth to the supply, where the latch's pairs work;
#   body               nfet thresholds with the source raised above the body, by the same
#                      tangent, every 0.2 V up to 1.2 V;
#   beta_on            the triode square law at full gate drive, fitted to the output
#                      sweep at |Vgs| of the supply up to half the supply or the overdrive;
#   i_on               the current at full gate and drain drive, as measured;
#   c_drain, c_gate    the drain (or source) and the gate capacitance from an AC analysis at
#                      1 MHz, the node at 0.75 of the supply and the other terminals at the
#                      device's own rail, the bias of the latch's nodes as it evaluates;
#   c_gd               the gate-drain overlap capacitance, the device off with its gate at
#                      its rail and its drain at 0.75 of the supply, from the drain's
#                      current under an AC gate;
#   mismatch           pairs of the corner's mismatch section, measured as moot kit does.

namespace eval moot::latch {
    variable sweep_step 0.005
    variable gate_points 20
    variable lambda_overdrive 0.5
    variable body_biases {0.2 0.4 0.6 0.8 1.0 1.2}
    variable cap_frequency 1e6
    variable cap_node 0.75
}

# Name of a geometry: TYPE_W_L.
proc moot::latch::geometry_name {type w l} {
    format "%s_%s_%s" $type [format %g $w] [format %g $l]
}

# Write the sweep deck of one corner for a list of geometries {name type w l}.
proc moot::latch::fit_deck {kit corner geometries} {
    variable sweep_step
    variable gate_points
    variable body_biases
    variable cap_frequency
    variable cap_node
    dict with corner {}
    set half [format %.6g [expr {$vdd / 2.0}]]
    set node [format %.6g [expr {$cap_node * $vdd}]]
    set lines [list "Latch device sweeps, [dict get $kit name], $name: $process, $temp C, $vdd V"]
    lappend lines {*}[moot::kits::model_lines $kit $process] ".temp $temp" \
        "* Sweep the gate magnitude on g and the drain magnitude on dr; each pfet sees them" \
        "* below its source at the supply through the inverting sources." \
        "vsweep g 0 0" "vdrain dr 0 $half" "vsupply s 0 $vdd" "egate gp s g 0 -1" "edrain dp s dr 0 -1"
    set meters {}
    set body_meters {}
    set caps {}
    set index 0
    foreach geometry $geometries {
        lassign $geometry - type w l
        set model [dict get $kit $type]
        if {$type eq "nfet"} {
            lappend lines "vm$index dr d$index 0" [moot::kits::instance $kit m$index $model d$index g 0 0 $w $l]
            set k 0
            foreach bias $body_biases {
                lappend lines "vsb${index}_$k sb${index}_$k 0 $bias" "egb${index}_$k gb${index}_$k sb${index}_$k g 0 1" \
                    "vdb${index}_$k db${index}_$k sb${index}_$k $half" "vmb${index}_$k db${index}_$k dbm${index}_$k 0" \
                    [moot::kits::instance $kit mb${index}_$k $model dbm${index}_$k gb${index}_$k sb${index}_$k 0 $w $l]
                lappend body_meters "i(vmb${index}_$k)"
                incr k
            }
            lappend lines "vcd$index cd$index 0 dc $node ac 1" [moot::kits::instance $kit mcd$index $model cd$index 0 0 0 $w $l] \
                "vcg$index cg$index 0 dc $node ac 1" [moot::kits::instance $kit mcg$index $model 0 cg$index 0 0 $w $l] \
                "vgg$index gg$index 0 dc 0 ac 1" "vgd$index gd$index 0 dc $node" \
                [moot::kits::instance $kit mgd$index $model gd$index gg$index 0 0 $w $l]
        } else {
            set low [format %.6g [expr {$vdd - $cap_node * $vdd}]]
            lappend lines "vm$index d$index dp 0" [moot::kits::instance $kit m$index $model d$index gp s s $w $l] \
                "vcd$index cd$index 0 dc $node ac 1" [moot::kits::instance $kit mcd$index $model cd$index s s s $w $l] \
                "vcg$index cg$index 0 dc $node ac 1" [moot::kits::instance $kit mcg$index $model s cg$index s s $w $l] \
                "vgg$index gg$index 0 dc $vdd ac 1" "vgd$index gd$index 0 dc $low" \
                [moot::kits::instance $kit mgd$index $model gd$index gg$index s s $w $l]
        }
        lappend meters "i(vm$index)"
        lappend caps $index
        incr index
    }
    lappend lines ".control" "set wr_singlescale" "dc vsweep 0 $vdd $sweep_step" "wrdata transfer.txt [join $meters]"
    if {[llength $body_meters] > 0} {
        lappend lines "wrdata body.txt [join $body_meters]"
    }
    for {set k 1} {$k <= $gate_points} {incr k} {
        lappend lines "alter vsweep dc = [format %.6g [expr {$k * $vdd / $gate_points}]]" \
            "dc vdrain 0 $vdd $sweep_step" "wrdata output_$k.txt [join $meters]"
    }
    lappend lines "ac lin 1 $cap_frequency $cap_frequency" "echo \"index c_drain c_gate c_gd\" > caps.txt"
    foreach index $caps {
        lappend lines "let cd$index = abs(imag(i(vcd$index))) / (2 * pi * $cap_frequency)" \
            "let cg$index = abs(imag(i(vcg$index))) / (2 * pi * $cap_frequency)" \
            "let cgd$index = abs(imag(i(vgd$index))) / (2 * pi * $cap_frequency)" \
            "echo \"$index \$&cd$index \$&cg$index \$&cgd$index\" >> caps.txt"
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# Fit beta of the triode square law at full gate drive to an output sweep {vds id}.
proc moot::latch::fit_triode {points overdrive vdd} {
    set top [expr {min($overdrive, $vdd / 2.0)}]
    set sum_if 0.0
    set sum_ff 0.0
    foreach point $points {
        lassign $point vds id
        if {$vds <= 0 || $vds > $top + 1e-9} continue
        set form [expr {$overdrive * $vds - $vds * $vds / 2.0}]
        set sum_if [expr {$sum_if + $id * $form}]
        set sum_ff [expr {$sum_ff + $form * $form}]
    }
    if {$sum_ff <= 0} {
        moot::run_error "the output sweep at full gate drive has no point in the triode region"
    }
    expr {$sum_if / $sum_ff}
}

# Fit theta of Id = beta / 2 Vov^2 (1 + lambda Vds) / (1 + theta Vov) to a transfer sweep
# {vgs id} at drain voltage vds, over Vov from 0.1 V to the supply: theta Vov =
# beta Vov^2 (1 + lambda Vds) / (2 Id) - 1, by least squares through the origin.
proc moot::latch::fit_theta {points vth beta lambda vds vdd} {
    set sum_xy 0.0
    set sum_xx 0.0
    foreach point $points {
        lassign $point vgs id
        set overdrive [expr {$vgs - $vth}]
        if {$overdrive < 0.1 || $vgs > $vdd + 1e-9 || $id <= 0} continue
        set y [expr {$beta * $overdrive * $overdrive * (1.0 + $lambda * $vds) / (2.0 * $id) - 1.0}]
        set sum_xy [expr {$sum_xy + $overdrive * $y}]
        set sum_xx [expr {$sum_xx + $overdrive * $overdrive}]
    }
    if {$sum_xx <= 0} {
        moot::run_error "the transfer sweep has no point 0.1 V above the threshold of [format %.3f $vth] V"
    }
    expr {max(0.0, $sum_xy / $sum_xx)}
}

# Fit every geometry of one corner from its run folder: a dict of name to its fit.
proc moot::latch::fit_corner {folder corner geometries} {
    variable gate_points
    variable lambda_overdrive
    variable body_biases
    dict with corner {}
    set half [expr {$vdd / 2.0}]
    set names [lmap geometry $geometries {lindex $geometry 0}]
    set columns [expr {1 + [llength $names]}]
    set transfer [moot::fit::columns [moot::spice::read_table [file join $folder transfer.txt] $columns] $names]
    set outputs {}
    for {set k 1} {$k <= $gate_points} {incr k} {
        lappend outputs [moot::fit::columns [moot::spice::read_table [file join $folder output_$k.txt] $columns] $names]
    }
    set nfets [lmap geometry $geometries {expr {[lindex $geometry 1] eq "nfet" ? [lindex $geometry 0] : [continue]}}]
    set body {}
    if {[llength $nfets] > 0} {
        set body_names {}
        foreach name $nfets {
            foreach bias $body_biases {
                lappend body_names $name,$bias
            }
        }
        set body [moot::fit::columns [moot::spice::read_table [file join $folder body.txt] [expr {1 + [llength $body_names]}]] $body_names]
    }
    set cap_rows [lrange [split [string trim [moot::read_text [file join $folder caps.txt] "capacitance table"]] \n] 1 end]
    if {[llength $cap_rows] != [llength $names]} {
        moot::run_error "$folder/caps.txt has [llength $cap_rows] rows, not [llength $names]"
    }

    set fits {}
    foreach geometry $geometries cap_row $cap_rows {
        lassign $geometry name type w l
        set first [lindex [moot::fit::threshold [dict get $transfer $name] 0.0 $half] 0]

        # Take lambda between the two output sweeps around the lambda overdrive.
        set gate [expr {$first + $lambda_overdrive}]
        set position [expr {$gate / $vdd * $gate_points}]
        set k [expr {int(floor($position))}]
        if {$k < 1 || $k >= $gate_points} {
            moot::run_error [format "%s at %s: the lambda bias of %.3f V lies outside the gate grid" $name [dict get $corner name] $gate]
        }
        set lambdas {}
        foreach index [list $k [expr {$k + 1}]] {
            lappend lambdas [moot::fit::lambda [dict get [lindex $outputs [expr {$index - 1}]] $name] $vdd]
        }
        set lambda [expr {[lindex $lambdas 0] + ($position - $k) * ([lindex $lambdas 1] - [lindex $lambdas 0])}]
        lassign [moot::fit::threshold [dict get $transfer $name] $lambda $half] vth beta
        set theta [fit_theta [dict get $transfer $name] $vth $beta $lambda $half $vdd]

        # Fit full gate drive and read the currents and capacitances.
        set full [dict get [lindex $outputs end] $name]
        set beta_on [fit_triode $full [expr {$vdd - $vth}] $vdd]
        set i_on [lindex $full end 1]
        lassign $cap_row index c_drain c_gate c_gd
        foreach value [list $c_drain $c_gate $c_gd] {
            if {![moot::is_number $value] || $value <= 0} {
                moot::run_error "$folder/caps.txt gives $name a capacitance of '$value'"
            }
        }
        set fit [dict create vth $vth beta $beta lambda $lambda theta $theta beta_on $beta_on i_on $i_on c_drain $c_drain c_gate $c_gate c_gd $c_gd]
        if {$type eq "nfet"} {
            set table [list 0.0 $vth]
            foreach bias $body_biases {
                lappend table $bias [lindex [moot::fit::threshold [dict get $body $name,$bias] $lambda $half] 0]
            }
            dict set fit body $table
        }
        dict set fits $name $fit
    }
    return $fits
}

# Write the mismatch deck of one corner: pairs of each nfet geometry {name type w l} of
# the corner's mismatch section, each geometry's sweeps in a folder g INDEX of its own.
# Every instance draws its own mismatch, in the order of the deck.
proc moot::latch::pairs_deck {kit corner geometries samples seed} {
    dict with corner {}
    set drain $moot::pelgrom::drain
    set step $moot::pelgrom::step
    set chunk $moot::pelgrom::chunk
    set lines [list "Latch mismatch pairs, [dict get $kit name], $name: $process, $temp C, seed $seed"]
    lappend lines {*}[moot::kits::model_lines $kit $process 1] ".option seed=$seed" ".temp $temp" \
        "vsweep g 0 0" "vdrain d 0 $drain"
    set writes {}
    set index 0
    foreach geometry $geometries {
        lassign $geometry - type w l
        if {$type ne "nfet"} {
            moot::input_error "the latch measures the mismatch of nfet pairs only, not of $type $w x $l"
        }
        set meters {}
        for {set i 0} {$i < 2 * $samples} {incr i} {
            lappend lines "vm${index}_$i d d${index}_$i 0" \
                [moot::kits::instance $kit m${index}_$i [dict get $kit nfet] d${index}_$i g 0 0 $w $l]
            lappend meters "i(vm${index}_$i)"
        }
        lappend writes "shell mkdir -p g$index"
        for {set first 0} {$first < [llength $meters]} {incr first $chunk} {
            lappend writes "wrdata g$index/sweep_$first.txt [join [lrange $meters $first [expr {$first + $chunk - 1}]]]"
        }
        incr index
    }
    lappend lines ".control" "set wr_singlescale" "dc vsweep 0 $vdd $step" {*}$writes ".endc" ".end"
    return "[join $lines \n]\n"
}

# Threshold of an nfet at a source-to-body bias, by interpolating its body table.
proc moot::latch::body_vth {fit bias} {
    set table [dict get $fit body]
    set pairs {}
    foreach {v t} $table {
        lappend pairs [list $v $t]
    }
    if {$bias <= 0} {
        return [lindex $pairs 0 1]
    }
    set last [lindex $pairs end]
    if {$bias >= [lindex $last 0]} {
        # Extend past the table along its last segment.
        lassign [lindex $pairs end-1] v0 t0
        lassign $last v1 t1
        return [expr {$t1 + ($bias - $v1) * ($t1 - $t0) / ($v1 - $v0)}]
    }
    moot::butterfly::interpolate $pairs $bias
}

# Write the latch device file.
proc moot::latch::write_devices {path kit corners geometries fits mismatch samples command_line} {
    set lines [list "# Latch device parameters, [dict get $kit name]" \
        "# Generated by $command_line, from ngspice runs of the kit's models. Do not edit." \
        "kit [dict get $kit name]" "samples $samples"]
    foreach corner $corners {
        dict with corner {
            lappend lines [list corner $name $process $temp $vdd]
        }
    }
    foreach geometry $geometries {
        lappend lines [list device {*}$geometry]
    }
    foreach corner $corners {
        set corner_name [dict get $corner name]
        foreach geometry $geometries {
            set name [lindex $geometry 0]
            set fit [dict get $fits $corner_name $name]
            set values {}
            dict for {key value} $fit {
                if {$key eq "body"} {
                    lappend values body [lmap v $value {format %.6g $v}]
                } else {
                    lappend values $key [format %.6g $value]
                }
            }
            lappend lines [list fit $name $corner_name $values]
        }
        if {[dict exists $mismatch $corner_name]} {
            dict for {name values} [dict get $mismatch $corner_name] {
                lappend lines [list mismatch $name $corner_name [dict map {key value} $values {format %.6g $value}]]
            }
        }
    }
    moot::write_text $path "[join $lines \n]\n"
}

# Read a latch device file: a dict of kit, samples, corners (name to its dict), devices
# (name to {type w l}), fits (corner to name to fit) and mismatch (corner to name to
# {sigma_dvth sigma_dbeta}).
proc moot::latch::read_devices {path} {
    variable parsed
    set parsed [dict create kit "" samples "" corners {} devices {} fits {} mismatch {} path $path]
    moot::read_commands $path "latch device file" {kit samples corner device fit mismatch} moot::latch::on_
    if {[dict get $parsed kit] eq ""} {
        moot::input_error "latch device file $path names no kit"
    }
    dict for {corner -} [dict get $parsed corners] {
        dict for {name -} [dict get $parsed devices] {
            if {![dict exists $parsed fits $corner $name]} {
                moot::input_error "latch device file $path holds no fit of $name at $corner"
            }
        }
    }
    return $parsed
}

proc moot::latch::on_kit {args} {
    variable parsed
    if {[llength $args] != 1} {
        error "kit takes one name"
    }
    dict set parsed kit [lindex $args 0]
}

proc moot::latch::on_samples {args} {
    variable parsed
    if {[llength $args] != 1 || ![string is integer -strict [lindex $args 0]]} {
        error "samples takes one whole number"
    }
    dict set parsed samples [lindex $args 0]
}

proc moot::latch::on_corner {args} {
    variable parsed
    if {[llength $args] != 4} {
        error "corner takes NAME PROCESS TEMP VDD, not '$args'"
    }
    lassign $args name process temp vdd
    foreach value [list $temp $vdd] {
        if {![moot::is_number $value]} {
            error "corner $name: '$value' is not a number"
        }
    }
    dict set parsed corners $name [dict create name $name process $process temp $temp vdd $vdd]
}

proc moot::latch::on_device {args} {
    variable parsed
    if {[llength $args] != 4} {
        error "device takes NAME TYPE W L, not '$args'"
    }
    lassign $args name type w l
    if {$type ni {nfet pfet}} {
        error "device $name: type '$type' is neither nfet nor pfet"
    }
    foreach value [list $w $l] {
        if {![moot::is_number $value] || $value <= 0} {
            error "device $name: size '$value' is not a positive number of um"
        }
    }
    dict set parsed devices $name [dict create type $type w $w l $l]
}

proc moot::latch::on_fit {args} {
    variable parsed
    if {[llength $args] != 3} {
        error "fit takes NAME CORNER VALUES, not '$args'"
    }
    lassign $args name corner values
    if {![dict exists $parsed devices $name]} {
        error "fit of $name comes before its device line"
    }
    if {![dict exists $parsed corners $corner]} {
        error "fit of $name names the corner $corner, which has no corner line"
    }
    if {[catch {dict size $values}]} {
        error "fit of $name at $corner: '$values' is not a list of names and values"
    }
    set needed {beta beta_on c_drain c_gate c_gd i_on lambda theta vth}
    if {[dict get $parsed devices $name type] eq "nfet"} {
        set needed [lsort [list body {*}$needed]]
    }
    if {[lsort [dict keys $values]] ne $needed} {
        error "fit of $name at $corner holds [lsort [dict keys $values]], not $needed"
    }
    dict for {key value} $values {
        set numbers [expr {$key eq "body" ? $value : [list $value]}]
        foreach number $numbers {
            if {![moot::is_number $number]} {
                error "fit of $name at $corner: $key '$number' is not a number"
            }
        }
    }
    dict set parsed fits $corner $name $values
}

proc moot::latch::on_mismatch {args} {
    variable parsed
    if {[llength $args] != 3} {
        error "mismatch takes NAME CORNER VALUES, not '$args'"
    }
    lassign $args name corner values
    if {![dict exists $parsed devices $name]} {
        error "mismatch of $name comes before its device line"
    }
    if {[catch {dict size $values}] || [lsort [dict keys $values]] ne {sigma_dbeta sigma_dvth}} {
        error "mismatch of $name at $corner: '$values' is not sigma_dvth and sigma_dbeta"
    }
    dict for {key value} $values {
        if {![moot::is_number $value] || $value < 0} {
            error "mismatch of $name at $corner: $key '$value' is not a number of 0 or more"
        }
    }
    dict set parsed mismatch $corner $name $values
}

# Seed of the mismatch pairs of one geometry at one corner, from their names alone, so
# that a geometry draws the same pairs whatever else is characterised beside it.
proc moot::latch::pair_seed {corner name} {
    set hash 7
    foreach character [split "$corner/$name" ""] {
        set hash [expr {($hash * 31 + [scan $character %c]) % 99991}]
    }
    expr {$hash + 1}
}

# Characterise a list of geometries {name type w l} at every corner, and the mismatch
# of the listed nfet geometries, a deck for each; writes the device file and returns
# what it read back.
proc moot::latch::characterise {kit corners geometries paired path samples workers command_line} {
    set folder [file join [file dirname $path] runs]
    set jobs {}
    foreach corner $corners {
        set name [dict get $corner name]
        lappend jobs [list [file join $folder fit_$name] fit [fit_deck $kit $corner $geometries]]
        foreach geometry $paired {
            set geometry_name [lindex $geometry 0]
            lappend jobs [list [file join $folder pairs_${name}_$geometry_name] pairs \
                [pairs_deck $kit $corner [list $geometry] $samples [pair_seed $name $geometry_name]]]
        }
    }
    moot::progress latch [format "characterising %d geometries at %s, and the mismatch of %d nfet geometries, %d pairs each" \
        [llength $geometries] [join [lmap corner $corners {dict get $corner name}] {, }] [llength $paired] $samples]
    set start [clock milliseconds]
    moot::spice::run_all $kit $jobs $workers
    moot::progress latch [format "%d ngspice runs in %.1f s" [llength $jobs] [expr {([clock milliseconds] - $start) / 1000.0}]]

    set fits {}
    set mismatch {}
    foreach corner $corners {
        set name [dict get $corner name]
        dict set fits $name [fit_corner [file join $folder fit_$name] $corner $geometries]
        foreach geometry $paired {
            lassign $geometry geometry_name type w l
            set values [moot::pelgrom::measure [file join $folder pairs_${name}_$geometry_name g0] $w $l $samples]
            moot::pelgrom::check_mismatch $type $w $l [dict get $values sigma_dvth]
            dict set mismatch $name $geometry_name [dict filter $values key sigma_dvth sigma_dbeta]
        }
    }
    write_devices $path $kit $corners $geometries $fits $mismatch $samples $command_line
    moot::progress latch "wrote $path"
    read_devices $path
}
