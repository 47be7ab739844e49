# Square-law start-up model of the 6T cell

# The analytical model of *Modeling SRAM Start-up Characteristics For Physical Unclonable
# Functions*, chapter 4, in plain Tcl with no simulator call.
#
# A device is a dict of vth (the magnitude of its threshold, V), beta (A/V2) and lambda
# (1/V). Its current follows the regions of Table 4.1 and the currents of Table 4.2, on
# magnitudes of the voltages, so a pfet takes Vsg and Vsd. As in Table 4.2 the linear
# region carries no (1 + lambda Vds) term, so the current steps by the factor
# (1 + lambda Vov) at the edge of saturation. The VTC solver returns the edge itself
# while the step lasts, which puts a short rising stretch in the VTC; curves for the
# largest square are clamped to their running least value, as the butterfly bench's are.
#
# An inverter is a dict of n and p devices. A cell is a dict of inverter1, whose input is
# Q and output QB, and inverter2, whose input is QB and output Q.

namespace eval moot::model {
    variable iterations 48
    variable points 1000
    variable scan 400
}

# Check a device's parameters, as an input error naming it.
proc moot::model::check_device {name device} {
    foreach key {vth beta lambda} {
        if {![dict exists $device $key]} {
            moot::input_error "$name has no $key"
        }
        if {![moot::is_number [dict get $device $key]]} {
            moot::input_error "$name: $key '[dict get $device $key]' is not a number"
        }
    }
    if {[dict get $device beta] <= 0} {
        moot::input_error "$name: beta is [dict get $device beta] A/V2, not positive"
    }
    if {[dict get $device vth] <= 0} {
        moot::input_error "$name: the threshold magnitude is [dict get $device vth] V, not positive"
    }
    if {[dict get $device lambda] < 0} {
        moot::input_error "$name: lambda is [dict get $device lambda] 1/V, negative"
    }
}

# Check an inverter at a supply: the supply must exceed Vtn + |Vtp|, below which the
# square law leaves a span of inputs where both devices are off and the output is undefined.
proc moot::model::check_inverter {name inverter vdd} {
    check_device "$name nfet" [dict get $inverter n]
    check_device "$name pfet" [dict get $inverter p]
    if {![moot::is_number $vdd] || $vdd <= 0} {
        moot::input_error "the supply '$vdd' is not a positive number of volts"
    }
    set sum [expr {[dict get $inverter n vth] + [dict get $inverter p vth]}]
    if {$vdd <= $sum} {
        moot::input_error [format "%s: the supply %.4g V is not above Vtn + |Vtp| = %.4g V, where the square law has no VTC" \
            $name $vdd $sum]
    }
}

# Current of one device at gate and drain magnitudes, Tables 4.1 and 4.2.
proc moot::model::current {device vgs vds} {
    set overdrive [expr {$vgs - [dict get $device vth]}]
    if {$overdrive <= 0 || $vds <= 0} {
        return 0.0
    }
    set beta [dict get $device beta]
    if {$vds <= $overdrive} {
        return [expr {0.5 * $beta * (2.0 * $overdrive * $vds - $vds * $vds)}]
    }
    expr {0.5 * $beta * $overdrive * $overdrive * (1.0 + [dict get $device lambda] * $vds)}
}

# Transconductance and output conductance of one device: {gm gds}.
proc moot::model::conductances {device vgs vds} {
    set overdrive [expr {$vgs - [dict get $device vth]}]
    if {$overdrive <= 0 || $vds < 0} {
        return {0.0 0.0}
    }
    set beta [dict get $device beta]
    if {$vds <= $overdrive} {
        return [list [expr {$beta * $vds}] [expr {$beta * ($overdrive - $vds)}]]
    }
    set lambda [dict get $device lambda]
    list [expr {$beta * $overdrive * (1.0 + $lambda * $vds)}] \
        [expr {0.5 * $beta * $overdrive * $overdrive * $lambda}]
}

