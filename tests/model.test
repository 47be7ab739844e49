# Square-law model tests

package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root moot]
package require moot

# Build an inverter from nfet and pfet thresholds, betas and lambdas.
proc inverter {vtn beta_n lambda_n vtp beta_p lambda_p} {
    dict create n [dict create vth $vtn beta $beta_n lambda $lambda_n] \
        p [dict create vth $vtp beta $beta_p lambda $lambda_p]
}

# Compare named values of a dict with expected ones, within a tolerance in volts.
proc expect_near {values expected tolerance} {
    set misses {}
    dict for {name value} $expected {
        set got [dict get $values $name]
        if {abs($got - $value) > $tolerance} {
            lappend misses [format "%s = %.6f V, expected %.6f V" $name $got $value]
        }
    }
    if {[llength $misses] > 0} {
        return [join $misses "; "]
    }
    return ok
}

# Run a script and return the message of its input error, or "no error".
proc input_error_of {script} {
    if {[catch {uplevel 1 $script} message options]} {
        if {[lrange [dict get $options -errorcode] 0 1] ne {MOOT INPUT}} {
            return "not an input error: $message"
        }
        return $message
    }
    return "no error"
}

# Matched inverters by hand, lambda = 0.
# With Vtn = |Vtp| = Vt and equal betas the trip point is VDD / 2. Point A has the nfet
# saturated and the pfet linear; balancing the currents with a slope of -1 gives
# V_IL = (3 VDD + 2 Vt) / 8 and V_OH = V_IL + VDD / 2, and by symmetry
# V_IH = (5 VDD - 2 Vt) / 8 and V_OL = (VDD - 2 Vt) / 8. At VDD = 1.8 V and Vt = 0.5 V:
# V_IL = 0.8, V_OH = 1.7, V_IH = 1.0, V_OL = 0.1 V, and every PUF noise margin is
# 1.7 - 1.0 = 0.8 - 0.1 = 0.7 V.
#
# Ratioed inverter by hand, lambda = 0.
# With beta_n = 2.25 beta_p, Vtn = 0.45 V and |Vtp| = 0.5 V at 1.8 V, the trip point is
# (VDD - |Vtp| + Vtn sqrt(r)) / (1 + sqrt(r)) = (1.3 + 0.675) / 2.5 = 0.79 V, and
# V_IL = Vtn + (VDD - |Vtp| - Vtn) / (r - 1) (2 sqrt(r / (r + 3)) - 1) = 0.660329 V.
# Solving the two current equations with the slope condition gives V_OH = 1.716785,
# V_IH = 0.869184 and V_OL = 0.113855 V.

set matched [inverter 0.5 2e-4 0.0 0.5 2e-4 0.0]
set ratioed [inverter 0.45 2.25e-4 0.0 0.5 1e-4 0.0]

test model-1.1 {matched inverter trip point by hand, within 1 mV} -body {
    expect_near [dict create trip [moot::model::trip_point $matched 1.8]] {trip 0.9} 0.001
} -result ok

test model-1.2 {matched inverter critical points by hand, within 1 mV} -body {
    expect_near [moot::model::critical_points matched $matched 1.8] \
        {v_il 0.8 v_oh 1.7 v_ih 1.0 v_ol 0.1} 0.001
} -result ok

test model-1.3 {matched pair PUF noise margins and PSNM by hand, within 1 mV} -body {
    set result [moot::model::evaluate [moot::model::symmetric_cell [dict get $matched n] [dict get $matched p]] 1.8]
    expect_near [dict merge [dict get $result margins] [dict create psnm [dict get $result psnm]]] \
        {nm_h 0.7 nm_l 0.7 nm_h_primed 0.7 nm_l_primed 0.7 psnm 0.7} 0.001
} -result ok

test model-1.4 {ratioed inverter trip point by hand, within 1 mV} -body {
    expect_near [dict create trip [moot::model::trip_point $ratioed 1.8]] {trip 0.79} 0.001
} -result ok

test model-1.5 {ratioed inverter critical points by hand, within 1 mV} -body {
    expect_near [moot::model::critical_points ratioed $ratioed 1.8] \
        {v_il 0.660329 v_oh 1.716785 v_ih 0.869184 v_ol 0.113855} 0.001
} -result ok

