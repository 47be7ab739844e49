# Start-up statistics tests

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] files.tcl]

# make skew runs moot skew at tt and the extreme corners of both kits before the
# tests. The short form and the direction runs use ngspice here.
set root [file dirname [file dirname [file normalize [info script]]]]
set moot [file join $root bin moot]
lappend auto_path [file join $root moot]
package require moot

# Run a script and return the message of its error and its code, or "no error".
proc error_of {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [list [lrange [dict get $options -errorcode] 0 1] $message]
    }
    return "no error"
}

# Run bin/moot, failing on a non-zero exit; returns its standard output.
proc moot {args} {
    global moot
    puts "skew: moot [join $args]"
    if {[catch {exec tclsh $moot {*}$args 2>@1} output]} {
        error "moot [join $args] failed: $output"
    }
    return $output
}

# The normal distribution.

test skew-1.1 {the normal distribution at known points} -body {
    list [format %.6f [moot::stats::phi -1]] [format %.7f [moot::stats::phi -2]] \
        [format %.6f [moot::stats::phi 3.5]] [format %.6f [moot::stats::probit 0.975]]
} -result {0.158655 0.0227501 0.999767 1.959964}

test skew-1.2 {a probit of 1 fails} -body {
    lindex [error_of {moot::stats::probit 1}] 0
} -result {MOOT RUN}

# Classes.
# With sigma_n = 10 mV and a fully-skewed mismatch of 30.9 mV, 4.99 mV is non-skewed,
# 5.01 mV and 30.89 mV partially skewed, and 30.91 mV fully skewed, of either sign.

test skew-2.1 {the class boundaries just past each limit} -body {
    lmap offset {0.00499 0.00501 0.03089 0.03091 -0.00499 -0.03091} {
        moot::skew::classify $offset 0.010 0.0309
    }
} -result {non-skewed partially-skewed partially-skewed fully-skewed non-skewed fully-skewed}

test skew-2.2 {the class shares add up to one and follow the normal distribution} -body {
    # With sigma_m = sigma_n = 10 mV: non-skewed 2 Phi(0.5) - 1 = 0.382925, fully skewed
    # 2 (1 - Phi(3.09)) = 0.002002.
    set shares [moot::skew::shares 0.010 0.010 0.0309]
    list [format %.6f [dict get $shares non-skewed]] [format %.6f [dict get $shares fully-skewed]] \
        [format %.6f [tcl::mathop::+ {*}[dict values $shares]]]
} -result {0.382925 0.002002 1.000000}

# FHD.
# With sigma_n = sigma_m the correlation is 1/2 and the FHD arccos(1/2) / pi = 1/3.
# A Monte Carlo of 40000 cells, each an offset and two noisy power-ups, must agree
# within 0.01 at sigma_n = 0.2 sigma_m, where the formula gives 8.86 %.

test skew-3.1 {the FHD at sigma_n = sigma_m is one third} -body {
    format %.12f [moot::skew::fhd 0.02 0.02]
} -result 0.333333333333

test skew-3.2 {the FHD formula meets a Monte Carlo of two noisy signs} -body {
    expr {srand(11)}
    set differ 0
    set cells 40000
    for {set i 0} {$i < $cells} {incr i} {
        set offset [moot::stats::normal]
        set first [expr {$offset + 0.2 * [moot::stats::normal] > 0}]
        set second [expr {$offset + 0.2 * [moot::stats::normal] > 0}]
        incr differ [expr {$first != $second}]
    }
    set counted [expr {double($differ) / $cells}]
    set formula [moot::skew::fhd 1.0 0.2]
    puts [format "skew: FHD by Monte Carlo %.4f, by the formula %.4f" $counted $formula]
    expr {abs($counted - $formula) < 0.01}
} -result 1

# The probit fit.
# Flip counts drawn with Tcl's generator from a true sigma_n of 8 mV, 400 runs at 8
# and 16 mV, must give sigma_n back within 15 %. A rate above one half at a positive
# offset means the offset moved the cell the wrong way, which must fail.

