# Power-off deck

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] files.tcl]

# Run benches/sky130/poweroff.sp and planted copies of it on the schematic cell at ss_cold,
# seed 1, outside signoff. Each planted copy is the deck with a patch from
# tests/cases/poweroff applied to the body that it includes, benches/poweroff.spice. The limits and the corner come from the sign-off files,
# except the 1 mV leftover of doc/poweroff.md, since the sign-off row of residual_mv only
# prints it.
namespace eval ::poweroff_test {
    variable tests [file dirname [file normalize [info script]]]
    variable root [file dirname $tests]
    variable deck [file join $root benches sky130 poweroff.sp]
    variable body [file join $root benches poweroff.spice]
    variable include {.include "benches/poweroff.spice"}
    variable cases [file join $tests cases poweroff]
    variable netlist [file join $root build sky130 netlist puf_cell.spice]
    variable configuration [file join $root signoff puf_sky130.toml]
    variable specification [file join $root signoff puf_sky130.limits.toml]
    variable corner ss_cold
    variable seed 1
    variable time_limit 300
    variable residual_max_mv 1
    variable mismatch_off_line "poweroff: mismatch is off"
}

# Read the simple key = value lines of each [[header]] block of a TOML file.
proc ::poweroff_test::toml_blocks {path header} {
    set blocks {}
    set inside 0
    foreach line [split [read_file $path] \n] {
        set line [string trim $line]
        if {[regexp {^\[\[(\w+)\]\]$} $line -> name]} {
            if {$inside} {lappend blocks $block}
            set inside [expr {$name eq $header}]
            set block {}
        } elseif {[regexp {^\[} $line]} {
            if {$inside} {lappend blocks $block}
            set inside 0
        } elseif {$inside && [regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            dict set block $key [string trim $value \"]
        }
    }
    if {$inside} {lappend blocks $block}
    return $blocks
}

# Find the block whose key has the value, or fail.
proc ::poweroff_test::toml_block {path header key value} {
    foreach block [toml_blocks $path $header] {
        if {[dict exists $block $key] && [dict get $block $key] eq $value} {
            return $block
        }
    }
    error "$path has no \[\[$header\]\] with $key = $value"
}

# Read the max of a poweroff row of the sign-off configuration.
proc ::poweroff_test::limit {figure} {
    variable configuration
    set block [toml_block $configuration spec figure poweroff.$figure]
    if {![dict exists $block max] || ![string is double -strict [dict get $block max]]} {
        error "the row of poweroff.$figure has no numeric max"
    }
    return [dict get $block max]
}

# Copy the deck's body into a scratch folder, apply a patch to the copy, and put it in
# place of the kit deck's include line.
proc ::poweroff_test::planted_deck {folder patch_name} {
    variable deck
    variable body
    variable include
    variable cases
    set text [read_file $deck]
    if {[string first $include $text] < 0} {
        error "$deck does not include benches/poweroff.spice"
    }
    set copy [file join $folder poweroff.spice]
    file copy -force $body $copy
    if {$patch_name eq ""} {
        return [string map [list $include [read_file $copy]] $text]
    }
    if {[auto_execok patch] eq ""} {
        error "no patch program on PATH"
    }
    set patch_file [file join $cases $patch_name]
    if {![file exists $patch_file]} {
        error "no patch $patch_file"
    }
    if {[catch {exec patch --fuzz=0 --no-backup-if-mismatch $copy $patch_file 2>@1} message]} {
        error "$patch_name does not apply to the deck: $message"
    }
    return [string map [list $include [read_file $copy]] $text]
}

# Put the kit section, seed, temperature, supply and schematic cell before the deck body.
# Use the kit's own section, process_mm with mismatch or process without.
proc ::poweroff_test::assemble {body mismatch {netlist ""}} {
    variable corner
    variable seed
    variable specification
    if {$netlist eq ""} {set netlist $poweroff_test::netlist}
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file exists $library]} {
        error "no kit library $library"
    }
    if {![file exists $netlist]} {
        error "no schematic netlist $netlist: run make netlists"
    }
    set settings [toml_block $specification corner name $corner]
    foreach key {process vdd temp} {
        if {![dict exists $settings $key]} {
            error "corner $corner has no $key"
        }
    }
    set section [dict get $settings process]
    if {$mismatch} {append section _mm}
    set lines [split $body \n]
    return [join [list \
        "Power-off deck at $corner, seed $seed, schematic cell" \
        ".lib \"$library\" $section" \
        ".option seed=$seed" \
        ".temp [dict get $settings temp]" \
        ".param vdd=[dict get $settings vdd]" \
        ".include \"$netlist\"" \
        {*}[lrange $lines 1 end]] \n]
}

# Read every name = value line, and fail on a missing or unparsed figure.
proc ::poweroff_test::figures {output} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$} $line -> name value]} {
            dict set found $name $value
        }
    }
    foreach name {fingerprint restored changed residual_mv memory_uv} {
        if {![dict exists $found $name]} {
            error "no $name in the output"
        }
        if {![string is double -strict [dict get $found $name]]} {
            error "unparsed figure: $name = [dict get $found $name]"
        }
    }
    return [dict filter $found script {name value} {
        expr {$name in {fingerprint restored changed residual_mv memory_uv}}
    }]
}

