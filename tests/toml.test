# Limits file reader tests

package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root moot]
package require moot

# Parse TOML text and return the message of its input error, or "no error".
proc parse_error {text} {
    if {[catch {moot::toml::parse $text case} message options]} {
        if {[lrange [dict get $options -errorcode] 0 1] ne {MOOT INPUT}} {
            return "not an input error: $message"
        }
        return $message
    }
    return "no error"
}

test toml-1.1 {the locked SKY130 limits give five corners and three temperatures} -body {
    set kit [moot::kits::get sky130]
    list [lmap corner [moot::kits::corners $kit] {dict get $corner name}] [moot::kits::temperatures $kit]
} -result {{tt ss_cold ff_hot sf_hot fs_hot} {-40.0 27.0 125.0}}

test toml-1.2 {the locked SG13G2 limits give the corners' supplies} -body {
    lmap corner [moot::kits::corners [moot::kits::get ihp-sg13g2]] {dict get $corner vdd}
} -result {1.2 1.08 1.32 1.08 1.08}

test toml-1.3 {values of each kind read back} -body {
    set result [moot::toml::parse {
# A comment
kind = "analog" # after a value
[[spec]]
name = "a \"quoted\" # name"
at = {vdd = [1.62, 1.98], temp = -40}
stretch = true
[[spec]]
name = "b"
max = 1e-3
} case]
    list [dict get $result kind] [lmap row [dict get $result spec] {dict get $row name}] \
        [dict get [lindex [dict get $result spec] 0] at] [dict get [lindex [dict get $result spec] 0] stretch] \
        [dict get [lindex [dict get $result spec] 1] max]
} -result {analog {{a "quoted" # name} b} {vdd {1.62 1.98} temp -40} 1 1e-3}

test toml-2.1 {a line that is not key = value fails} -body {
    parse_error "kind = \"analog\"\nthis line is wrong"
} -result {case line 2: not a key = value line: 'this line is wrong'}

test toml-2.2 {an unclosed string fails} -body {
    parse_error "name = \"open"
} -result {case line 1: a string is not closed}

test toml-2.3 {a garbled number fails} -body {
    parse_error "vdd = 1.8V"
} -result {case line 1: not a value this reader knows: '1.8V'}

test toml-2.4 {a key set twice in one entry fails} -body {
    parse_error "\[\[corner\]\]\nname = \"tt\"\nname = \"ss\""
} -result {case line 3: corner.name is set twice in one entry}

test toml-2.5 {an array not closed on its line fails} -body {
    parse_error "corners = \[\"tt\", \"ss\""
} -result {case line 1: an array is not closed on its line}

test toml-2.6 {a missing value fails} -body {
    parse_error "vdd ="
} -result {case line 1: a value is missing}

test toml-2.7 {text after a value fails} -body {
    parse_error "vdd = 1.8 1.62"
} -result {case line 1: text after the value of vdd: ' 1.62'}

test toml-2.8 {a missing limits file fails} -body {
    catch {moot::toml::read_file [file join [temporaryDirectory] no_such.toml]} message options
    list [lrange [dict get $options -errorcode] 0 1] [string match "TOML file * is missing" $message]
} -result {{MOOT INPUT} 1}

cleanupTests