test skew-4.1 {the probit fit gives back the sigma_n that drew the flips} -body {
    expr {srand(5)}
    set counts {}
    foreach offset {0.008 0.016} {
        set flips 0
        for {set i 0} {$i < 400} {incr i} {
            incr flips [expr {$offset + 0.008 * [moot::stats::normal] < 0}]
        }
        lappend counts [list $offset $flips 400]
    }
    set fitted [moot::skew::probit_fit $counts]
    puts [format "skew: flips %s give sigma_n %.3f mV" [lmap c $counts {lindex $c 1}] [expr {1000 * $fitted}]]
    expr {abs($fitted / 0.008 - 1) < 0.15}
} -result 1

test skew-4.2 {more than half flipping at a positive offset fails} -body {
    lindex [error_of {moot::skew::probit_fit {{0.008 210 400}}}] 1
} -result {210 flips in 400 runs at 8 mV: the offset does not move the cell towards a one}

test skew-4.3 {a garbled count fails} -body {
    lindex [error_of {moot::skew::probit_fit {{0.008 -1 400}}}] 0
} -result {MOOT RUN}

test skew-4.4 {the short-form window is 7 to 22 flips of 100} -body {
    moot::skew::short_window 100
} -result {7 22}

# Combining responses by hand.
# A ramp of 10 us to 1 V puts charges on at 0.01 to 0.05 V, 0.1 us apart. The offset
# cell's difference reaches a hundred times the probe at 0.6 us, so T is there, and
# the offset gives B = 100. The charges give 1e15 to 5e15 V per coulomb at T, so with a
# density of 1e-28 A2/Hz the variance is (1 + 4 + 9 + 16 + 25) 1e30 x 1e-28 x 1e-7 s
# = 5.5e-4 V2, and sigma_n = sqrt(5.5e-4) / 100 = 0.2345 mV. The pull-up cell responds
# half as much as the offset cell.

proc synthetic_responses {double_factor} {
    set probe $moot::skew::probe
    set charge $moot::skew::charge
    set growth {1 1 2 5 10 20 100 200 500 1000 2000}
    set times [lmap k {0 1 2 3 4 5 6 7 8 9 10} {expr {$k * 1e-7}}]
    set responses [dict create \
        offset [lmap g $growth {expr {$probe * $g}}] \
        double [lmap g $growth {expr {$double_factor * $probe * $g}}] \
        pullup [lmap g $growth {expr {0.5 * $probe * $g}}] \
        drawn [lrepeat 11 0.0]]
    foreach k {1 2 3 4 5} {
        dict set responses charge$k [lmap g $growth {expr {$charge * $k * 1e15 * $g / 100.0}}]
    }
    list $times $responses
}

test skew-5.1 {the combination of responses by hand} -body {
    lassign [synthetic_responses 2.0] times responses
    set result [moot::skew::combine $times $responses {0.0100 0.0200 0.0300 0.0400 0.0500} 1.0 1e-5 \
        {apply {{vdd} {return 1e-28}}}]
    list [format %.4f [expr {1000 * [dict get $result sigma_n]}]] [format %.3f [dict get $result pullup_weight]] \
        [format %.1f [dict get $result bias]] [dict get $result peak]
} -result {0.2345 0.500 100.0 0.0500}

test skew-5.2 {a response that is not linear in the offset fails} -body {
    lassign [synthetic_responses 2.2] times responses
    lindex [error_of {moot::skew::combine $times $responses {0.0100 0.0200} 1.0 1e-5 {apply {{vdd} {return 1e-28}}}}] 1
} -result {the cell is not linear in its offset at T: twice the offset gives 1.100 times the response per volt}

test skew-5.3 {an offset response that never grows a hundred times fails} -body {
    lassign [synthetic_responses 2.0] times responses
    dict set responses offset [lrepeat 11 1e-4]
    lindex [error_of {moot::skew::combine $times $responses {0.0100} 1.0 1e-5 {apply {{vdd} {return 1e-28}}}}] 0
} -result {MOOT RUN}

# Missing and garbled inputs.

test skew-6.1 {missing skew results fail} -body {
    lindex [error_of {moot::skew::read_results [file join [temporaryDirectory] no_skew]}] 0
} -result {MOOT INPUT}

