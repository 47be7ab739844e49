# Tile FHD against the model

# Sets the FHD of noisy tile power-ups, over all pairs of power-ups of each instance,
# against the model's arccos(sigma_m^2 / (sigma_m^2 + sigma_n^2)) / pi. The powerup_noise
# bench writes a states.txt in each run folder: a first line '# corner NAME sample N' and
# then a line of 64 bits for each power-up.
#
# The chance of a pooled figure under the model comes from its exact distribution, not
# from draws. A cell whose offset is m, in units of sigma_m, powers up as a one with
# p = Phi(m / r), r = sigma_n / sigma_m, and of K power-ups k are ones with binomial
# chance; k (K - k) of the K (K - 1) / 2 pairs then differ. The count of differing pairs
# of a cell is averaged over m, and a tile's count is the sum over its 64 cells.

namespace eval moot::fhd {
    variable cells 64
    # Drop the far tail of a count distribution below this chance.
    variable tail 1e-14
}

# Read the states of a run folder's states.txt: a dict of corner, sample and states, each
# state a list of the tile's rows of bits, as moot::tile reads them.
proc moot::fhd::read_states {path} {
    variable cells
    set lines [split [string trim [moot::read_text $path "states file"]] \n]
    if {![regexp {^# corner (\S+) sample (\S+)$} [lindex $lines 0] -> corner sample]} {
        moot::input_error "$path does not begin with '# corner NAME sample N'"
    }
    set states {}
    foreach line [lrange $lines 1 end] {
        set line [string trim $line]
        if {![regexp "^\[01\]{$cells}$" $line]} {
            moot::input_error "$path has a line that is not $cells bits: '$line'"
        }
        set bits [split $line ""]
        set rows {}
        for {set r 0} {$r < $moot::tile::rows} {incr r} {
            lappend rows [lrange $bits [expr {$r * $moot::tile::columns}] [expr {($r + 1) * $moot::tile::columns - 1}]]
        }
        lappend states $rows
    }
    if {[llength $states] < 2} {
        moot::input_error "$path holds [llength $states] power-ups, not two or more"
    }
    dict create corner $corner sample $sample states $states
}

# The chance of each count of differing pairs of one cell with K power-ups, at a noise
# of r sigma_m: a list indexed by the count. The integral runs over u = m / r, where
# the cell's chance of a one changes, and a cell beyond 9 noise sigmas never differs.
proc moot::fhd::cell_distribution {powerups ratio} {
    set size [expr {$powerups * $powerups / 4 + 1}]
    set chances [lrepeat $size 0.0]
    set step 0.005
    set pi [expr {acos(-1)}]
    for {set u -9.0} {$u <= 9.0} {set u [expr {$u + $step}]} {
        set m [expr {$ratio * $u}]
        set weight [expr {$ratio * exp(-0.5 * $m * $m) / sqrt(2 * $pi) * $step}]
        set p [moot::stats::phi $u]
        for {set k 1} {$k < $powerups} {incr k} {
            set binomial [expr {[choose $powerups $k] * $p ** $k * (1 - $p) ** ($powerups - $k)}]
            set index [expr {$k * ($powerups - $k)}]
            lset chances $index [expr {[lindex $chances $index] + $weight * $binomial}]
        }
    }
    set rest [expr {1.0 - [tcl::mathop::+ {*}[lrange $chances 1 end]]}]
    lset chances 0 $rest
    return $chances
}

# Binomial coefficient.
proc moot::fhd::choose {n k} {
    set result 1.0
    for {set i 1} {$i <= $k} {incr i} {
        set result [expr {$result * ($n - $k + $i) / $i}]
    }
    return $result
}

# Convolve two count distributions, dropping the far tail.
proc moot::fhd::convolve {a b} {
    variable tail
    set result [lrepeat [expr {[llength $a] + [llength $b] - 1}] 0.0]
    set i 0
    foreach x $a {
        if {$x > 0} {
            set j $i
            foreach y $b {
                lset result $j [expr {[lindex $result $j] + $x * $y}]
                incr j
            }
        }
        incr i
    }
    set end [llength $result]
    set left 0.0
    while {$end > 1 && $left + [lindex $result [expr {$end - 1}]] < $tail} {
        incr end -1
        set left [expr {$left + [lindex $result $end]}]
    }
    lrange $result 0 [expr {$end - 1}]
}

# The distribution of a tile's count of differing pairs.
proc moot::fhd::tile_distribution {powerups ratio} {
    variable cells
    set cell [cell_distribution $powerups $ratio]
    set result {1.0}
    for {set i 0} {$i < $cells} {incr i} {
        set result [convolve $result $cell]
    }
    return $result
}

# The chance that the pooled bench FHD stays within bound times the pooled prediction,
# for instances given as a list of noise ratios r, each of K power-ups, when the noise
# is scale times the sized one.
proc moot::fhd::pass_chance {powerups ratios bound scale} {
    variable cells
    set pairs [expr {$powerups * ($powerups - 1) / 2}]
    set predicted 0.0
    set pooled {1.0}
    foreach ratio $ratios {
        set predicted [expr {$predicted + [moot::skew::fhd 1.0 $ratio]}]
        set pooled [convolve $pooled [tile_distribution $powerups [expr {$scale * $ratio}]]]
    }
    set most [expr {int(floor($bound * $predicted * $cells * $pairs * (1 + 1e-12)))}]
    tcl::mathop::+ 0.0 {*}[lrange $pooled 0 $most]
}

# Find the states files under a folder, each run's once.
proc moot::fhd::find_states {folder} {
    if {![file isdirectory $folder]} {
        moot::input_error "run folder $folder is missing"
    }
    set found {}
    foreach entry [lsort [glob -nocomplain -directory $folder *]] {
        if {[file isdirectory $entry]} {
            lappend found {*}[find_states $entry]
        } elseif {[file tail $entry] eq "states.txt"} {
            lappend found $entry
        }
    }
    return $found
}

# Run moot fhd: the bench FHD of each instance against the prediction, by corner, and
# the pooled ratio against a bound when one is given.
proc moot::fhd::run {options} {
    set kit [dict get $options kit]
    set corners [split [dict get $options corners] ,]
    set bound [dict get $options bound]
    if {$bound ne "" && (![moot::is_number $bound] || $bound <= 0)} {
        moot::input_error "--bound '$bound' is not a positive number"
    }
    set instances [dict get $options instances]
    if {$instances ne "" && (![string is integer -strict $instances] || $instances < 1)} {
        moot::input_error "--instances '$instances' is not a positive whole number"
    }

    # Read the runs of each corner.
    set paths [find_states [dict get $options runs]]
    if {[llength $paths] == 0} {
        moot::input_error "no states.txt under [dict get $options runs]: run the powerup_noise bench first"
    }
    set runs {}
    foreach path $paths {
        set run [read_states $path]
        dict lappend runs [dict get $run corner] $run
    }

    # Set each corner's bench against its prediction.
    set ratios {}
    set powerups ""
    set bench_total 0.0
    set model_total 0.0
    foreach corner $corners {
        if {![dict exists $runs $corner]} {
            moot::input_error "no powerup_noise run at $corner under [dict get $options runs]"
        }
        set predicted [moot::skew::read_results [file join [dict get $options skew] $corner]]
        if {[dict get $predicted kit] ne [dict get $kit name] || [dict get $predicted corner] ne $corner} {
            moot::input_error "the skew results of $corner are not of [dict get $kit name] $corner"
        }
        set model [expr {100 * [dict get $predicted fhd]}]
        set ratio [expr {[dict get $predicted sigma_n] / [dict get $predicted sigma_m]}]
        set found [llength [dict get $runs $corner]]
        if {$instances ne "" && $found != $instances} {
            moot::run_error "$found powerup_noise runs at $corner under [dict get $options runs], not $instances"
        }
        set figures {}
        foreach run [lsort -command [list compare_samples] [dict get $runs $corner]] {
            set count [llength [dict get $run states]]
            if {$powerups eq ""} {
                set powerups $count
            } elseif {$count != $powerups} {
                moot::input_error "runs of $powerups and $count power-ups cannot be pooled"
            }
            lappend figures [moot::tile::fhd_pairs_pct [dict get $run states]]
            lappend ratios $ratio
        }
        set mean [expr {[tcl::mathop::+ {*}$figures] / [llength $figures]}]
        moot::progress fhd [format "%s: %d instances of %d power-ups, bench FHD %.3f %% (%s), model %.3f %%, ratio %.3f" \
            $corner [llength $figures] $powerups $mean [join [lmap figure $figures {format %.2f $figure}] { }] \
            $model [expr {$mean / $model}]]
        set bench_total [expr {$bench_total + [tcl::mathop::+ {*}$figures]}]
        set model_total [expr {$model_total + $model * [llength $figures]}]
    }

    # Pool the corners and judge the bound.
    set pooled [expr {$bench_total / $model_total}]
    moot::progress fhd [format "pooled over %s: ratio of bench to model %.3f" [join $corners {, }] $pooled]
    if {$bound eq ""} {
        return $pooled
    }
    set chances [lmap scale {1.0 2.0 0.5} {pass_chance $powerups $ratios $bound $scale}]
    moot::progress fhd [format "chance of a ratio within %.3f under the model: %.3f at the sized sigma_n, %.3f at twice it, %.3f at half" \
        $bound {*}$chances]
    if {$pooled > $bound} {
        moot::run_error [format "the bench FHD is %.3f times the model's, above the bound of %.3f" $pooled $bound]
    }
    moot::progress fhd [format "ratio %.3f within the bound of %.3f" $pooled $bound]
    return $pooled
}

# Order runs by sample number.
proc moot::fhd::compare_samples {a b} {
    set x [dict get $a sample]
    set y [dict get $b sample]
    if {[string is integer -strict $x] && [string is integer -strict $y]} {
        return [expr {$x - $y}]
    }
    string compare $x $y
}
