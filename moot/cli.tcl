# Command line

# Each subcommand declares its options as name, value hint, default and help. Every
# option takes a value, --kit is required, and an unknown option, a missing value or an
# unknown kit is an input error (exit status 2). {kit} in a default is the kit's folder.

namespace eval moot::cli {
    variable commands {
        kit {
            summary "fit square-law Vth, beta and lambda of each bitcell device to the kit's models, and measure its mismatch"
            options {
                --kit {NAME "" "kit: sky130 or ihp-sg13g2"}
                --sizes {FILE sizes/{kit}.tcl "device sizes to fit at"}
                --output {FILE build/kit/{name}/params.tcl "parameter file to write; pelgrom.csv and pelgrom.tcl go beside it"}
                --samples {N 200 "mismatch pairs a grid point, at least 200"}
                --jobs {N 2 "ngspice runs at once, one thread each"}
            }
        }
        noise {
            summary "find a corner's decision window and size the storage-node noise sources from .noise"
            options {
                --kit {NAME "" "kit: sky130 or ihp-sg13g2"}
                --corner {NAME "" "corner of the kit's locked limits (required)"}
                --sizes {FILE sizes/{kit}.tcl "device sizes of the cell"}
                --netlist {FILE build/{kit}/netlist/puf_cell.spice "schematic netlist of the cell"}
                --offset {V 0.005 "planted gate offset of the noiseless power-up"}
                --ramp {S 10e-6 "ramp time for the corner supply; another ramp writes CORNER_NUs, such as tt_100us"}
                --output {FOLDER build/noise/{name}/{corner} "folder for the envelope, the sources and the runs"}
            }
        }
        regen {
            summary "measure the cell's regeneration time constant during a power-up and set the bench step beside it"
            options {
                --kit {NAME "" "kit: sky130 or ihp-sg13g2"}
                --corner {NAME "" "corner of the kit's locked limits (required)"}
                --sizes {FILE sizes/{kit}.tcl "device sizes of the cell"}
                --netlist {FILE build/{kit}/netlist/puf_cell.spice "schematic netlist of the cell"}
                --ramp {S 10e-6 "ramp time for the corner supply"}
                --offset {V 0.001 "planted gate offset on the Q-side pull-down"}
                --jobs {N 2 "ngspice runs at once, one thread each"}
                --output {FOLDER build/regen/{name}/{corner} "folder for the runs and regen.tcl"}
            }
        }
        skew {
            summary "predict sigma_m, sigma_n, the fully-skewed mismatch, the cell classes, the ones fraction and the FHD at a corner"
            options {
                --kit {NAME "" "kit: sky130 or ihp-sg13g2"}
                --corner {NAME tt "corner of the kit's locked limits"}
                --sizes {FILE sizes/{kit}.tcl "device sizes of the cell"}
                --netlist {FILE build/{kit}/netlist/puf_cell.spice "schematic netlist of the cell"}
                --params {FILE build/kit/{name}/params.tcl "parameter file from moot kit, with its mismatch tables beside it"}
                --noise {FOLDER build/noise/{name}/{corner} "noise folder from moot noise at the corner"}
                --ramp {S 10e-6 "ramp time for the corner supply"}
                --confidence {SIGMAS 3.09 "noise sigmas beyond which a cell is fully skewed"}
                --output {FOLDER build/skew/{name}/{corner} "folder for the results and the runs"}
            }
        }
        flips {
            summary "count flips of noisy single-cell power-ups at planted offsets of sigma_n and fit sigma_n by probit"
            options {
                --kit {NAME "" "kit: sky130 or ihp-sg13g2"}
                --corner {NAME tt "corner of the kit's locked limits"}
                --sizes {FILE sizes/{kit}.tcl "device sizes of the cell"}
                --netlist {FILE build/{kit}/netlist/puf_cell.spice "schematic netlist of the cell"}
                --noise {FOLDER build/noise/{name}/{corner} "noise folder from moot noise at the corner"}
                --skew {FOLDER build/skew/{name}/{corner} "folder of moot skew at the corner"}
                --sigmas {LIST 1 "planted offsets in sigma_n, by commas; 1 alone is the short form"}
                --runs {N 100 "power-ups at each offset"}
                --seed {N 1 "seed of the first deck of 100 power-ups"}
                --jobs {N 2 "ngspice runs at once, one thread each"}
                --output {FOLDER build/flips/{name}/{corner} "folder for the counts and the runs"}
            }
        }
        fhd {
            summary "set the tile's FHD over all pairs of noisy power-ups against the model's arccos formula"
            options {
                --kit {NAME "" "kit: sky130 or ihp-sg13g2"}
                --runs {FOLDER "" "folder searched for the states.txt of powerup_noise runs (required)"}
                --corners {LIST tt,ss_cold,ff_hot "corners to set against the model and pool, by commas"}
                --skew {FOLDER build/skew/{name} "folders of moot skew by corner"}
                --bound {RATIO "" "fail when the pooled bench FHD exceeds this multiple of the model's"}
                --instances {N "" "fail unless each corner has this many runs"}
            }
        }
        latch {
            summary "predict the StrongARM latch's offset sigma and decision time, size it, and compare with ngspice"
            options {
                --kit {NAME "" "kit: sky130 or ihp-sg13g2"}
                --sizes {FILE sizes/{kit}_latch.tcl "latch sizes to evaluate"}
                --size {FILE "" "search the smallest sizes that meet the limits and write them to FILE"}
                --load {FF "" "bit line load in fF, or tile to measure it; the sizes file's by default, the tile's when searching"}
                --devices {FILE build/kit/{name}/latch/devices.tcl "latch device parameters, characterised when missing"}
                --pairs {N 200 "mismatch pairs a geometry and corner, at least 200"}
                --simulate {WHAT all "ngspice runs: none, decide (decision time) or all (and offset)"}
                --offset-corners {LIST tt "corners of the mismatch runs, by commas, all or none"}
                --samples {N 40 "mismatch samples of the offset run, at least 30"}
                --seed {N 1 "seed of the mismatch run"}
                --output {FILE build/latch/{name}/table.csv "table to write; the runs go beside it"}
                --jobs {N 2 "ngspice runs at once, one thread each"}
            }
        }
        model {
            summary "predict the bitcell's VTCs, critical points and margins and compare them with the ngspice butterfly"
            options {
                --kit {NAME "" "kit: sky130 or ihp-sg13g2"}
                --sizes {FILE sizes/{kit}.tcl "device sizes of the cell"}
                --params {FILE build/kit/{name}/params.tcl "parameter file from moot kit"}
                --corner {NAME all "one corner of the kit's locked limits, or all"}
                --temp {C "" "temperature in C, in place of the corner's"}
                --vdd {V "" "supply in V, in place of the corner's"}
                --netlist {FILE build/{kit}/netlist/puf_cell.spice "schematic netlist of the cell"}
                --report {FILE build/signoff/puf_{kit}/report.json "signoff report of the extracted cell, used when present"}
                --skew {FOLDER build/skew/{name} "folders of moot skew by corner, whose predictions are added when present"}
                --flips {FOLDER build/flips/{name} "folders of moot flips by corner, whose fitted sigma_n is added when present"}
                --output {FILE build/model/{name}/table.csv "table to write"}
                --jobs {N 2 "ngspice runs at once, one thread each"}
            }
        }
    }
}