test skew-6.2 {a garbled window file fails} -setup {
    set folder [makeDirectory skew_window]
    makeFile "kit sky130\ncorner tt\ndecision 0.6 V\n" window.tcl $folder
} -body {
    lindex [error_of {moot::noise::read_window $folder}] 0
} -cleanup {
    removeDirectory skew_window
} -result {MOOT INPUT}

test skew-6.3 {an envelope with a zero density fails} -setup {
    set folder [makeDirectory skew_envelope]
    makeFile "vdd_v,density_a2_hz,rms_a\n0.5,0,0\n" envelope.csv $folder
} -body {
    lindex [error_of {moot::noise::read_envelope $folder}] 0
} -cleanup {
    removeDirectory skew_envelope
} -result {MOOT INPUT}

test skew-6.4 {a garbled mismatch form fails} -setup {
    set folder [makeDirectory skew_mismatch]
    makeFile "device,w_um,l_um,samples,sigma_dvth_mv,sigma_dbeta_pct,avt_mv_um\nnfet,0.42,0.15,200,86.4,4.0,21.7\n" pelgrom.csv $folder
    makeFile "form nfet {0.005 x 0 0}\n" pelgrom.tcl $folder
} -body {
    lindex [error_of {moot::pelgrom::read_files $folder}] 0
} -cleanup {
    removeDirectory skew_mismatch
} -result {MOOT INPUT}

test skew-6.5 {moot skew rejects the kit nokit} -body {
    catch {exec tclsh $moot skew --kit nokit} message options
    list [lindex [dict get $options -errorcode] 2] [string match "*unknown kit 'nokit'*" $message]
} -result {2 1}

# The predictions of make skew.

test skew-7.1 {each corner's predictions are written, with sigma_m above sigma_n} -body {
    set misses {}
    foreach kit {sky130 ihp-sg13g2} {
        foreach corner {tt ss_cold ff_hot} {
            set result [moot::skew::read_results [file join $root build skew $kit $corner]]
            puts [format "skew: %s %s sigma_m %.2f mV, sigma_n %.3f mV, FHD %.3f %%, fully skewed %.2f mV" $kit $corner \
                [expr {1000 * [dict get $result sigma_m]}] [expr {1000 * [dict get $result sigma_n]}] \
                [expr {100 * [dict get $result fhd]}] [expr {1000 * [dict get $result fully]}]]
            if {[dict get $result sigma_m] <= [dict get $result sigma_n] || abs([dict get $result ones] - 0.5) > 1e-6} {
                lappend misses "$kit $corner: $result"
            }
        }
    }
    expr {[llength $misses] ? [join $misses "; "] : "ok"}
} -result ok

# The short form against ngspice.
# 100 noisy power-ups with the offset planted at the predicted 1 sigma_n must flip 7 to
# 22 times (doc/skew.md derives the window). The cases run at tt and at ss_cold, where a
# step across the snap once flipped cells whatever their offset (design review, finding
# 13). make compare runs the long form outside CI, 400 power-ups at 1 and 2 sigma_n at
# tt, ss_cold and ff_hot of both kits. The SKY130 ss_cold case is a listed miss.

foreach kit {sky130 ihp-sg13g2} {
    foreach corner {tt ss_cold} {
        test skew-8.$kit.$corner "$kit $corner: the short form of the flip comparison" -body {
            set folder [file join [temporaryDirectory] flips_${kit}_$corner]
            catch {exec tclsh $moot flips --kit $kit --corner $corner --runs 100 --sigmas 1 --output $folder 2>@1} output
            puts "skew: $output"
            file delete -force $folder
            if {![regexp {(\d+) flips in 100} $output -> flips]} {
                error "moot flips printed no count: $output"
            }
            expr {$flips >= 7 && $flips <= 22}
        } -result 1
    }
}

# Direction.
# A copy of each kit's cell whose Q-side pull-up is wider must move both the predicted
# and the simulated ones fraction above 0.55, the same way.

