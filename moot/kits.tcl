# Process kits

# Each kit names its folder in the project, its locked limits of the bitcell and of the
# latch, whether its mismatch section varies beta apart from the threshold, its model
# library and the way one section of that library is chosen, without and with local
# mismatch, its two 1.8 V or 1.2 V devices and the instance line that places one of
# them. {w} and {l} are in um.

namespace eval moot::kits {
    variable table {
        sky130 {
            folder sky130
            limits signoff/puf_sky130.limits.toml
            latch_limits signoff/latch_sky130.limits.toml
            beta_mismatch 0
            library {sky130A/libs.tech/combined/sky130.lib.spice}
            section {%s}
            mismatch {%s_mm}
            nfet sky130_fd_pr__nfet_01v8
            pfet sky130_fd_pr__pfet_01v8
            instance {X{name} {d} {g} {s} {b} {model} L={l} W={w} nf=1 ad={ad} as={ad} pd={pd} ps={pd} nrd={nr} nrs={nr} sa=0 sb=0 sd=0 mult=1}
            diffusion_um 0.29
            behaviour hsa
            osdi {}
        }
        ihp-sg13g2 {
            folder sg13g2
            limits signoff/puf_sg13g2.limits.toml
            latch_limits signoff/latch_sg13g2.limits.toml
            beta_mismatch 1
            library {ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib}
            section {mos_%s}
            mismatch {mos_%s_mismatch}
            nfet sg13_lv_nmos
            pfet sg13_lv_pmos
            instance {X{name} {d} {g} {s} {b} {model} w={w}u l={l}u ng=1 m=1}
            diffusion_um {}
            behaviour {}
            osdi {ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi}
        }
    }

    # The three devices of the cell, their type and the names of their sizes.
    variable roles {
        pulldown nfet
        pullup pfet
        access nfet
    }
}

# Names of the kits.
proc moot::kits::names {} {
    variable table
    dict keys $table
}

# Look up a kit, as an input error when it is unknown.
proc moot::kits::get {name} {
    variable table
    if {![dict exists $table $name]} {
        moot::input_error "unknown kit '$name': the kits are [join [names] { and }]"
    }
    set kit [dict get $table $name]
    dict set kit name $name
    return $kit
}

# Split a bench's arguments into the kit that --kit names first and the rest, as an
# input error when the kit is missing or unknown.
proc moot::kits::bench_arguments {arguments} {
    if {[lindex $arguments 0] ne "--kit" || [llength $arguments] < 2} {
        moot::input_error "give the kit first: --kit [join [names] { or --kit }]"
    }
    set name [lindex $arguments 1]
    get $name
    return [list $name [lrange $arguments 2 end]]
}

# Find the kit folder under PDK_ROOT, as an input error when it is missing.
proc moot::kits::pdk_path {relative} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        moot::input_error "PDK_ROOT is not set: point it at the process kits"
    }
    set path [file join $::env(PDK_ROOT) $relative]
    if {![file exists $path]} {
        moot::input_error "the process kit file $path is missing"
    }
    return $path
}

# Path of the kit's locked limits in the project, of the bitcell or, with the key
# latch_limits, of the latch.
proc moot::kits::limits_path {kit {key limits}} {
    file join $moot::root [dict get $kit $key]
}

# Read the corners of the kit's locked limits: a list of dicts with name, process, vdd
# and temp.
proc moot::kits::corners {kit {key limits}} {
    set path [limits_path $kit $key]
    set limits [moot::toml::read_file $path]
    if {![dict exists $limits kit]} {
        moot::input_error "$path names no kit"
    }
    if {![dict exists $limits corner] || [llength [dict get $limits corner]] == 0} {
        moot::input_error "$path has no corner"
    }
    set corners {}
    foreach corner [dict get $limits corner] {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                moot::input_error "$path has a corner without $key"
            }
        }
        foreach key {vdd temp} {
            if {![moot::is_number [dict get $corner $key]]} {
                moot::input_error "$path corner [dict get $corner name]: $key is not a number"
            }
        }
        lappend corners [dict filter $corner key name process vdd temp]
    }
    return $corners
}

# Every temperature of the locked limits: those of the corners and of the rows' at tables.
proc moot::kits::temperatures {kit} {
    set path [limits_path $kit]
    set limits [moot::toml::read_file $path]
    set temperatures {}
    foreach corner [corners $kit] {
        lappend temperatures [dict get $corner temp]
    }
    if {[dict exists $limits spec]} {
        foreach row [dict get $limits spec] {
            if {[dict exists $row at temp]} {
                foreach temp [dict get $row at temp] {
                    if {![moot::is_number $temp]} {
                        moot::input_error "$path row [dict get $row name]: temperature '$temp' is not a number"
                    }
                    lappend temperatures $temp
                }
            }
        }
    }
    lsort -real -unique [lmap temp $temperatures {expr {double($temp)}}]
}

# Find one corner by name, as an input error when the kit lacks it.
proc moot::kits::corner {kit name} {
    set names {}
    foreach corner [corners $kit] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
        lappend names [dict get $corner name]
    }
    moot::input_error "kit [dict get $kit name] has no corner '$name': its corners are [join $names {, }]"
}

# The typical supply of the kit, from its tt corner.
proc moot::kits::typical_supply {kit} {
    dict get [corner $kit tt] vdd
}

# Write the instance line of one device.
proc moot::kits::instance {kit name model d g s b w l} {
    set area ""
    set perimeter ""
    set squares ""
    set diffusion [dict get $kit diffusion_um]
    if {$diffusion ne ""} {
        set area [format %.6g [expr {$w * $diffusion}]]
        set perimeter [format %.6g [expr {2 * ($w + $diffusion)}]]
        set squares [format %.6g [expr {$diffusion / $w}]]
    }
    string map [list {{name}} $name {{d}} $d {{g}} $g {{s}} $s {{b}} $b {{model}} $model \
        {{w}} $w {{l}} $l {{ad}} $area {{pd}} $perimeter {{nr}} $squares] [dict get $kit instance]
}

# Lines that load one process section of the kit's models, with mismatch if asked.
proc moot::kits::model_lines {kit process {mismatch 0}} {
    set library [pdk_path [dict get $kit library]]
    set section [format [dict get $kit [expr {$mismatch ? "mismatch" : "section"}]] $process]
    list ".lib \"$library\" $section"
}

# Lines of the .spiceinit of a run folder: one thread, and the kit's compiled models.
proc moot::kits::spiceinit_lines {kit} {
    set lines {"set num_threads=1" "set ng_nomodcheck"}
    if {[dict get $kit behaviour] ne ""} {
        lappend lines "set ngbehavior=[dict get $kit behaviour]"
    }
    foreach osdi [dict get $kit osdi] {
        lappend lines "osdi '[pdk_path $osdi]'"
    }
    return $lines
}