# Closed forms with lambda.
# Equations 4.29 and 4.35 follow from the same currents as the VTC, so points A and C
# found on the VTC must meet them closely. Equation 4.35 signs the pfet lambda with its
# drain voltage; taking the pfet lambda with the other sign moves V_OL by 69 mV here.

set short [inverter 0.65 2.4e-4 0.78 0.64 6.8e-5 0.66]

test model-2.1 {points A and C on the VTC meet equations 4.29 and 4.35 within 0.01 mV} -body {
    set points [moot::model::critical_points short $short 1.8]
    set closed [moot::model::closed_form_check $short 1.8 $points]
    if {[dict get $closed a] eq "" || [dict get $closed c] eq ""} {
        error "a closed form did not apply: $closed"
    }
    expect_near [dict merge [dict get $closed a] [dict get $closed c]] $points 0.00001
} -result ok

test model-2.2 {equation 4.35 with the pfet lambda unsigned misses point C by over 1 mV} -body {
    set points [moot::model::critical_points short $short 1.8]
    set wrong [dict set short p lambda -0.66]
    set v_ol [moot::model::equation_4_35 $wrong 1.8 [dict get $points v_ih]]
    expr {abs($v_ol - [dict get $points v_ol]) > 0.001}
} -result 1

# Unequal inverters in both orders.
# A weaker pull-down moves the critical points of one inverter, so one margin becomes
# the least. Swapping the inverters must move the least margin from one name to its
# primed partner and leave the PSNM and hold SNM unchanged.

set strong [inverter 0.65 2.4e-4 0.3 0.64 6.8e-5 0.3]
set weak [inverter 0.75 1.2e-4 0.3 0.64 6.8e-5 0.3]

test model-3.1 {the PSNM and hold SNM do not depend on which inverter is first} -body {
    set forward [moot::model::evaluate [dict create inverter1 $strong inverter2 $weak] 1.8]
    set backward [moot::model::evaluate [dict create inverter1 $weak inverter2 $strong] 1.8]
    expect_near [dict create psnm [dict get $forward psnm] hold [dict get $forward hold_snm]] \
        [dict create psnm [dict get $backward psnm] hold [dict get $backward hold_snm]] 0.0002
} -result ok

test model-3.2 {the PSNM is the least margin, NM'_L in one order and NM_L in the other} -body {
    set forward [moot::model::evaluate [dict create inverter1 $strong inverter2 $weak] 1.8]
    set backward [moot::model::evaluate [dict create inverter1 $weak inverter2 $strong] 1.8]
    set names {}
    foreach result [list $forward $backward] {
        set margins [dict get $result margins]
        set least [lindex [lsort -real -stride 2 -index 1 $margins] 0]
        if {[dict get $margins $least] != [dict get $result psnm]} {
            error "psnm [dict get $result psnm] is not the least margin $margins"
        }
        lappend names $least
    }
    return $names
} -result {nm_l nm_l_primed}

test model-3.3 {each margin pairs the points of the right inverters} -body {
    set one [moot::model::critical_points strong $strong 1.8]
    set two [moot::model::critical_points weak $weak 1.8]
    set result [moot::model::evaluate [dict create inverter1 $strong inverter2 $weak] 1.8]
    expect_near [dict get $result margins] [dict create \
        nm_h [expr {[dict get $one v_oh] - [dict get $two v_ih]}] \
        nm_l [expr {[dict get $one v_il] - [dict get $two v_ol]}] \
        nm_h_primed [expr {[dict get $two v_oh] - [dict get $one v_ih]}] \
        nm_l_primed [expr {[dict get $two v_il] - [dict get $one v_ol]}]] 1e-9
} -result ok

test model-3.4 {the smaller eye of the unequal pair is below that of either equal pair} -body {
    set unequal [moot::model::evaluate [dict create inverter1 $strong inverter2 $weak] 1.8]
    set smallest [dict get $unequal hold_snm]
    foreach inverter [list $strong $weak] {
        set equal [moot::model::evaluate [dict create inverter1 $inverter inverter2 $inverter] 1.8]
        if {$smallest >= [dict get $equal hold_snm]} {
            return "unequal [dict get $unequal hold_snm] V is not below equal [dict get $equal hold_snm] V"
        }
    }
    return ok
} -result ok

