# StrongARM latch model and sizing

# moot latch predicts the input-referred offset sigma and the decision time of
# sense_latch from the square-law fits and the mismatch of moot::latch::characterise,
# sizes it, and sets both figures against ngspice runs of its schematic netlist.
# doc/latch.md gives the design and the formulas. In short, at each corner:
#   devices       each finger follows Id = beta / 2 Vov^2 (1 + lambda Vds) / (1 + theta
#                 Vov) in saturation and beta_on (Vov Vds - Vds^2 / 2) below it, the
#                 lesser of the two, with the nfet threshold at its source bias;
#   kickback      the bit line floats, so each input follows the tail node and its drain
#                 through the input devices' gate-source and gate-drain capacitances,
#                 k_t = C_gs / (C_gs + C_gd + C_BL) and k_x = C_gd / (C_gs + C_gd + C_BL);
#   integration   the tail carries the two input devices' current at the kicked common
#                 mode: 2 I_in(V_in(VT) - VT) = I_tail(VT), solved for the tail node VT,
#                 which gives I1 a side and the input pair's gm;
#   offset        sigma^2 = sigma_input^2 + sigma_cross^2, the pair sigma of one finger over
#                 the square root of the finger count, the cross pair's threshold offset
#                 counted in full. Its share in ngspice, with an offset planted on one
#                 cross-coupled nfet, lay between 0.30 and 0.80 over the sizes and corners
#                 of doc/latch.md, while the gm ratio of the two pairs at I1 ran from 0.48
#                 to 2.7 times it; the gm ratio is printed beside it. Beta
#                 mismatch adds (Vov / 2) sigma(dbeta / beta) to each pair where the kit
#                 varies beta apart from the threshold;
#   decision      the node equations of the latch in time, C dV/dt = sum of the device
#                 currents, on the lumped node capacitances, from the clock edge to the
#                 rising output at 90 % of the supply. It reads the integration time, to
#                 the drains' common mode a cross-pair threshold below VDD, and the
#                 regeneration, to half the supply between the latch nodes, on the way;
#                 tau = C_L / (gm_n + gm_p) at I1 is printed beside them.

namespace eval moot::latch {
    variable iterations 60
    variable offset_limit 8e-3
    variable time_limit 300e-12
    variable time_margin 0.85
    variable wiring_margin 3.3
    variable cross_offset 0.01
    variable gate_share [expr {2.0 / 3.0}]
    variable transient_step 0.005
    variable transient_stop 3e-9

    # The search space of each kit: geometries {w l} of the searched roles, the most
    # fingers of each, and the fixed rules of the other roles.
    variable space {
        sky130 {
            input {{1 0.15} {1 0.3} {1 0.5} {1 1} {2 0.15} {2 0.3} {2 0.5} {2 1}}
            cross_n {{1 0.15} {1 0.3} {2 0.15} {2 0.3}}
            tail {{0.42 0.15} {1 0.15}}
            fingers {input 12 cross_n 12 tail 8}
            reset {0.42 0.15 1}
            buffer_n {0.42 0.15 1}
            buffer_p {0.84 0.15 1}
            cross_p_length 0.15
        }
    }
}

# The kit's search space, as an input error when the latch has none for it.
proc moot::latch::kit_space {kit} {
    variable space
    set name [dict get $kit name]
    if {![dict exists $space $name]} {
        moot::input_error "the latch has no search space for kit $name yet"
    }
    dict get $space $name
}

# Sizes of the roles that the search does not vary, from the rules: the cross-coupled
# pfet takes the cross-coupled nfet's width and fingers at the least length, the reset
# switches and buffers their fixed sizes.
proc moot::latch::apply_rules {kit sizes} {
    set rules [kit_space $kit]
    dict set sizes cross_p [dict create w [dict get $sizes cross_n w] l [dict get $rules cross_p_length] \
        fingers [dict get $sizes cross_n fingers]]
    foreach role {reset buffer_n buffer_p} {
        lassign [dict get $rules $role] w l fingers
        dict set sizes $role [dict create w $w l $l fingers $fingers]
    }
    return $sizes
}

# Geometries {name type w l} of a sizes dict, one a role, without repeats.
proc moot::latch::size_geometries {sizes} {
    variable roles
    set result {}
    foreach {role type fingered} $roles {
        set w [dict get $sizes $role w]
        set l [dict get $sizes $role l]
        dict set result [geometry_name $type $w $l] [list [geometry_name $type $w $l] $type $w $l]
    }
    dict values $result
}

# Geometries of the search space with those of its rules.
proc moot::latch::space_geometries {kit} {
    set rules [kit_space $kit]
    set result {}
    foreach role {input cross_n tail} {
        foreach pair [dict get $rules $role] {
            lassign $pair w l
            dict set result [geometry_name nfet $w $l] [list [geometry_name nfet $w $l] nfet $w $l]
        }
    }
    foreach pair [dict get $rules cross_n] {
        set w [lindex $pair 0]
        set l [dict get $rules cross_p_length]
        dict set result [geometry_name pfet $w $l] [list [geometry_name pfet $w $l] pfet $w $l]
    }
    foreach {role type} {reset pfet buffer_n nfet buffer_p pfet} {
        lassign [dict get $rules $role] w l
        dict set result [geometry_name $type $w $l] [list [geometry_name $type $w $l] $type $w $l]
    }
    dict values $result
}

# Merge geometry lists without repeats, in a stable order.
proc moot::latch::merge_geometries {args} {
    set result {}
    foreach list $args {
        foreach geometry $list {
            dict set result [lindex $geometry 0] $geometry
        }
    }
    lsort -index 0 [dict values $result]
}