# Print the usage of the tool or of one subcommand.
proc moot::cli::usage {{command ""}} {
    variable commands
    if {$command eq ""} {
        set lines [list "usage: moot COMMAND --kit KIT \[OPTIONS\]" "" "commands:"]
        dict for {name entry} $commands {
            lappend lines [format "  %-8s %s" $name [dict get $entry summary]]
        }
        lappend lines "" "moot COMMAND --help lists the options of a command."
        return [join $lines \n]
    }
    set entry [dict get $commands $command]
    set lines [list "usage: moot $command --kit KIT \[OPTIONS\]" "" [dict get $entry summary] "" "options:"]
    dict for {option spec} [dict get $entry options] {
        lassign $spec hint default help
        set text [format "  %-10s %-5s %s" $option $hint $help]
        if {$default ne ""} {
            append text " (default $default)"
        }
        lappend lines $text
    }
    join $lines \n
}

# Parse the options of a subcommand into a dict keyed by option name without dashes.
proc moot::cli::parse {command arguments} {
    variable commands
    set specs [dict get $commands $command options]
    set values {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments option]
        if {![dict exists $specs $option]} {
            moot::input_error "unknown option '$option' (moot $command --help lists them)"
        }
        if {[llength $arguments] == 0} {
            moot::input_error "option $option needs a value"
        }
        set arguments [lassign $arguments value]
        set key [string range $option 2 end]
        if {[dict exists $values $key]} {
            moot::input_error "option $option is given twice"
        }
        dict set values $key $value
    }
    if {![dict exists $values kit]} {
        moot::input_error "--kit is required (the kits are [join [moot::kits::names] { and }])"
    }
    set kit [moot::kits::get [dict get $values kit]]
    set given [dict keys $values]

    # Fill the defaults, relative to the project root.
    if {[dict exists $specs --corner] && [lindex [dict get $specs --corner] 1] eq "" && ![dict exists $values corner]} {
        moot::input_error "--corner is required"
    }
    set corner ""
    if {[dict exists $values corner]} {
        set corner [dict get $values corner]
    } elseif {[dict exists $specs --corner]} {
        set corner [lindex [dict get $specs --corner] 1]
    }
    dict for {option spec} $specs {
        set key [string range $option 2 end]
        if {![dict exists $values $key]} {
            set default [lindex $spec 1]
            set default [string map [list {{kit}} [dict get $kit folder] {{name}} [dict get $kit name] {{corner}} $corner] $default]
            if {[string match */* $default]} {
                set default [file join $moot::root $default]
            }
            dict set values $key $default
        }
    }
    dict set values kit $kit
    dict set values given $given
    return $values
}

# Run the command line; returns the exit status.
proc moot::cli::main {arguments} {
    variable commands
    set prefix moot
    set status [catch {
        set arguments [lassign $arguments command]
        if {$command in {"" help --help -h}} {
            puts [usage]
            return 0
        }
        if {![dict exists $commands $command]} {
            moot::input_error "unknown command '$command': the commands are [join [dict keys $commands] {, }]"
        }
        set prefix "moot $command"
        if {[lsearch -exact $arguments --help] >= 0} {
            puts [usage $command]
            return 0
        }
        set options [parse $command $arguments]
        set command_line "bin/moot $command [join $arguments]"
        switch -- $command {
            kit {
                moot::fit::run [dict get $options kit] [dict get $options sizes] \
                    [dict get $options output] [dict get $options jobs] [dict get $options samples] $command_line
            }
            model {
                moot::compare::run $options
            }
            noise {
                moot::noise::run $options $command_line
            }
            regen {
                moot::regen::run $options $command_line
            }
            skew {
                moot::skew::run $options $command_line
            }
            flips {
                moot::skew::flips $options $command_line
            }
            latch {
                moot::latch::run $options $command_line
            }
            fhd {
                if {[dict get $options runs] eq ""} {
                    moot::input_error "--runs is required"
                }
                moot::fhd::run $options
            }
        }
        return 0
    } result options]
    if {$status == 2} {
        return $result
    }
    if {$status == 0} {
        return 0
    }
    set code [dict get $options -errorcode]
    if {[lrange $code 0 1] eq {MOOT INPUT}} {
        puts stderr "$prefix: $result"
        return 2
    }
    if {[lrange $code 0 1] eq {MOOT RUN}} {
        puts stderr "$prefix: $result"
        return 1
    }
    puts stderr "$prefix: internal error: [dict get $options -errorinfo]"
    return 1
}
