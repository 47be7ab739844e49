# Model against the ngspice butterfly

# moot model evaluates the square-law model at each corner and runs the butterfly bench
# benches/butterfly.sp on the cell's schematic netlist at the same process, temperature
# and supply, then prints predicted against simulated figures and writes them to a table.
# Where a signoff report of the extracted cell exists, its hold SNM row is added: that
# figure is the worst mismatch sample at the row's own points, so it is shown beside
# the others and no ratio is taken with it.

namespace eval moot::compare {
    # Name, unit and meaning of each figure of the table, in its order.
    variable figures {
        hold_snm mV "hold SNM, smaller eye of the butterfly"
        psnm mV "PUF static noise margin, least of the four margins (section 4.3.2)"
        trip_1 mV "trip point of inverter 1 (Q to QB)"
        trip_2 mV "trip point of inverter 2 (QB to Q)"
        a_v_il mV "point A, V_IL of inverter 1"
        a_v_oh mV "point A, V_OH of inverter 1"
        c_v_ih mV "point C, V_IH of inverter 1"
        c_v_ol mV "point C, V_OL of inverter 1"
        d_v_il2 mV "point D, V'_IL of inverter 2"
        d_v_oh2 mV "point D, V'_OH of inverter 2"
        b_v_ih2 mV "point B, V'_IH of inverter 2"
        b_v_ol2 mV "point B, V'_OL of inverter 2"
    }
}

# Read the six devices of puf_cell from a schematic netlist: a list of {device w l} in
# um, device ROLE_SIDE. A pfet is a pull-up, an nfet gated by WL an access device, any
# other nfet a pull-down; the side is the storage node, Q or QB, that it touches.
proc moot::compare::netlist_devices {kit path} {
    set text [moot::read_text $path "schematic netlist"]
    set text [regsub -all {\n\+} $text " "]
    set inside 0
    set devices {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt" && [lindex $words 1] eq "puf_cell"} {
            set inside 1
            continue
        }
        if {$inside && $keyword eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![string match {[xm]*} $keyword]} continue
        lassign $words name drain gate source body model
        if {$model eq [dict get $kit pfet]} {
            set role pullup
        } elseif {$model eq [dict get $kit nfet]} {
            set role [expr {[string toupper $gate] eq "WL" ? "access" : "pulldown"}]
        } else {
            moot::input_error "$path: $name is a $model, which is neither [dict get $kit nfet] nor [dict get $kit pfet]"
        }
        set nodes [string toupper [list $drain $source]]
        if {"Q" in $nodes} {
            set side q
        } elseif {"QB" in $nodes} {
            set side qb
        } else {
            moot::input_error "$path: $name touches neither Q nor QB"
        }
        set sizes {}
        foreach word [lrange $words 6 end] {
            if {[regexp {^([A-Za-z]+)=(.*)$} $word -> key value] && [string tolower $key] in {w l}} {
                dict set sizes [string tolower $key] [length_um $kit $value $path $name]
            }
        }
        if {![dict exists $sizes w] || ![dict exists $sizes l]} {
            moot::input_error "$path: $name gives no W or no L"
        }
        lappend devices [list ${role}_$side [dict get $sizes w] [dict get $sizes l]]
    }
    if {[llength $devices] != 6 || [llength [lsort -unique [lmap d $devices {lindex $d 0}]]] != 6} {
        moot::input_error "$path: puf_cell holds [llength $devices] transistors, not one of each role on each side"
    }
    return $devices
}

# Read a length of a netlist in um. SKY130 netlists give um under the kit's scale,
# SG13G2 netlists metres with a SPICE suffix.
proc moot::compare::length_um {kit value path name} {
    set value [string trim $value "'\""]
    if {![regexp {^([0-9.eE+-]+)([a-zA-Z]*)$} $value -> number suffix] || ![moot::is_number $number]} {
        moot::input_error "$path: $name has a size '$value' that is not a number"
    }
    set scale [dict get {"" 1.0 u 1e-6 n 1e-9 m 1e-3} [string tolower $suffix]]
    if {[dict get $kit diffusion_um] ne ""} {
        if {$suffix ne ""} {
            moot::input_error "$path: $name has a size '$value' with a unit, where the kit's scale gives um"
        }
        return [expr {double($number)}]
    }
    expr {$number * $scale * 1e6}
}