# Judge a finished run by its exit code and output. With an expected line, the run must exit
# non-zero and print it. Without one, it must exit 0 with no error line and all figures.
proc ::poweroff_test::judge {code output expected} {
    variable time_limit
    set tail [join [lrange [split [string trim $output] \n] end-9 end] \n]
    if {$code eq "timeout"} {
        error "ngspice ran past $time_limit s"
    }
    if {$expected ne ""} {
        if {$code == 0} {
            error "ngspice exited 0 without the line '$expected'"
        }
        foreach line [split $output \n] {
            if {[string first $expected [string trim $line]] == 0} {
                return [string trim $line]
            }
        }
        error "ngspice exited $code without the line '$expected':\n$tail"
    }
    if {$code != 0} {
        error "ngspice exited $code:\n$tail"
    }
    if {[regexp -line -nocase {^\s*error.*$} $output error_line]} {
        error "ngspice reported: $error_line"
    }
    return [figures $output]
}

# Run one deck in its own scratch folder with one ngspice thread.
proc ::poweroff_test::run {name text {expected ""}} {
    variable time_limit
    foreach program {ngspice timeout} {
        if {[auto_execok $program] eq ""} {
            error "no $program on PATH"
        }
    }
    set folder [makeDirectory poweroff_$name]
    write_file [file join $folder .spiceinit] "set num_threads=1\n"
    write_file [file join $folder run.sp] $text
    puts "poweroff: running $name in $folder"
    set here [pwd]
    cd $folder
    set status [catch {
        exec env OMP_NUM_THREADS=1 timeout $time_limit ngspice -b run.sp 2>@1
    } output options]
    cd $here
    write_file [file join $folder run.log] $output
    set code 0
    if {$status} {
        set error_code [dict get $options -errorcode]
        if {[lindex $error_code 0] ne "CHILDSTATUS"} {
            error "ngspice did not finish: $error_code"
        }
        set code [lindex $error_code 2]
        if {$code == 124} {set code timeout}
    }
    set result [judge $code $output $expected]
    if {$expected eq ""} {
        puts "poweroff: $name gave [join [lmap {key value} $result {list $key $value}] {, }]"
    } else {
        puts "poweroff: $name exited $code with '$result'"
    }
    return $result
}

# Run a planted copy at the corner with mismatch.
proc ::poweroff_test::run_case {name patch_name} {
    set folder [makeDirectory poweroff_$name]
    return [run $name [assemble [planted_deck $folder $patch_name] 1]]
}

# Compare a figure with its limit: below means at or under max, above means past it.
# Without a max given, read it from the sign-off configuration.
proc ::poweroff_test::check {figures name side {max ""}} {
    set value [dict get $figures $name]
    if {$max eq ""} {set max [limit $name]}
    if {$side eq "below" && $value <= $max} {return {}}
    if {$side eq "above" && $value > $max} {return {}}
    return [list "$name $value is not $side the max of $max"]
}

test poweroff-1 {the deck keeps restored and memory_uv within their limits} -body {
    set figures [poweroff_test::run_case as_is ""]
    puts "poweroff: as_is residual_mv [dict get $figures residual_mv], printed only"
    concat \
        [poweroff_test::check $figures restored below] \
        [poweroff_test::check $figures memory_uv below]
} -result {}

test poweroff-2 {without the pulse the written state comes back after the 1 us wait} -body {
    set figures [poweroff_test::run_case no_pulse no_pulse.patch]
    poweroff_test::check $figures restored above
} -result {}

test poweroff-3 {without the pulse and with an 8 s wait the written state shifts V(Q) - V(QB) past the limit} -body {
    set figures [poweroff_test::run_case no_pulse_long_wait no_pulse_long_wait.patch]
    poweroff_test::check $figures memory_uv above
} -result {}

test poweroff-4 {without the pulse and with a 2.5 s wait memory_uv catches what restored misses} -body {
    set figures [poweroff_test::run_case no_pulse_medium_wait no_pulse_medium_wait.patch]
    concat \
        [poweroff_test::check $figures restored below] \
        [poweroff_test::check $figures memory_uv above]
} -result {}

