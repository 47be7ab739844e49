# TOML subset reader

# Reads the parts of TOML that the specification's limits files use: comments, key =
# value lines, [table] and [[array of tables]] headers with bare names, and values that
# are basic strings, numbers, booleans, one-line arrays and one-line inline tables.
# Anything else is an input error naming the line. Arrays become Tcl lists and tables
# become dicts, so a string and a number of the same text read alike.

namespace eval moot::toml {
    variable number {[-+]?(?:[0-9][0-9_]*)(?:\.[0-9_]+)?(?:[eE][-+]?[0-9]+)?}
}

# Read a file into a dict.
proc moot::toml::read_file {path} {
    parse [moot::read_text $path "TOML file"] $path
}

# Parse TOML text into a dict; source names the text in errors.
proc moot::toml::parse {text source} {
    set result {}
    set table {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set where "$source line $line_number"
        set content [string trim [strip_comment $line $where]]
        if {$content eq ""} continue

        # Open an array of tables or a table.
        if {[regexp {^\[\[\s*([A-Za-z0-9_-]+)\s*\]\]$} $content -> name]} {
            if {[dict exists $result $name] && [lindex [dict get $result $name] 0] ne "__array__"} {
                moot::input_error "$where: $name is already a key or table"
            }
            if {![dict exists $result $name]} {
                dict set result $name [list __array__]
            }
            set entries [dict get $result $name]
            lappend entries {}
            dict set result $name $entries
            set table [list array $name]
            continue
        }
        if {[regexp {^\[\s*([A-Za-z0-9_-]+)\s*\]$} $content -> name]} {
            if {[dict exists $result $name]} {
                moot::input_error "$where: table $name is defined twice"
            }
            dict set result $name {}
            set table [list table $name]
            continue
        }

        # Read a key and its value.
        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.*)$} $content -> key rest]} {
            moot::input_error "$where: not a key = value line: '$content'"
        }
        lassign [parse_value $rest 0 $where] value next
        if {[string trim [string range $rest $next end]] ne ""} {
            moot::input_error "$where: text after the value of $key: '[string range $rest $next end]'"
        }
        switch -- [lindex $table 0] {
            "" {
                if {[dict exists $result $key]} {
                    moot::input_error "$where: $key is set twice"
                }
                dict set result $key $value
            }
            table {
                set name [lindex $table 1]
                if {[dict exists $result $name $key]} {
                    moot::input_error "$where: $name.$key is set twice"
                }
                dict set result $name $key $value
            }
            array {
                set name [lindex $table 1]
                set entries [dict get $result $name]
                set entry [lindex $entries end]
                if {[dict exists $entry $key]} {
                    moot::input_error "$where: $name.$key is set twice in one entry"
                }
                dict set entry $key $value
                lset entries end $entry
                dict set result $name $entries
            }
        }
    }

    # Drop the markers of the arrays of tables.
    dict for {key value} $result {
        if {[lindex $value 0] eq "__array__"} {
            dict set result $key [lrange $value 1 end]
        }
    }
    return $result
}

# Cut a comment that starts outside a string.
proc moot::toml::strip_comment {line where} {
    set inside 0
    set escaped 0
    for {set i 0} {$i < [string length $line]} {incr i} {
        set c [string index $line $i]
        if {$inside} {
            if {$escaped} {
                set escaped 0
            } elseif {$c eq "\\"} {
                set escaped 1
            } elseif {$c eq "\""} {
                set inside 0
            }
        } elseif {$c eq "\""} {
            set inside 1
        } elseif {$c eq "#"} {
            return [string range $line 0 [expr {$i - 1}]]
        }
    }
    if {$inside} {
        moot::input_error "$where: a string is not closed"
    }
    return $line
}

# Skip blanks from index i.
proc moot::toml::skip {text i} {
    while {$i < [string length $text] && [string is space [string index $text $i]]} {
        incr i
    }
    return $i
}

# Parse one value at index i: {value next_index}.
proc moot::toml::parse_value {text i where} {
    variable number
    set i [skip $text $i]
    set c [string index $text $i]
    set rest [string range $text $i end]
    if {$c eq "\""} {
        return [parse_string $text $i $where]
    }
    if {$c eq "\["} {
        return [parse_array $text $i $where]
    }
    if {$c eq "\{"} {
        return [parse_inline_table $text $i $where]
    }
    if {[regexp {^(true|false)(?![A-Za-z0-9_])} $rest -> word]} {
        return [list [expr {$word eq "true"}] [expr {$i + [string length $word]}]]
    }
    if {[regexp "^($number)(?!\[A-Za-z0-9_.\])" $rest -> digits]} {
        set value [string map {_ ""} $digits]
        if {![string is double -strict $value]} {
            moot::input_error "$where: not a number: '$digits'"
        }
        return [list $value [expr {$i + [string length $digits]}]]
    }
    if {$rest eq ""} {
        moot::input_error "$where: a value is missing"
    }
    moot::input_error "$where: not a value this reader knows: '$rest'"
}

# Parse a basic string.
proc moot::toml::parse_string {text i where} {
    set value ""
    incr i
    while {$i < [string length $text]} {
        set c [string index $text $i]
        if {$c eq "\""} {
            return [list $value [expr {$i + 1}]]
        }
        if {$c eq "\\"} {
            incr i
            set escape [string index $text $i]
            switch -- $escape {
                "\"" {append value "\""}
                "\\" {append value "\\"}
                n {append value "\n"}
                t {append value "\t"}
                default {moot::input_error "$where: unknown escape \\$escape in a string"}
            }
        } else {
            append value $c
        }
        incr i
    }
    moot::input_error "$where: a string is not closed"
}

# Parse a one-line array.
proc moot::toml::parse_array {text i where} {
    set items {}
    set i [skip $text [expr {$i + 1}]]
    if {[string index $text $i] eq "\]"} {
        return [list $items [expr {$i + 1}]]
    }
    while 1 {
        lassign [parse_value $text $i $where] item i
        lappend items $item
        set i [skip $text $i]
        set c [string index $text $i]
        if {$c eq ","} {
            set i [skip $text [expr {$i + 1}]]
            if {[string index $text $i] eq "\]"} {
                return [list $items [expr {$i + 1}]]
            }
        } elseif {$c eq "\]"} {
            return [list $items [expr {$i + 1}]]
        } else {
            moot::input_error "$where: an array is not closed on its line"
        }
    }
}

# Parse a one-line inline table.
proc moot::toml::parse_inline_table {text i where} {
    set table {}
    set i [skip $text [expr {$i + 1}]]
    if {[string index $text $i] eq "\}"} {
        return [list $table [expr {$i + 1}]]
    }
    while 1 {
        if {![regexp {^([A-Za-z0-9_-]+)\s*=} [string range $text $i end] match key]} {
            moot::input_error "$where: an inline table holds no key = value at '[string range $text $i end]'"
        }
        set i [expr {$i + [string length $match]}]
        lassign [parse_value $text $i $where] value i
        if {[dict exists $table $key]} {
            moot::input_error "$where: $key is set twice in an inline table"
        }
        dict set table $key $value
        set i [skip $text $i]
        set c [string index $text $i]
        if {$c eq ","} {
            set i [skip $text [expr {$i + 1}]]
        } elseif {$c eq "\}"} {
            return [list $table [expr {$i + 1}]]
        } else {
            moot::input_error "$where: an inline table is not closed on its line"
        }
    }
}