# Check that a netlist draws the sizes of a sizes file, device by device.
proc moot::compare::check_netlist {kit path sizes_path} {
    set sizes [moot::sizes::read_sides $sizes_path]
    foreach device [netlist_devices $kit $path] {
        lassign $device name w l
        foreach key {w l} value [list $w $l] {
            if {abs($value - [dict get $sizes $name $key]) > 1e-6} {
                moot::input_error [format "%s draws %s with %s = %g um, but %s gives %g um" \
                    $path $name $key $value $sizes_path [dict get $sizes $name $key]]
            }
        }
    }
}

# Write the butterfly deck of one corner.
proc moot::compare::deck {kit process temp vdd netlist} {
    set bench [moot::read_text [file join $moot::root benches butterfly.sp] "butterfly bench"]
    set lines [split $bench \n]
    set title "[lindex $lines 0], [dict get $kit name], $process, $temp C, $vdd V"
    set head [list {*}[moot::kits::model_lines $kit $process] ".include \"$netlist\"" ".temp $temp" ".param vdd=$vdd"]
    return "$title\n[join $head \n]\n[join [lrange $lines 1 end] \n]"
}

# Read the simulated figures from a butterfly run folder, in volts.
proc moot::compare::simulated {folder vdd} {
    if {[catch {
        set one [moot::butterfly::read_curve [file join $folder hold_q.txt] $vdd]
        set two [moot::butterfly::read_curve [file join $folder hold_qb.txt] $vdd]
        set hold [tcl::mathfunc::min {*}[moot::butterfly::eyes hold $one $two]]
        set points1 [moot::butterfly::critical_points hold_q.txt $one]
        set points2 [moot::butterfly::critical_points hold_qb.txt $two]
        set psnm [tcl::mathfunc::min {*}[moot::butterfly::margins $points1 $points2]]
        set trip1 [moot::butterfly::trip_point hold_q.txt $one]
        set trip2 [moot::butterfly::trip_point hold_qb.txt $two]
    } message]} {
        moot::run_error "the butterfly in $folder: $message"
    }
    lassign $points1 v_il v_oh v_ih v_ol
    lassign $points2 v_il2 v_oh2 v_ih2 v_ol2
    dict create hold_snm $hold psnm $psnm trip_1 $trip1 trip_2 $trip2 \
        a_v_il $v_il a_v_oh $v_oh c_v_ih $v_ih c_v_ol $v_ol \
        d_v_il2 $v_il2 d_v_oh2 $v_oh2 b_v_ih2 $v_ih2 b_v_ol2 $v_ol2
}

# Take the model's figures in volts from its result.
proc moot::compare::predicted {result} {
    set one [dict get $result inverter1 points]
    set two [dict get $result inverter2 points]
    dict create hold_snm [dict get $result hold_snm] psnm [dict get $result psnm] \
        trip_1 [dict get $result inverter1 trip] trip_2 [dict get $result inverter2 trip] \
        a_v_il [dict get $one v_il] a_v_oh [dict get $one v_oh] \
        c_v_ih [dict get $one v_ih] c_v_ol [dict get $one v_ol] \
        d_v_il2 [dict get $two v_il] d_v_oh2 [dict get $two v_oh] \
        b_v_ih2 [dict get $two v_ih] b_v_ol2 [dict get $two v_ol]
}

# Read the extracted hold SNM rows of a signoff report: a dict of corner name to
# {value where}, from the rows whose worst point lies at that corner.
proc moot::compare::extracted {path corners} {
    package require json
    set text [moot::read_text $path "signoff report"]
    if {[catch {json::json2dict $text} report]} {
        moot::input_error "signoff report $path is not JSON: $report"
    }
    if {![dict exists $report checks spec items]} {
        moot::input_error "signoff report $path has no spec items"
    }
    set result {}
    foreach item [dict get $report checks spec items] {
        if {![dict exists $item name] || [dict get $item name] ni {hold_snm hold_snm_skewed}} continue
        if {![dict exists $item text]} {
            moot::input_error "signoff report $path: row [dict get $item name] has no text"
        }
        set text [dict get $item text]
        if {![regexp {^([0-9.eE+-]+) mV [^;]* at (\S+)([^;]*)} $text -> value corner where]} {
            moot::input_error "signoff report $path: row [dict get $item name] reads '$text', not a figure in mV at a corner"
        }
        if {$corner in $corners} {
            dict set result $corner [list $value "[dict get $item name], $corner[string trimright $where]"]
        }
    }
    return $result
}

# Format a figure in mV, or a dash for none.
proc moot::compare::millivolts {value} {
    if {$value eq ""} {
        return "-"
    }
    format %.1f [expr {1000.0 * $value}]
}