foreach kit {sky130 ihp-sg13g2} folder {sky130 sg13g2} wide {0.50 0.36} {
    test skew-9.$kit "$kit tt: a wider Q-side pull-up moves the predicted and simulated ones fraction up" -body {
        set scratch [file join [temporaryDirectory] wide_$kit]
        file mkdir $scratch
        set sizes [file join $scratch sizes.tcl]
        write_file $sizes "[read_file [file join $root sizes $folder.tcl]]set puf(width_pullup_q) $wide\n"
        set netlist [file join $scratch puf_cell.spice]
        set text [read_file [file join $root build $folder netlist puf_cell.spice]]
        set text [regsub -line -nocase {^(XMpullup_q Q QB .* )(W=)[0-9.]+(u?)} $text "\\1\\2$wide\\3"]
        write_file $netlist $text
        moot skew --kit $kit --sizes $sizes --netlist $netlist --output [file join $scratch skew]
        set predicted [moot::skew::read_results [file join $scratch skew]]
        set output [moot flips --kit $kit --sizes $sizes --netlist $netlist --skew [file join $scratch skew] \
            --sigmas 0 --runs 100 --output [file join $scratch flips]]
        regexp {no offset: (\d+) ones in 100} $output -> ones
        puts [format "skew: %s predicted ones %.3f for one cell and %.3f for a tile, simulated %d of 100" $kit \
            [dict get $predicted ones_single] [dict get $predicted ones] $ones]
        file delete -force $scratch
        list [expr {[dict get $predicted ones_single] > 0.55}] [expr {[dict get $predicted ones] > 0.55}] [expr {$ones > 55}]
    } -result {1 1 1}
}

# Counting a flips run.
# A run of two cells that stops at 2 us, on a supply of 1 V: one ends a one, one a zero,
# from differences of 40 mV, under the floor of the step check. A record short of its
# stop time, a cell that has not resolved, a step that reverses a cell from 100 mV and a
# garbled record must fail.

proc flips_record {name rows} {
    set folder [makeDirectory flips_record_$name]
    write_file [file join $folder nodes.txt] "[join [lmap row $rows {join $row}] \n]\n"
    return $folder
}

set flips_rows {{0 0 0 0 0 0} {1e-6 0.5 0.27 0.23 0.23 0.27} {2e-6 1.0 1.0 0.0 0.0 1.0}}

test skew-9.1 {a finished run counts its ones from the last point} -body {
    moot::skew::count_ones [flips_record good $flips_rows] 2 1.0 2e-6
} -cleanup {
    removeDirectory flips_record_good
} -result {1 2}

test skew-9.2 {a run short of its stop time fails} -body {
    error_of {moot::skew::count_ones [flips_record short [lrange $flips_rows 0 1]] 2 1.0 2e-6}
} -cleanup {
    removeDirectory flips_record_short
} -match glob -result {{MOOT RUN} {*stops at 1e-06 s, short of 2e-06 s}}

test skew-9.3 {an unresolved cell, a reversing step and a garbled record fail} -body {
    set unresolved [lreplace $flips_rows end end {2e-6 1.0 1.0 0.0 0.45 0.55}]
    set reversed [lreplace $flips_rows 1 1 {1e-6 0.5 0.3 0.2 0.23 0.27}]
    set reversed [lreplace $reversed end end {2e-6 1.0 0.0 1.0 0.0 1.0}]
    set garbled [lreplace $flips_rows 1 1 {1e-6 0.5 0.27 x 0.23 0.27}]
    list [lindex [error_of {moot::skew::count_ones [flips_record unresolved $unresolved] 2 1.0 2e-6}] 1] \
        [string match "*a growth of * above 0.50*" [lindex [error_of {moot::skew::count_ones [flips_record reversed $reversed] 2 1.0 2e-6}] 1]] \
        [lindex [error_of {moot::skew::count_ones [flips_record garbled $garbled] 2 1.0 2e-6}] 0]
} -cleanup {
    foreach name {unresolved reversed garbled} {
        removeDirectory flips_record_$name
    }
} -match glob -result {{cell 1 of * ends -100.0 mV apart, unresolved} 1 {MOOT RUN}}

cleanupTests