# Hold SNM by a second method.
# Seevinck's definition: the largest DC noise source in series with both gates, with
# the signs that push a stored state to flip, at which the state still holds. For each
# noise value the low fixed point of Q = f2(f1(Q + Vn) - Vn) must still exist; the
# largest such Vn is found by bisection. It must equal the largest square of the
# butterfly within 1 mV.

# Check whether a stored zero survives a noise voltage: some Q below the trip point where
# the loop maps Q onto itself or below it.
proc zero_holds {cell vdd noise} {
    set one [dict get $cell inverter1]
    set two [dict get $cell inverter2]
    set trip [moot::model::trip_point $one $vdd]
    for {set i 0} {$i <= 100} {incr i} {
        set q [expr {$trip * $i / 100.0}]
        set input [expr {min($vdd, $q + $noise)}]
        set qb [moot::model::output $one $vdd $input]
        set back [moot::model::output $two $vdd [expr {max(0.0, $qb - $noise)}]]
        if {$back <= $q} {
            return 1
        }
    }
    return 0
}

test model-4.1 {the hold SNM equals the loop noise margin within 1 mV} -body {
    set cell [dict create inverter1 $strong inverter2 $weak]
    set result [moot::model::evaluate $cell 1.8]
    set low 0.0
    set high 0.9
    for {set i 0} {$i < 16} {incr i} {
        set middle [expr {($low + $high) / 2}]
        if {[zero_holds $cell 1.8 $middle]} {set low $middle} else {set high $middle}
    }
    set q_low [lindex [dict get $result eyes] 0]
    puts [format "model: loop margin of a stored zero %.1f mV, largest square of its eye %.1f mV" \
        [expr {1000 * $low}] [expr {1000 * $q_low}]]
    expr {abs($low - $q_low) < 0.001}
} -result 1

# Limits of the model.

test model-5.1 {a supply just below Vtn + |Vtp| fails with a clear error} -body {
    input_error_of {moot::model::evaluate [moot::model::symmetric_cell [dict get $matched n] [dict get $matched p]] 0.999}
} -match glob -result {*supply 0.999 V is not above Vtn + |Vtp| = 1 V*}

test model-5.2 {a supply just above Vtn + |Vtp| is evaluated} -body {
    set result [moot::model::evaluate [moot::model::symmetric_cell [dict get $matched n] [dict get $matched p]] 1.05]
    expr {[dict get $result hold_snm] > 0}
} -result 1

test model-5.3 {a negative beta fails} -body {
    input_error_of {moot::model::evaluate [dict create inverter1 $matched \
        inverter2 [inverter 0.5 -2e-4 0.0 0.5 2e-4 0.0]] 1.8}
} -result {inverter2 nfet: beta is -2e-4 A/V2, not positive}

test model-5.4 {a zero beta fails} -body {
    input_error_of {moot::model::evaluate [dict create inverter1 [inverter 0.5 2e-4 0.0 0.5 0 0.0] \
        inverter2 $matched] 1.8}
} -result {inverter1 pfet: beta is 0 A/V2, not positive}

test model-5.5 {a negative lambda fails} -body {
    input_error_of {moot::model::evaluate [dict create inverter1 [inverter 0.5 2e-4 -0.1 0.5 2e-4 0.0] \
        inverter2 $matched] 1.8}
} -result {inverter1 nfet: lambda is -0.1 1/V, negative}

test model-5.6 {a garbled threshold fails} -body {
    input_error_of {moot::model::evaluate [dict create inverter1 [inverter 0.5 2e-4 0.0 abc 2e-4 0.0] \
        inverter2 $matched] 1.8}
} -result {inverter1 pfet: vth 'abc' is not a number}

test model-5.7 {a cell without its second inverter fails} -body {
    input_error_of {moot::model::evaluate [dict create inverter1 $matched] 1.8}
} -result {the cell has no inverter2}

cleanupTests