test poweroff-5 {with the pulse and an 8 s wait the ramp starts within 1 mV of VSS} -body {
    set figures [poweroff_test::run_case long_wait long_wait.patch]
    concat \
        [poweroff_test::check $figures restored below] \
        [poweroff_test::check $figures memory_uv below] \
        [poweroff_test::check $figures residual_mv below $poweroff_test::residual_max_mv]
} -result {}

test poweroff-6 {the deck refuses a run without mismatch} -body {
    set folder [makeDirectory poweroff_mismatch_off]
    set text [poweroff_test::assemble [poweroff_test::planted_deck $folder ""] 0]
    poweroff_test::run mismatch_off $text $poweroff_test::mismatch_off_line
} -result {poweroff: mismatch is off, run with mismatch samples}

# Check the helper's refusals on made-up outputs, without ngspice.
set poweroff_test::good_output [join {
    "written_q           =  1.620000e+00"
    "fingerprint = 0"
    "restored = 0"
    "changed = 0"
    "residual_mv = 8.00753E-07"
    "memory_uv = 1.21E-07"
} \n]

test poweroff-7.1 {the helper reads the five figures of a clean run} -body {
    poweroff_test::judge 0 $poweroff_test::good_output ""
} -result {fingerprint 0 restored 0 changed 0 residual_mv 8.00753E-07 memory_uv 1.21E-07}

test poweroff-7.2 {the helper fails on a figure that is not a number} -body {
    poweroff_test::judge 0 [string map {"memory_uv = 1.21E-07" "memory_uv = 1.21E-07 uV"} \
        $poweroff_test::good_output] ""
} -returnCodes error -result {unparsed figure: memory_uv = 1.21E-07 uV}

test poweroff-7.3 {the helper fails on a missing figure} -body {
    poweroff_test::judge 0 [string map {"restored = 0" ""} $poweroff_test::good_output] ""
} -returnCodes error -result {no restored in the output}

test poweroff-7.4 {the helper fails on a non-zero exit} -body {
    poweroff_test::judge 1 $poweroff_test::good_output ""
} -returnCodes error -match glob -result {ngspice exited 1:*}

test poweroff-7.5 {the helper fails on a non-zero exit without the expected line} -body {
    poweroff_test::judge 1 "poweroff: the write of 0 failed" $poweroff_test::mismatch_off_line
} -returnCodes error -match glob -result {ngspice exited 1 without the line*}

test poweroff-7.6 {the helper fails on a zero exit where the error was expected} -body {
    poweroff_test::judge 0 $poweroff_test::good_output $poweroff_test::mismatch_off_line
} -returnCodes error -result {ngspice exited 0 without the line 'poweroff: mismatch is off'}

test poweroff-7.7 {the helper fails on a time-out} -body {
    poweroff_test::judge timeout "" ""
} -returnCodes error -match glob -result {ngspice ran past * s}

test poweroff-7.8 {the helper fails on an error line from ngspice} -body {
    poweroff_test::judge 0 "Error: unknown subckt: xdut\n$poweroff_test::good_output" ""
} -returnCodes error -result {ngspice reported: Error: unknown subckt: xdut}

test poweroff-8.1 {the helper fails without the schematic netlist} -body {
    poweroff_test::assemble "title\n" 1 [file join [makeDirectory poweroff_empty] puf_cell.spice]
} -returnCodes error -match glob -result {no schematic netlist *: run make netlists}

test poweroff-8.2 {the helper fails without PDK_ROOT} -setup {
    set saved_root $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
} -body {
    poweroff_test::assemble "title\n" 1
} -cleanup {
    set ::env(PDK_ROOT) $saved_root
} -returnCodes error -result {PDK_ROOT is not set}

test poweroff-8.3 {the helper fails without ngspice on PATH} -setup {
    set saved_path $::env(PATH)
    set ::env(PATH) [makeDirectory poweroff_empty]
    auto_reset
} -body {
    poweroff_test::run no_ngspice "title\n"
} -cleanup {
    set ::env(PATH) $saved_path
    auto_reset
} -returnCodes error -result {no ngspice on PATH}

test poweroff-8.4 {the helper fails on a patch that is not there} -body {
    poweroff_test::planted_deck [makeDirectory poweroff_empty] missing.patch
} -returnCodes error -match glob -result {no patch *missing.patch}

test poweroff-8.5 {the helper fails on a printed-only row without a max} -body {
    poweroff_test::limit changed
} -returnCodes error -result {the row of poweroff.changed has no numeric max}

cleanupTests