# Device type of a role.
proc moot::latch::role_type {role} {
    variable roles
    foreach {name type fingered} $roles {
        if {$name eq $role} {
            return $type
        }
    }
    error "no latch role $role"
}

# The device fit of one finger of a role at a corner.
proc moot::latch::role_fit {devices corner sizes role} {
    set type [role_type $role]
    set name [geometry_name $type [dict get $sizes $role w] [dict get $sizes $role l]]
    if {![dict exists $devices fits $corner $name]} {
        moot::input_error "latch device file [dict get $devices path] has no fit of $name at $corner"
    }
    dict get $devices fits $corner $name
}

# Current of one finger in saturation at an overdrive and drain voltage.
proc moot::latch::saturation_current {fit overdrive vds} {
    if {$overdrive <= 0} {
        return 0.0
    }
    expr {0.5 * [dict get $fit beta] * $overdrive * $overdrive * (1.0 + [dict get $fit lambda] * $vds)
        / (1.0 + [dict get $fit theta] * $overdrive)}
}

# Current of one finger at an overdrive and drain voltage, the lesser of its saturation
# law and its triode law at full gate drive.
proc moot::latch::finger_current {fit overdrive vds} {
    if {$overdrive <= 0 || $vds <= 0} {
        return 0.0
    }
    set v [expr {min($vds, $overdrive)}]
    expr {min([saturation_current $fit $overdrive $vds], [dict get $fit beta_on] * ($overdrive * $v - $v * $v / 2.0))}
}

# Current of an nfet from drain to source, signed, its body at VSS; fingers in parallel.
proc moot::latch::nfet_current {fit fingers gate drain source} {
    set sign 1.0
    if {$drain < $source} {
        lassign [list $source $drain] drain source
        set sign -1.0
    }
    set overdrive [expr {$gate - $source - [body_vth $fit [expr {max($source, 0.0)}]]}]
    expr {$sign * $fingers * [finger_current $fit $overdrive [expr {$drain - $source}]]}
}

# Current of a pfet from source to drain, its source and body at VDD.
proc moot::latch::pfet_current {fit fingers source_gate source_drain} {
    expr {$fingers * [finger_current $fit [expr {$source_gate - [dict get $fit vth]}] $source_drain]}
}

# Transconductance over current of the saturation law at an overdrive, in 1/V.
proc moot::latch::gm_over_current {fit overdrive} {
    set theta [dict get $fit theta]
    expr {(2.0 + $theta * $overdrive) / ($overdrive * (1.0 + $theta * $overdrive))}
}

# Overdrive of one finger carrying a current in saturation, by bisection.
proc moot::latch::overdrive_at {fit current vds vdd} {
    variable iterations
    set low 0.0
    set high $vdd
    for {set i 0} {$i < $iterations} {incr i} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[saturation_current $fit $middle $vds] < $current} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {0.5 * ($low + $high)}
}