# Output of an inverter at one input, by bisection on the current balance.
# The nfet current rises with the output and the pfet current falls, so their
# difference changes sign once.
proc moot::model::output {inverter vdd vin} {
    variable iterations
    set n [dict get $inverter n]
    set p [dict get $inverter p]
    set low 0.0
    set high $vdd
    for {set i 0} {$i < $iterations} {incr i} {
        set middle [expr {0.5 * ($low + $high)}]
        set balance [expr {[current $n $vin $middle] - [current $p [expr {$vdd - $vin}] [expr {$vdd - $middle}]]}]
        if {$balance > 0} {
            set high $middle
        } else {
            set low $middle
        }
    }
    expr {0.5 * ($low + $high)}
}

# Slope dVout/dVin of the VTC at one input, from the conductances at its point.
proc moot::model::slope {inverter vdd vin} {
    set vout [output $inverter $vdd $vin]
    lassign [conductances [dict get $inverter n] $vin $vout] gm_n gds_n
    lassign [conductances [dict get $inverter p] [expr {$vdd - $vin}] [expr {$vdd - $vout}]] gm_p gds_p
    set load [expr {$gds_n + $gds_p}]
    if {$load == 0} {
        return -Inf
    }
    expr {-($gm_n + $gm_p) / $load}
}

# Excess of gain over one at one input: (gm_n + gm_p) - (gds_n + gds_p), which is
# negative where the slope is shallower than -1. It stays finite where lambda is zero.
proc moot::model::gain_excess {inverter vdd vin} {
    set vout [output $inverter $vdd $vin]
    lassign [conductances [dict get $inverter n] $vin $vout] gm_n gds_n
    lassign [conductances [dict get $inverter p] [expr {$vdd - $vin}] [expr {$vdd - $vout}]] gm_p gds_p
    expr {($gm_n + $gm_p) - ($gds_n + $gds_p)}
}

# Trip point, where the output equals the input.
proc moot::model::trip_point {inverter vdd} {
    variable iterations
    set low 0.0
    set high $vdd
    for {set i 0} {$i < $iterations} {incr i} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[output $inverter $vdd $middle] > $middle} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {0.5 * ($low + $high)}
}