# Run moot model from parsed options.
proc moot::compare::run {options} {
    variable figures
    set kit [dict get $options kit]
    set sizes_path [dict get $options sizes]
    set sizes [moot::sizes::read_file $sizes_path]
    set params [moot::params::read_file [dict get $options params]]
    if {[dict get $params kit] ne [dict get $kit name]} {
        moot::input_error "parameter file [dict get $options params] is for kit [dict get $params kit], not [dict get $kit name]"
    }
    moot::params::check_sizes $params $sizes $sizes_path
    set netlist [dict get $options netlist]
    check_netlist $kit $netlist $sizes_path

    # Choose the corners and their points.
    if {[dict get $options corner] eq "all"} {
        set corners [moot::kits::corners $kit]
    } else {
        set corners [list [moot::kits::corner $kit [dict get $options corner]]]
    }
    foreach key {temp vdd} {
        set value [dict get $options $key]
        if {$value ne ""} {
            if {![moot::is_number $value] || ($key eq "vdd" && $value <= 0)} {
                moot::input_error "--$key '$value' is not a [expr {$key eq "vdd" ? "positive number of volts" : "number of degrees"}]"
            }
            set corners [lmap corner $corners {dict set corner $key $value}]
        }
    }
    set report_path [dict get $options report]
    set report {}
    if {"report" in [dict get $options given] && ![file exists $report_path]} {
        moot::input_error "signoff report $report_path is missing"
    }
    if {[file exists $report_path]} {
        set report [extracted $report_path [lmap corner $corners {dict get $corner name}]]
        moot::progress model "extracted hold SNM from $report_path"
    } else {
        moot::progress model "no signoff report at $report_path, so no extracted column"
    }

    # Look up the model's cell at every corner before any simulation.
    set cells {}
    foreach corner $corners {
        dict with corner {}
        foreach inverter {inverter1 inverter2} {
            dict set cells $name $inverter n [moot::params::lookup $params pulldown $process $temp]
            dict set cells $name $inverter p [moot::params::lookup $params pullup $process $temp]
        }
    }

    # Run the butterfly at every corner.
    set folder [file join [file dirname [dict get $options output]] runs]
    set jobs {}
    foreach corner $corners {
        dict with corner {
            lappend jobs [list [file join $folder $name] butterfly [deck $kit $process $temp $vdd $netlist]]
        }
    }
    moot::progress model "[dict get $kit name]: ngspice butterfly at [join [lmap corner $corners {dict get $corner name}] {, }]"
    moot::spice::run_all $kit $jobs [dict get $options jobs]
    set simulation_seconds [tcl::mathop::+ 0.0 {*}[dict values $moot::spice::seconds]]

    # Evaluate the model at every corner.
    set rows {}
    set model_seconds 0.0
    set missing {}
    foreach corner $corners {
        dict with corner {}
        set cell [dict get $cells $name]
        set start [clock microseconds]
        set status [catch {moot::model::evaluate $cell $vdd} result options_caught]
        set model_seconds [expr {$model_seconds + ([clock microseconds] - $start) / 1e6}]
        set note ""
        if {$status} {
            if {[lrange [dict get $options_caught -errorcode] 0 1] ni {{MOOT INPUT} {MOOT RUN}}} {
                return -options $options_caught $result
            }
            set note "no prediction: $result"
            set model {}
            lappend missing "$name ($result)"
        } else {
            set model [predicted $result]
            moot::progress model "$name: [closed_form_text $result]"
        }
        set simulation [simulated [file join $folder $name] $vdd]
        lappend rows [list $corner $model $simulation $note]
    }

    # Print and write the table.
    set csv [list "corner,vdd_v,temp_c,figure,predicted,simulated,unit,ratio,extracted,extracted_at,note"]
    foreach row $rows {
        lassign $row corner model simulation note
        dict with corner {}
        puts ""
        puts [format "%s: %s, %g C, %g V" $name $process $temp $vdd]
        puts [format "  %-9s %10s %10s %7s %10s" figure "model mV" "ngspice mV" ratio "extracted"]
        foreach {figure unit meaning} $figures {
            set simulated [dict get $simulation $figure]
            set value [expr {[dict size $model] ? [dict get $model $figure] : ""}]
            set ratio [expr {$value ne "" && $simulated != 0 ? [format %.3f [expr {$value / $simulated}]] : ""}]
            set extracted_value ""
            set extracted_at ""
            if {$figure eq "hold_snm" && [dict exists $report $name]} {
                lassign [dict get $report $name] extracted_value extracted_at
            }
            puts [format "  %-9s %10s %10s %7s %10s" $figure [millivolts $value] [millivolts $simulated] \
                [expr {$ratio eq "" ? "-" : $ratio}] [expr {$extracted_value eq "" ? "-" : $extracted_value}]]
            lappend csv [join [list $name $vdd $temp $figure [csv_number $value] [csv_number $simulated] \
                $unit $ratio $extracted_value "\"$extracted_at\"" "\"$note\""] ,]
        }
        if {$note ne ""} {
            puts "  $note"
        }
        if {[dict exists $report $name]} {
            puts "  extracted: worst sample of signoff row [lindex [dict get $report $name] 1]"
        }

        # Add the start-up predictions of moot skew where they exist.
        set skew_folder [file join [dict get $options skew] $name]
        if {[file exists [file join $skew_folder skew.tcl]] && [dict get $options corner] eq "all"
            && [dict get $options temp] eq "" && [dict get $options vdd] eq ""} {
            set predicted [moot::skew::read_results $skew_folder]
            set fitted ""
            set flips_path [file join [dict get $options flips] $name flips.tcl]
            if {[file exists $flips_path]
                && [regexp -line {^sigma_n_fitted (\S+)$} [moot::read_text $flips_path] -> fitted_value]} {
                set fitted $fitted_value
            }
            puts "  start-up predictions of moot skew:"
            foreach {figure key scale unit simulated partner} [list \
                sigma_m sigma_m 1000 mV "" "the tile's power-ups (issue 10, step 5)" \
                sigma_n sigma_n 1000 mV $fitted "bin/moot flips --sigmas 1,2 --runs 400 (make compare)" \
                fully_skewed fully 1000 mV [expr {$fitted eq "" ? "" : [dict get $predicted confidence] * $fitted}] \
                    "the probit fit of sigma_n, times the confidence (make compare)" \
                ones_fraction ones 1 "" "" "the powerup bench on the tile (issue 10, step 5)" \
                fhd fhd 100 % "" "the powerup_noise bench on the tile (issue 11, step 6)"] {
                set value [expr {$scale * [dict get $predicted $key]}]
                set measured [expr {$simulated eq "" ? "" : $scale * $simulated}]
                set ratio [expr {$measured ne "" && $measured != 0 ? [format %.3f [expr {$value / $measured}]] : ""}]
                puts [format "  %-13s %10.4g %10s %7s  %s" $figure $value [expr {$measured eq "" ? "-" : [format %.4g $measured]}] \
                    [expr {$ratio eq "" ? "-" : $ratio}] [expr {$measured eq "" ? "simulated by $partner" : "from $partner"}]]
                lappend csv [join [list $name $vdd $temp $figure [format %.6g $value] \
                    [expr {$measured eq "" ? "" : [format %.6g $measured]}] $unit $ratio "" "\"\"" "\"simulated by $partner\""] ,]
            }
        }
    }
    moot::write_text [dict get $options output] "[join $csv \n]\n"
    puts ""
    moot::progress model "wrote [dict get $options output]"
    if {$model_seconds > 0} {
        moot::progress model [format "run time: model %.3f s, ngspice butterfly %.1f s, ngspice over model %.0f" \
            $model_seconds $simulation_seconds [expr {$simulation_seconds / $model_seconds}]]
    }
    if {[llength $missing] > 0} {
        moot::progress model "the model has no prediction at [join $missing {; }]"
    }
}

# Write a figure in mV for the table, or nothing.
proc moot::compare::csv_number {value} {
    if {$value eq ""} {
        return ""
    }
    format %.3f [expr {1000.0 * $value}]
}

# Say how points A and C compare with the closed forms of equations 4.29 and 4.35.
proc moot::compare::closed_form_text {result} {
    set parts {}
    foreach inverter {inverter1 inverter2} {
        set points [dict get $result $inverter points]
        set closed [dict get $result $inverter closed]
        foreach point {a c} input {v_il v_ih} output {v_oh v_ol} equation {4.29 4.35} {
            set form [dict get $closed $point]
            if {$form eq ""} {
                lappend parts "$inverter [string toupper $point]: equation $equation does not apply"
            } else {
                lappend parts [format "%s %s within %.2f mV of equation %s" $inverter [string toupper $point] \
                    [expr {1000 * max(abs([dict get $form $input] - [dict get $points $input]), abs([dict get $form $output] - [dict get $points $output]))}] $equation]
            }
        }
    }
    join $parts ", "
}