# Source voltage at which a device with its gate at a voltage turns on: the fixed point
# of V = gate - Vth(V), by bisection.
proc moot::latch::turn_on_source {fit gate} {
    variable iterations
    set low 0.0
    set high $gate
    for {set i 0} {$i < $iterations} {incr i} {
        set middle [expr {0.5 * ($low + $high)}]
        if {$gate - [body_vth $fit $middle] > $middle} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {0.5 * ($low + $high)}
}

# Lumped capacitances of the latch's nodes from the fits of its roles: a dict of x (each
# input-pair drain), l (each latch node), t (the tail node), out (each output), and the
# shares kick_t and kick_x of the tail node's and of a drain's swing that reach each
# floating input through the input devices' gate-source and gate-drain capacitance.
# The tail node and the drains carry their coupling to the bit line in series with it.
proc moot::latch::capacitances {fits fingers load} {
    variable gate_share
    dict with fits {}
    dict with fingers {}
    set gs [expr {$gate_share * $n_input * [dict get $input c_gate]}]
    set gd [expr {$n_input * [dict get $input c_gd]}]
    set sum [expr {$gs + $gd + $load}]
    dict create \
        x [expr {$n_input * [dict get $input c_drain] + $n_cross_n * [dict get $cross_n c_drain] + $n_reset * [dict get $reset c_drain]
            + $gd * ($gs + $load) / $sum}] \
        l [expr {$n_cross_n * ([dict get $cross_n c_drain] + [dict get $cross_n c_gate]) \
            + $n_cross_p * ([dict get $cross_p c_drain] + [dict get $cross_p c_gate]) \
            + $n_reset * [dict get $reset c_drain] + [dict get $buffer_n c_gate] + [dict get $buffer_p c_gate]}] \
        t [expr {$n_tail * [dict get $tail c_drain] + 2 * $n_input * [dict get $input c_drain] + 2 * $gs * ($gd + $load) / $sum}] \
        out [expr {[dict get $buffer_n c_drain] + [dict get $buffer_p c_drain]}] \
        gs $gs gd $gd kick_t [expr {$gs / $sum}] kick_x [expr {$gd / $sum}]
}

# Operating point of the integration at an input common mode: a dict of vt (tail node),
# current (I1, each side), overdrive and gm_over_i of the input devices. The input
# devices' drains sit at drain, and the inputs kick_t (t0 - VT) + kick_x (VDD - drain)
# below the common mode, t0 the tail node as the clock rises.
proc moot::latch::operating_point {input input_fingers tail tail_fingers vdd vcm t0 kick_t kick_x drain} {
    variable iterations
    set low 0.0
    set high $t0
    for {set i 0} {$i < $iterations} {incr i} {
        set vt [expr {0.5 * ($low + $high)}]
        set gate [expr {$vcm - $kick_t * ($t0 - $vt) - $kick_x * ($vdd - $drain)}]
        set pair [expr {2.0 * $input_fingers * [saturation_current $input [expr {$gate - $vt - [body_vth $input $vt]}] [expr {$drain - $vt}]]}]
        if {$pair > [nfet_current $tail $tail_fingers $vdd $vt 0.0]} {
            set low $vt
        } else {
            set high $vt
        }
    }
    set vt [expr {0.5 * ($low + $high)}]
    set overdrive [expr {$vcm - $kick_t * ($t0 - $vt) - $kick_x * ($vdd - $drain) - $vt - [body_vth $input $vt]}]
    if {$overdrive <= 0} {
        moot::run_error "the input pair is off at the operating point"
    }
    dict create vt $vt current [expr {[nfet_current $tail $tail_fingers $vdd $vt 0.0] / 2.0}] \
        overdrive $overdrive gm_over_i [gm_over_current $input $overdrive]
}

# Integrate the node equations of the latch from the clock edge, INP at VDD and INN a
# difference below it: a dict of time (clock at 50 % to OUTP at 90 % of the supply, ""
# when OUTP does not rise first), integration (to the drains' common mode v_on below
# VDD), regeneration (to half the supply between the latch nodes) and steps. Explicit
# Euler, each step moving no node by more than step volts, at most 0.5 ps and 0.2 ps
# through the clock edge.
proc moot::latch::transient {fits fingers caps vdd difference v_on {step ""}} {
    variable transient_step
    variable transient_stop
    variable clock_rise
    if {$step eq ""} {
        set step $transient_step
    }
    dict with fits {}
    dict with fingers {}
    set c_x [dict get $caps x]
    set c_l [dict get $caps l]
    set c_t [dict get $caps t]
    set c_out [dict get $caps out]
    set kick_t [dict get $caps kick_t]
    set kick_x [dict get $caps kick_x]
    set high_input $vdd
    set low_input [expr {$vdd - $difference}]
    set t0 [turn_on_source $input [expr {$vdd - $difference / 2.0}]]

    # Start from the reset state: drains and latch nodes at VDD, outputs at VSS.
    set tail_node $t0
    set xp $vdd
    set xn $vdd
    set lp $vdd
    set ln $vdd
    set op 0.0
    set on 0.0
    set time 0.0
    set edge [expr {$clock_rise / 2.0}]
    set integration ""
    set regeneration ""
    set steps 0
    while {$time < $transient_stop} {
        set clock [expr {min($vdd, $vdd * $time / $clock_rise)}]
        set inp [expr {$high_input + $kick_t * ($tail_node - $t0) + $kick_x * ($xp - $vdd)}]
        set inn [expr {$low_input + $kick_t * ($tail_node - $t0) + $kick_x * ($xn - $vdd)}]
        set i_tail [nfet_current $tail $n_tail $clock $tail_node 0.0]
        set i_inp [nfet_current $input $n_input $inp $xp $tail_node]
        set i_inn [nfet_current $input $n_input $inn $xn $tail_node]
        set i_xp [nfet_current $cross_n $n_cross_n $ln $lp $xp]
        set i_xn [nfet_current $cross_n $n_cross_n $lp $ln $xn]
        set i_pp [pfet_current $cross_p $n_cross_p [expr {$vdd - $ln}] [expr {$vdd - $lp}]]
        set i_pn [pfet_current $cross_p $n_cross_p [expr {$vdd - $lp}] [expr {$vdd - $ln}]]
        set i_op [expr {[pfet_current $buffer_p 1 [expr {$vdd - $lp}] [expr {$vdd - $op}]] - [nfet_current $buffer_n 1 $lp $op 0.0]}]
        set i_on [expr {[pfet_current $buffer_p 1 [expr {$vdd - $ln}] [expr {$vdd - $on}]] - [nfet_current $buffer_n 1 $ln $on 0.0]}]
        set rates [list [expr {($i_inp + $i_inn - $i_tail) / $c_t}] [expr {($i_xp - $i_inp) / $c_x}] \
            [expr {($i_xn - $i_inn) / $c_x}] [expr {($i_pp - $i_xp) / $c_l}] [expr {($i_pn - $i_xn) / $c_l}] \
            [expr {$i_op / $c_out}] [expr {$i_on / $c_out}]]
        set fastest [tcl::mathfunc::max {*}[lmap rate $rates {expr {abs($rate)}}]]
        set dt [expr {min($time < $clock_rise ? 0.2e-12 : 0.5e-12, max(0.01e-12, $step / max($fastest, 1.0)))}]
        lassign $rates d_tail d_xp d_xn d_lp d_ln d_op d_on
        set tail_node [expr {$tail_node + $d_tail * $dt}]
        set xp [expr {$xp + $d_xp * $dt}]
        set xn [expr {$xn + $d_xn * $dt}]
        set lp [expr {$lp + $d_lp * $dt}]
        set ln [expr {$ln + $d_ln * $dt}]
        set op [expr {$op + $d_op * $dt}]
        set on [expr {$on + $d_on * $dt}]
        set time [expr {$time + $dt}]
        incr steps
        if {$integration eq "" && ($xp + $xn) / 2.0 < $vdd - $v_on} {
            set integration [expr {$time - $edge}]
        }
        if {$regeneration eq "" && abs($lp - $ln) > $vdd / 2.0} {
            set regeneration [expr {$time - $edge}]
        }
        if {$op > 0.9 * $vdd || $on > 0.9 * $vdd} {
            break
        }
    }
    set result [expr {$op > 0.9 * $vdd ? $time - $edge : ""}]
    dict create time $result integration $integration regeneration $regeneration steps $steps
}

# Predict the latch at one corner: a dict of time (s, "" without a decision), its parts
# t1 (integration), t2 (regeneration) and t3 (buffer), offset (sigma, V), its parts and
# the intermediate figures. Devices is the latch device file, sizes the sizes dict,
# corner a dict of name, process, temp and vdd. Timing 0 leaves the transient out.
proc moot::latch::predict {devices sizes corner kit {difference ""} {step ""} {timing 1}} {
    if {$difference eq ""} {
        set difference $moot::latch::overdrive
    }
    set name [dict get $corner name]
    set vdd [dict get $corner vdd]
    set fits {}
    set fingers {}
    foreach role {input tail cross_n cross_p reset buffer_n buffer_p} {
        dict set fits $role [role_fit $devices $name $sizes $role]
        dict set fingers n_$role [dict get $sizes $role fingers]
    }
    dict with fits {}
    dict with fingers {}
    set caps [capacitances $fits $fingers [expr {[dict get $sizes load_ff] * 1e-15}]]

    # Solve the integration's operating point at the decide bench's common mode.
    set vcm [expr {$vdd - $difference / 2.0}]
    set v_on [expr {$vdd - [turn_on_source $cross_n $vdd]}]
    set t0 [turn_on_source $input $vcm]
    set point [operating_point $input $n_input $tail $n_tail $vdd $vcm $t0 [dict get $caps kick_t] [dict get $caps kick_x] [expr {$vdd - $v_on / 2.0}]]
    set current [dict get $point current]
    set gm_input [expr {$current * [dict get $point gm_over_i]}]
    set ov_n [overdrive_at $cross_n [expr {$current / $n_cross_n}] [expr {$vdd / 2.0}] $vdd]
    set gm_n [expr {$current * [gm_over_current $cross_n $ov_n]}]
    set ov_p [overdrive_at $cross_p [expr {$current / $n_cross_p}] [expr {$vdd / 2.0}] $vdd]
    set gm_p [expr {$current * [gm_over_current $cross_p $ov_p]}]
    set referral [expr {$gm_n / $gm_input}]

    # Refer the pairs' mismatch to the input.
    set sigma_input [expr {[pair_sigma $devices $name $sizes input] / sqrt($n_input)}]
    set sigma_cross [expr {[pair_sigma $devices $name $sizes cross_n] / sqrt($n_cross_n)}]
    set beta_input 0.0
    set beta_cross 0.0
    if {[dict get $kit beta_mismatch]} {
        set beta_input [expr {[dict get $point overdrive] / 2.0 * [pair_sigma $devices $name $sizes input sigma_dbeta] / sqrt($n_input)}]
        set beta_cross [expr {$ov_n / 2.0 * [pair_sigma $devices $name $sizes cross_n sigma_dbeta] / sqrt($n_cross_n)}]
    }
    set offset [expr {sqrt($sigma_input ** 2 + $beta_input ** 2 + $sigma_cross ** 2 + $beta_cross ** 2)}]

    # Integrate the node equations for the decision time.
    if {$timing} {
        set run [transient $fits $fingers $caps $vdd $difference $v_on $step]
    } else {
        set run {time "" integration "" regeneration "" steps 0}
    }
    set time [dict get $run time]
    set t1 [dict get $run integration]
    set t2 ""
    set t3 ""
    if {$time ne "" && $t1 ne "" && [dict get $run regeneration] ne ""} {
        set t2 [expr {[dict get $run regeneration] - $t1}]
        set t3 [expr {$time - [dict get $run regeneration]}]
    }
    dict create time $time t1 $t1 t2 $t2 t3 $t3 steps [dict get $run steps] offset $offset \
        sigma_input $sigma_input sigma_cross $sigma_cross referral $referral v_on $v_on vt [dict get $point vt] \
        current $current overdrive [dict get $point overdrive] c_x [dict get $caps x] c_l [dict get $caps l] \
        c_out [dict get $caps out] kick [dict get $caps kick_t] kick_x [dict get $caps kick_x] tau [expr {[dict get $caps l] / ($gm_n + $gm_p)}] \
        gm_input $gm_input gm_n $gm_n gm_p $gm_p \
        precharge [expr {$vdd * [dict get $caps l] / [dict get $reset i_on] / $n_reset}]
}

# Pair sigma of one finger of a role at a corner: the measured one at its geometry, the
# geometry form of the corner's measured points elsewhere.
proc moot::latch::pair_sigma {devices corner sizes role {key sigma_dvth}} {
    set name [geometry_name nfet [dict get $sizes $role w] [dict get $sizes $role l]]
    if {[dict exists $devices mismatch $corner $name]} {
        return [dict get $devices mismatch $corner $name $key]
    }
    if {$key ne "sigma_dvth"} {
        moot::input_error "latch device file [dict get $devices path] has no mismatch of $name at $corner"
    }
    set points {}
    dict for {other values} [dict get $devices mismatch $corner] {
        set device [dict get $devices devices $other]
        lappend points [list [dict get $device w] [dict get $device l] [dict get $values sigma_dvth]]
    }
    lassign [moot::pelgrom::fit $points] coefficients residuals
    moot::pelgrom::check_fit nfet $residuals
    moot::pelgrom::form $coefficients [dict get $sizes $role w] [dict get $sizes $role l]
}

# Pick the worst corner of a dict of corner to value: {corner value}, the first of equals.
proc moot::latch::worst {values} {
    moot::pelgrom::larger $values
}

# Predict every corner: a dict of corner to prediction.
proc moot::latch::predict_all {devices sizes corners kit} {
    set result {}
    foreach corner $corners {
        dict set result [dict get $corner name] [predict $devices $sizes $corner $kit]
    }
    return $result
}

# Judge predictions against limits, by default the specification's: {meets
# worst_offset worst_time}, each worst a {corner value}.
proc moot::latch::judge {predictions {offset_limit ""} {time_limit ""}} {
    if {$offset_limit eq ""} {
        set offset_limit $moot::latch::offset_limit
    }
    if {$time_limit eq ""} {
        set time_limit $moot::latch::time_limit
    }
    set offsets [dict map {corner prediction} $predictions {dict get $prediction offset}]
    set times [dict map {corner prediction} $predictions {
        expr {[dict get $prediction time] eq "" ? Inf : [dict get $prediction time]}
    }]
    set worst_offset [worst $offsets]
    set worst_time [worst $times]
    set meets [expr {[lindex $worst_offset 1] <= $offset_limit && [lindex $worst_time 1] <= $time_limit}]
    list $meets $worst_offset $worst_time
}

# Search the smallest area that meets both limits at every corner: {sizes predictions},
# or a run error when no size of the space does. Each candidate is judged by the same
# predict as the evaluation, ordered by area, so the first that meets both wins.
proc moot::latch::search {devices corners kit load_ff} {
    set rules [kit_space $kit]
    set candidates {}
    foreach input [dict get $rules input] {
        for {set n_input 1} {$n_input <= [dict get $rules fingers input]} {incr n_input} {
            foreach cross [dict get $rules cross_n] {
                for {set n_cross 1} {$n_cross <= [dict get $rules fingers cross_n]} {incr n_cross} {
                    foreach tail [dict get $rules tail] {
                        for {set n_tail 1} {$n_tail <= [dict get $rules fingers tail]} {incr n_tail} {
                            set sizes [dict create \
                                input [dict create w [lindex $input 0] l [lindex $input 1] fingers $n_input] \
                                cross_n [dict create w [lindex $cross 0] l [lindex $cross 1] fingers $n_cross] \
                                tail [dict create w [lindex $tail 0] l [lindex $tail 1] fingers $n_tail] load_ff $load_ff]
                            set sizes [apply_rules $kit $sizes]
                            lappend candidates [list [area $sizes] $sizes]
                        }
                    }
                }
            }
        }
    }
    set candidates [lsort -real -index 0 $candidates]
    set target [expr {$moot::latch::time_margin * $moot::latch::time_limit}]
    moot::progress latch [format "searching %d sizes in order of area for %g mV and %g ps, %.0f %% of the time limit for the model's spread" \
        [llength $candidates] [expr {1000 * $moot::latch::offset_limit}] [expr {1e12 * $target}] [expr {100 * $moot::latch::time_margin}]]
    set tried 0
    set timed 0
    foreach candidate $candidates {
        lassign $candidate area sizes
        incr tried

        # Reject on the input pair's own sigma before any operating point, then on the
        # offset at every corner before any transient.
        set floor 0.0
        foreach corner $corners {
            set floor [expr {max($floor, [pair_sigma $devices [dict get $corner name] $sizes input] / sqrt([dict get $sizes input fingers]))}]
        }
        if {$floor > $moot::latch::offset_limit} continue
        set fits_offset 1
        foreach corner $corners {
            if {[catch {predict $devices $sizes $corner $kit "" "" 0} prediction options]} {
                if {[lrange [dict get $options -errorcode] 0 1] ne {MOOT RUN}} {
                    return -options $options $prediction
                }
                set fits_offset 0
                break
            }
            if {[dict get $prediction offset] > $moot::latch::offset_limit} {
                set fits_offset 0
                break
            }
        }
        if {!$fits_offset} continue
        incr timed
        if {[catch {predict_all $devices $sizes $corners $kit} predictions options]} {
            if {[lrange [dict get $options -errorcode] 0 1] eq {MOOT RUN}} continue
            return -options $options $predictions
        }
        if {[lindex [judge $predictions $moot::latch::offset_limit $target] 0]} {
            moot::progress latch [format "the smallest size that meets both targets is number %d of %d, %.3f um2 of gate, after %d transients" \
                $tried [llength $candidates] $area $timed]
            return [list $sizes $predictions]
        }
    }
    moot::run_error "no size of the search space meets [format %g [expr {$moot::latch::offset_limit * 1000}]] mV and [format %g [expr {$target * 1e12}]] ps at every corner"
}

# Write the bit line load deck: the tile at tt and 27 C, its bit lines at the supply
# and its word lines at VSS, every cell held in a state by a node set, and one AC
# analysis at 1 MHz for each bit line alone, the others AC ground.
proc moot::latch::load_deck {kit netlists vdd} {
    variable cap_frequency
    set lines [list "Bit line load of puf_tile8, [dict get $kit name], tt, 27 C, $vdd V"]
    lappend lines {*}[moot::kits::model_lines $kit tt] ".temp 27"
    foreach netlist $netlists {
        lappend lines ".include \"$netlist\""
    }
    set ports {}
    set names {}
    foreach prefix {bl blb} {
        for {set i 0} {$i < 8} {incr i} {
            lappend ports $prefix$i
            lappend names $prefix$i
        }
    }
    for {set i 0} {$i < 8} {incr i} {
        lappend ports wl$i
        lappend lines "vwl$i wl$i 0 0"
    }
    lappend lines "vvdd vdd 0 $vdd" "xtile [join $ports] vdd 0 puf_tile8"
    foreach name $names {
        lappend lines "v$name $name 0 dc $vdd ac 0"
    }
    set nodesets {}
    for {set row 0} {$row < 8} {incr row} {
        for {set column 0} {$column < 8} {incr column} {
            lappend nodesets "v(xtile.x${row}_${column}_q)=0" "v(xtile.x${row}_${column}_qb)=$vdd"
        }
    }
    lappend lines ".nodeset [join $nodesets]" ".control" "echo \"line c_ff\" > load.txt"
    foreach name $names {
        lappend lines "alter v$name ac = 1" "ac lin 1 $cap_frequency $cap_frequency" \
            "let c = abs(imag(i(v$name))) / (2 * pi * $cap_frequency) * 1e15" \
            "echo \"$name \$&c\" >> load.txt" "destroy all" "alter v$name ac = 0"
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# Measure the bit line load of the tile: a dict of value (fF, the mean of the 16 lines),
# least, largest and source. The extracted tile of signoff extract is used when it is
# there; otherwise the schematic tile with the wiring margin.
proc moot::latch::measure_load {kit folder} {
    variable wiring_margin
    set name [dict get $kit folder]
    set extracted [file join $moot::root build extracted puf_tile8.spice]
    if {[file exists $extracted]} {
        set netlists [list $extracted]
        set source "the extracted tile $extracted"
        set margin 1.0
    } else {
        set netlists {}
        foreach cell {puf_cell puf_tap puf_tile8} {
            set path [file join $moot::root build $name netlist $cell.spice]
            if {![file exists $path]} {
                moot::input_error "neither the extracted tile $extracted nor the schematic netlist $path is there: run signoff extract signoff/puf_$name.toml puf_tile8, or make netlists"
            }
            lappend netlists $path
        }
        set source [format "the schematic tile with a wiring margin of %.0f %%" [expr {100 * ($wiring_margin - 1)}]]
        set margin $wiring_margin
    }
    set vdd [moot::kits::typical_supply $kit]
    set run [file join $folder load]
    moot::spice::run_all $kit [list [list $run load [load_deck $kit $netlists $vdd]]] 1
    set values {}
    foreach line [lrange [split [string trim [moot::read_text [file join $run load.txt] "load table"]] \n] 1 end] {
        lassign $line line_name value
        if {![moot::is_number $value] || $value <= 0} {
            moot::run_error "$run/load.txt gives $line_name a load of '$value'"
        }
        lappend values [expr {$value * $margin}]
    }
    if {[llength $values] != 16} {
        moot::run_error "$run/load.txt holds [llength $values] bit lines, not 16"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / 16.0}]
    dict create value $mean least [tcl::mathfunc::min {*}$values] largest [tcl::mathfunc::max {*}$values] source $source
}

# Read the latch device file, characterising again when it lacks a corner, a geometry
# or a mismatch that is needed; a new file keeps every geometry of the old one.
proc moot::latch::ensure_devices {kit corners geometries paired path samples workers command_line} {
    set missing {}
    set have {}
    set have_paired {}
    if {[file exists $path]} {
        set devices [read_devices $path]
        if {[dict get $devices kit] ne [dict get $kit name]} {
            moot::input_error "latch device file $path is for kit [dict get $devices kit], not [dict get $kit name]"
        }
        dict for {name device} [dict get $devices devices] {
            lappend have [list $name {*}[dict values [dict filter $device key type w l]]]
        }
        foreach corner $corners {
            set name [dict get $corner name]
            if {![dict exists $devices corners $name]} {
                lappend missing "corner $name"
                continue
            }
            foreach key {process temp vdd} {
                if {[dict get $devices corners $name $key] != [dict get $corner $key] && [dict get $devices corners $name $key] ne [dict get $corner $key]} {
                    lappend missing "corner $name at its $key"
                }
            }
        }
        foreach geometry $geometries {
            if {![dict exists $devices devices [lindex $geometry 0]]} {
                lappend missing [lindex $geometry 0]
            }
        }
        set first [dict get [lindex $corners 0] name]
        if {[dict exists $devices mismatch $first]} {
            dict for {name values} [dict get $devices mismatch $first] {
                lappend have_paired [list $name {*}[dict values [dict filter [dict get $devices devices $name] key type w l]]]
            }
        }
        foreach geometry $paired {
            foreach corner $corners {
                if {![dict exists $devices mismatch [dict get $corner name] [lindex $geometry 0]]} {
                    lappend missing "mismatch of [lindex $geometry 0] at [dict get $corner name]"
                }
            }
        }
        if {[dict get $devices samples] ne "" && [dict get $devices samples] < $samples} {
            lappend missing "$samples pairs a point"
        }
        if {[llength $missing] == 0} {
            moot::progress latch "device parameters from $path"
            return $devices
        }
        moot::progress latch "$path lacks [join [lrange $missing 0 4] {, }][expr {[llength $missing] > 5 ? " and more" : ""}]"
    }
    set geometries [merge_geometries $have $geometries]
    set paired [merge_geometries $have_paired $paired]
    characterise $kit $corners $geometries $paired $path $samples $workers $command_line
}

# Geometries of the input and cross-coupled pairs, whose mismatch the model reads.
proc moot::latch::paired_geometries {sizes_list} {
    set result {}
    foreach sizes $sizes_list {
        foreach role {input cross_n} {
            set w [dict get $sizes $role w]
            set l [dict get $sizes $role l]
            lappend result [list [geometry_name nfet $w $l] nfet $w $l]
        }
    }
    merge_geometries $result
}

# Sizes dicts of the search space's pair geometries, one finger each.
proc moot::latch::space_pairs {kit} {
    set rules [kit_space $kit]
    set result {}
    foreach role {input cross_n} {
        foreach pair [dict get $rules $role] {
            lassign $pair w l
            lappend result [list [geometry_name nfet $w $l] nfet $w $l]
        }
    }
    merge_geometries $result
}

# Format a prediction line of one corner.
proc moot::latch::prediction_text {name prediction} {
    set parts {}
    foreach key {time t1 t2 t3} {
        set value [dict get $prediction $key]
        lappend parts [expr {$value eq "" ? "none" : [format %.1f [expr {1e12 * $value}]]}]
    }
    format "%-8s offset %5.2f mV (input %5.2f, cross %5.2f; gm ratio %.2f)  time %s ps (integration %s, regeneration %s, buffer %s; tau %.1f ps)  VT %.3f V, I1 %.0f uA, kick %.2f, C_X %.1f fF, C_L %.1f fF, precharge %.0f ps" \
        $name [expr {1000 * [dict get $prediction offset]}] [expr {1000 * [dict get $prediction sigma_input]}] \
        [expr {1000 * [dict get $prediction sigma_cross]}] [dict get $prediction referral] {*}$parts \
        [expr {1e12 * [dict get $prediction tau]}] [dict get $prediction vt] [expr {1e6 * [dict get $prediction current]}] \
        [dict get $prediction kick] [expr {1e15 * [dict get $prediction c_x]}] [expr {1e15 * [dict get $prediction c_l]}] \
        [expr {1e12 * [dict get $prediction precharge]}]
}

# Check a whole-number option of at least a least value.
proc moot::latch::whole {options key least} {
    set value [dict get $options $key]
    if {![string is integer -strict $value] || $value < $least} {
        moot::input_error "--$key '$value' is not a whole number of at least $least"
    }
    return $value
}

# Sample standard deviation and mean of a list: {sigma mean}.
proc moot::latch::spread {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    list [expr {sqrt($sum / ($count - 1))}] $mean
}

# Ratio text of a predicted and a simulated figure, or a dash.
proc moot::latch::ratio {predicted simulated} {
    if {$predicted eq "" || $simulated eq "" || $simulated == 0} {
        return ""
    }
    format %.3f [expr {$predicted / $simulated}]
}

# Run moot latch from parsed options.
proc moot::latch::run {options command_line} {
    variable offset_limit
    variable time_limit
    variable cross_offset
    set kit [dict get $options kit]
    set corners [moot::kits::corners $kit latch_limits]
    set names [lmap corner $corners {dict get $corner name}]
    set given [dict get $options given]
    set searching [expr {"size" in $given}]
    if {$searching && "sizes" in $given} {
        moot::input_error "give --sizes to evaluate sizes or --size to search them, not both"
    }
    if {$searching && [dict get $options size] eq ""} {
        moot::input_error "--size needs the sizes file to write"
    }
    set samples [whole $options samples 30]
    set seed [whole $options seed 1]
    set jobs [whole $options jobs 1]
    set pairs [whole $options pairs $moot::pelgrom::least_samples]
    set simulate [dict get $options simulate]
    if {$simulate ni {none decide all}} {
        moot::input_error "--simulate '$simulate' is not none, decide or all"
    }
    set offset_corners [split [dict get $options offset-corners] ,]
    if {$offset_corners eq "all"} {
        set offset_corners $names
    } elseif {$offset_corners eq "none"} {
        set offset_corners {}
    }
    foreach name $offset_corners {
        if {$name ni $names} {
            moot::input_error "--offset-corners names '$name', which is no corner of [moot::kits::limits_path $kit latch_limits]: the corners are [join $names {, }]"
        }
    }
    set load [dict get $options load]
    if {$load ni {"" tile} && (![moot::is_number $load] || $load <= 0)} {
        moot::input_error "--load '$load' is not a positive number of fF or tile"
    }
    set folder [file dirname [dict get $options output]]
    set runs [file join $folder runs]

    # Take the sizes, or the space to search, and the bit line load.
    if {$searching} {
        set geometries [space_geometries $kit]
        set paired [space_pairs $kit]
    } else {
        set sizes_path [dict get $options sizes]
        set sizes [read_sizes $sizes_path]
        set geometries [size_geometries $sizes]
        set paired [paired_geometries [list $sizes]]
        moot::progress latch "[dict get $kit name]: evaluating $sizes_path"
    }
    set notes {}
    if {[moot::is_number $load]} {
        set load_ff [expr {double($load)}]
        moot::progress latch [format "bit line load %.2f fF from --load" $load_ff]
        lappend notes [format "load_ff %.2f fF given by --load" $load_ff]
    } elseif {$load eq "tile" || $searching} {
        set measured [measure_load $kit $runs]
        set load_ff [dict get $measured value]
        set text [format "bit line load %.2f fF, the mean of the 16 bit lines of %s (%.2f to %.2f fF), by ngspice AC at tt, 27 C and %g V" \
            $load_ff [dict get $measured source] [dict get $measured least] [dict get $measured largest] [moot::kits::typical_supply $kit]]
        moot::progress latch $text
        lappend notes [string map [list $moot::root/ ""] $text]
    } else {
        set load_ff [dict get $sizes load_ff]
        moot::progress latch [format "bit line load %.2f fF from %s" $load_ff $sizes_path]
    }
    if {!$searching} {
        dict set sizes load_ff $load_ff
    }

    # Characterise the devices and predict, or search.
    set devices [ensure_devices $kit $corners $geometries $paired [dict get $options devices] $pairs $jobs $command_line]
    set start [clock milliseconds]
    if {$searching} {
        lassign [search $devices $corners $kit $load_ff] sizes predictions
    } else {
        set predictions [predict_all $devices $sizes $corners $kit]
    }
    set model_seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    foreach name $names {
        moot::progress latch [prediction_text $name [dict get $predictions $name]]
    }
    lassign [judge $predictions] meets worst_offset worst_time
    set verdict [format "worst offset %.2f mV at %s, worst time %.1f ps at %s: %s" \
        [expr {1000 * [lindex $worst_offset 1]}] [lindex $worst_offset 0] [expr {1e12 * [lindex $worst_time 1]}] \
        [lindex $worst_time 0] [expr {$meets ? "both limits met" : "a limit missed"}]]
    moot::progress latch $verdict
    if {$searching} {
        set rules [kit_space $kit]
        lappend notes [format "Rules: the cross-coupled pfets take the nfets' width and fingers at %g um; each reset switch is %s x %s um, %s finger; the buffers are %s x %s um nfets and %s x %s um pfets." \
            [dict get $rules cross_p_length] {*}[dict get $rules reset] {*}[lrange [dict get $rules buffer_n] 0 1] {*}[lrange [dict get $rules buffer_p] 0 1]]
        lappend notes "Sized by the model of doc/latch.md for at most [format %g [expr {1000 * $offset_limit}]] mV of offset sigma and [format %g [expr {1e12 * $time_limit * $moot::latch::time_margin}]] ps at every corner, [format %.0f [expr {100 * $moot::latch::time_margin}]] % of the limit: $verdict."
        write_sizes [dict get $options size] $kit $sizes $command_line $notes
        moot::progress latch "wrote [dict get $options size]"
    }

    # Simulate the schematic netlist.
    set simulated {}
    set referral {}
    set offsets {}
    if {$simulate ne "none"} {
        set jobs_list {}
        if {$simulate eq "all"} {
            foreach name $offset_corners {
                set corner [lindex $corners [lsearch -exact $names $name]]
                set range [expr {max(0.03, 6.0 * [dict get $predictions $name offset])}]
                lappend jobs_list [list [file join $runs offset_$name] offset [offset_deck $kit $sizes $corner $samples $seed $range]]
            }
        }
        foreach corner $corners {
            set name [dict get $corner name]
            lappend jobs_list [list [file join $runs decide_$name] decide [decide_deck $kit $sizes $corner]]
            if {$simulate eq "all"} {
                lappend jobs_list [list [file join $runs referral_$name] offset \
                    [offset_deck $kit $sizes $corner 1 $seed 0.05 0 [list cross_n_p $cross_offset]]]
            }
        }
        moot::progress latch "ngspice: [llength $jobs_list] runs of the schematic netlist, $jobs at once[expr {$simulate eq "all" && [llength $offset_corners] ? ", $samples mismatch samples at [join $offset_corners {, }]" : ""}]"
        moot::spice::run_all $kit $jobs_list $jobs
        set simulation_seconds [tcl::mathop::+ 0.0 {*}[dict values $moot::spice::seconds]]
        foreach corner $corners {
            set name [dict get $corner name]
            dict set simulated $name [decide_read [file join $runs decide_$name] [dict get $corner vdd]]
            if {$simulate eq "all"} {
                set flip [lindex [offset_read [file join $runs referral_$name] 1] 0]
                dict set referral $name [expr {-$flip / $cross_offset}]
            }
        }
        foreach name $offset_corners {
            if {$simulate eq "all"} {
                dict set offsets $name [spread [offset_read [file join $runs offset_$name] $samples]]
            }
        }
    }

    # Print and write the table.
    set csv [list "corner,process,temp_c,vdd_v,figure,predicted,simulated,unit,ratio,note"]
    foreach corner $corners {
        dict with corner {}
        set prediction [dict get $predictions $name]
        puts ""
        puts [format "%s: %s, %g C, %g V" $name $process $temp $vdd]
        puts [format "  %-13s %10s %10s %7s  %s" figure model ngspice ratio note]
        set rows {}
        set sim_time ""
        set errors ""
        set step_note ""
        if {[dict exists $simulated $name]} {
            set run [dict get $simulated $name]
            set errors [dict get $run errors]
            set sim_time [dict get $run time]
            set step_note [format "decide at 50 mV, slower sign; halving the step moves it %.2f ps" [expr {1e12 * [dict get $run step_change]}]]
        }
        set model_time [dict get $prediction time]
        lappend rows [list time_ps [expr {$model_time eq "" ? "" : 1e12 * $model_time}] [expr {$sim_time eq "" ? "" : 1e12 * $sim_time}] ps $step_note]
        lappend rows [list decide_errors "" $errors "" "wrong or missing decisions of the two signs"]
        set sim_offset ""
        set offset_note "no mismatch run at this corner"
        if {[dict exists $offsets $name]} {
            lassign [dict get $offsets $name] sigma mean
            set sim_offset [expr {1000 * $sigma}]
            set offset_note [format "%d mismatch samples, seed %d, mean %.2f mV" $samples $seed [expr {1000 * $mean}]]
        }
        lappend rows [list offset_mv [expr {1000 * [dict get $prediction offset]}] $sim_offset mV $offset_note]
        set sim_referral [expr {[dict exists $referral $name] ? [dict get $referral $name] : ""}]
        lappend rows [list cross_referral [dict get $prediction referral] $sim_referral "" \
            [format "input-referred share of a %g mV gate offset on one cross-coupled nfet" [expr {1000 * $cross_offset}]]]
        foreach row $rows {
            lassign $row figure value measured unit note
            set ratio_text [ratio $value $measured]
            puts [format "  %-13s %10s %10s %7s  %s" $figure [number $value] [number $measured] \
                [expr {$ratio_text eq "" ? "-" : $ratio_text}] $note]
            lappend csv [join [list $name $process $temp $vdd $figure [csv_value $value] [csv_value $measured] $unit $ratio_text "\"$note\""] ,]
        }
    }
    moot::write_text [dict get $options output] "[join $csv \n]\n"
    puts ""
    moot::progress latch "wrote [dict get $options output]"
    if {$simulate ne "none"} {
        moot::progress latch [format "run time: model %.2f s, ngspice %.1f s" $model_seconds $simulation_seconds]
    }
}

# Format a figure for the table, or a dash.
proc moot::latch::number {value} {
    if {$value eq ""} {
        return "-"
    }
    if {[string is integer -strict $value]} {
        return $value
    }
    format %.3g $value
}

# Format a figure for the CSV, or nothing.
proc moot::latch::csv_value {value} {
    if {$value eq ""} {
        return ""
    }
    format %.6g $value
}