# Bisect the gain excess between two inputs of opposite sign.
proc moot::model::bisect_gain {inverter vdd low high} {
    variable iterations
    set low_sign [expr {[gain_excess $inverter $vdd $low] > 0}]
    for {set i 0} {$i < $iterations} {incr i} {
        set middle [expr {0.5 * ($low + $high)}]
        if {([gain_excess $inverter $vdd $middle] > 0) == $low_sign} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {0.5 * ($low + $high)}
}

# Critical points of one inverter, where dVout/dVin = -1 (section 4.3.1): a dict of
# v_il, v_oh (point A), v_ih and v_ol (point C). As in the butterfly bench, A is the
# first input where the slope reaches -1 and C the last.
proc moot::model::critical_points {name inverter vdd} {
    variable scan
    set step [expr {double($vdd) / $scan}]
    set first ""
    set last ""
    set previous [expr {[gain_excess $inverter $vdd 0.0] > 0}]
    for {set i 1} {$i <= $scan} {incr i} {
        set vin [expr {$i * $step}]
        set steep [expr {[gain_excess $inverter $vdd $vin] > 0}]
        if {$steep != $previous} {
            set bracket [list [expr {$vin - $step}] $vin]
            if {$steep && $first eq ""} {
                set first $bracket
            }
            if {!$steep} {
                set last $bracket
            }
        }
        set previous $steep
    }
    if {$first eq "" || $last eq ""} {
        moot::run_error "$name has no point of slope -1 on each side of its transition"
    }
    set v_il [bisect_gain $inverter $vdd {*}$first]
    set v_ih [bisect_gain $inverter $vdd {*}$last]
    dict create v_il $v_il v_oh [output $inverter $vdd $v_il] \
        v_ih $v_ih v_ol [output $inverter $vdd $v_ih]
}

# Point A by the closed form of equation 4.29: V_OH of a given V_IL, with the nfet
# (index 2) saturated and the pfet (index 6) linear. The thesis signs the pfet threshold.
proc moot::model::equation_4_29 {inverter vdd v_il} {
    set beta_n [dict get $inverter n beta]
    set vt2 [dict get $inverter n vth]
    set lambda2 [dict get $inverter n lambda]
    set vt6 [expr {-[dict get $inverter p vth]}]
    set ratio [expr {$beta_n / [dict get $inverter p beta]}]
    set drive [expr {$v_il - $vt2}]
    expr {($ratio * $drive - 0.5 * $ratio * $lambda2 * $drive * $drive + $v_il - $vt6 + $vdd)
        / (2.0 - $ratio * $lambda2 * $drive)}
}

# Point C by the closed form of equation 4.35: V_OL of a given V_IH, with the nfet
# linear and the pfet saturated. The thesis writes the pfet's term as (1 + lambda6 Vds)
# with a negative Vds, so lambda6 is the negative of the pfet's lambda here.
proc moot::model::equation_4_35 {inverter vdd v_ih} {
    set vt2 [dict get $inverter n vth]
    set vt6 [expr {-[dict get $inverter p vth]}]
    set lambda6 [expr {-[dict get $inverter p lambda]}]
    set ratio [expr {[dict get $inverter p beta] / [dict get $inverter n beta]}]
    set drive [expr {$v_ih - $vdd - $vt6}]
    expr {($ratio * (1.0 - $lambda6 * $vdd) * $drive - 0.5 * $ratio * $lambda6 * $drive * $drive + ($v_ih - $vt2))
        / (2.0 - $ratio * $lambda6 * $drive)}
}

# Residual of equation 4.26 (point A currents, nfet saturated, pfet linear).
proc moot::model::equation_4_26 {inverter vdd vin vout} {
    set vt2 [dict get $inverter n vth]
    set vt6 [expr {-[dict get $inverter p vth]}]
    expr {[dict get $inverter n beta] * ($vin - $vt2) ** 2 * (1.0 + [dict get $inverter n lambda] * $vout)
        - [dict get $inverter p beta] * (2.0 * ($vin - $vdd - $vt6) * ($vout - $vdd) - ($vout - $vdd) ** 2)}
}

# Residual of equation 4.32 (point C currents, nfet linear, pfet saturated).
proc moot::model::equation_4_32 {inverter vdd vin vout} {
    set vt2 [dict get $inverter n vth]
    set vt6 [expr {-[dict get $inverter p vth]}]
    set lambda6 [expr {-[dict get $inverter p lambda]}]
    expr {[dict get $inverter n beta] * (2.0 * ($vin - $vt2) * $vout - $vout * $vout)
        - [dict get $inverter p beta] * ($vin - $vdd - $vt6) ** 2 * (1.0 + $lambda6 * ($vout - $vdd))}
}

# Solve one closed form with its current equation for the input, by bisection on
# [low, high]; returns {} where the residual keeps its sign.
proc moot::model::solve_closed {inverter vdd form balance low high} {
    variable iterations
    set f_low [$balance $inverter $vdd $low [$form $inverter $vdd $low]]
    set f_high [$balance $inverter $vdd $high [$form $inverter $vdd $high]]
    if {$f_low * $f_high > 0} {
        return {}
    }
    for {set i 0} {$i < $iterations} {incr i} {
        set middle [expr {0.5 * ($low + $high)}]
        set f_middle [$balance $inverter $vdd $middle [$form $inverter $vdd $middle]]
        if {($f_middle > 0) == ($f_low > 0)} {
            set low $middle
            set f_low $f_middle
        } else {
            set high $middle
        }
    }
    expr {0.5 * ($low + $high)}
}

# Check points A and C against equations 4.29 and 4.35 where their regions hold:
# a dict of a and c, each {} where the closed form does not apply, or a dict of the
# closed-form input and output.
proc moot::model::closed_form_check {inverter vdd points} {
    set vtn [dict get $inverter n vth]
    set vtp [dict get $inverter p vth]
    set trip [trip_point $inverter $vdd]
    set result [dict create a {} c {}]

    # Point A lies in region 2: nfet saturated, pfet linear.
    set v_il [dict get $points v_il]
    set v_oh [dict get $points v_oh]
    if {$v_il > $vtn && $v_oh >= $v_il - $vtn && $vdd - $v_oh <= $vdd - $v_il - $vtp} {
        set input [solve_closed $inverter $vdd equation_4_29 equation_4_26 [expr {$vtn + 1e-9}] $trip]
        if {$input ne ""} {
            dict set result a [dict create v_il $input v_oh [equation_4_29 $inverter $vdd $input]]
        }
    }

    # Point C lies in region 4: nfet linear, pfet saturated.
    set v_ih [dict get $points v_ih]
    set v_ol [dict get $points v_ol]
    if {$v_ih < $vdd - $vtp && $v_ol <= $v_ih - $vtn && $vdd - $v_ol >= $vdd - $v_ih - $vtp} {
        set input [solve_closed $inverter $vdd equation_4_35 equation_4_32 $trip [expr {$vdd - $vtp - 1e-9}]]
        if {$input ne ""} {
            dict set result c [dict create v_ih $input v_ol [equation_4_35 $inverter $vdd $input]]
        }
    }
    return $result
}

# Sample a VTC as a list of {vin vout}, clamped to its running least output.
proc moot::model::curve {inverter vdd} {
    variable points
    set curve {}
    set lowest $vdd
    for {set i 0} {$i <= $points} {incr i} {
        set vin [expr {$vdd * $i / double($points)}]
        set lowest [expr {min($lowest, [output $inverter $vdd $vin])}]
        lappend curve [list $vin $lowest]
    }
    return $curve
}

# Evaluate a cell at a supply: trip points, critical points and their closed-form
# checks for each inverter, the four PUF noise margins of section 4.3.2 and the PSNM,
# and the largest square in each eye of the two VTCs (hold SNM).
proc moot::model::evaluate {cell vdd} {
    foreach name {inverter1 inverter2} {
        if {![dict exists $cell $name]} {
            moot::input_error "the cell has no $name"
        }
        check_inverter $name [dict get $cell $name] $vdd
    }
    set result [dict create vdd $vdd]
    foreach name {inverter1 inverter2} {
        set inverter [dict get $cell $name]
        set points [critical_points $name $inverter $vdd]
        dict set result $name points $points
        dict set result $name trip [trip_point $inverter $vdd]
        dict set result $name closed [closed_form_check $inverter $vdd $points]
        dict set result $name curve [curve $inverter $vdd]
    }

    # Form the PUF noise margins: inverter 1 drives inverter 2 and the reverse.
    set points {}
    foreach name {inverter1 inverter2} {
        set point [dict get $result $name points]
        lappend points [list [dict get $point v_il] [dict get $point v_oh] [dict get $point v_ih] [dict get $point v_ol]]
    }
    set margins [moot::butterfly::margins {*}$points]
    dict set result margins [dict create nm_h [lindex $margins 0] nm_l [lindex $margins 1] \
        nm_h_primed [lindex $margins 2] nm_l_primed [lindex $margins 3]]
    dict set result psnm [tcl::mathfunc::min {*}$margins]

    # Take the smaller eye of the hold butterfly.
    set eyes [moot::butterfly::eyes hold [dict get $result inverter1 curve] [dict get $result inverter2 curve]]
    dict set result eyes $eyes
    dict set result hold_snm [tcl::mathfunc::min {*}$eyes]
    return $result
}

# Build a cell of two equal inverters from one nfet and one pfet.
proc moot::model::symmetric_cell {nfet pfet} {
    set inverter [dict create n $nfet p $pfet]
    dict create inverter1 $inverter inverter2 $inverter
}
