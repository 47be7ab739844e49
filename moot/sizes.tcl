# Device sizes

# A sizes file is Tcl that sets the array puf: width_ROLE and length_ROLE in um for the
# pull-up, pull-down and access devices. width_ROLE_q or length_ROLE_q may set the Q
# side's device apart, as a planted asymmetry does. It is read in a safe interpreter,
# so that it can set variables and nothing else.

namespace eval moot::sizes {}

# Read a sizes file into the values of one array, puf unless named: a dict of index to
# value.
proc moot::sizes::read_array {path {array puf} {what "sizes file"}} {
    set text [moot::read_text $path $what]
    set reader [interp create -safe]
    foreach command [$reader eval {info commands}] {
        if {$command ni {set array info rename}} {
            $reader eval [list rename $command {}]
        }
    }
    set status [catch {$reader eval $text} message]
    if {$status} {
        interp delete $reader
        moot::input_error "$what $path does not read: $message"
    }
    set values [$reader eval [list array get $array]]
    interp delete $reader
    return $values
}

# Check one size of a sizes file.
proc moot::sizes::size {path values index} {
    if {![dict exists $values $index]} {
        moot::input_error "sizes file $path sets no puf($index)"
    }
    set value [dict get $values $index]
    if {![moot::is_number $value] || $value <= 0} {
        moot::input_error "sizes file $path: puf($index) is '$value', not a positive number of um"
    }
    expr {double($value)}
}

# Read a sizes file: a dict of role to {w W l L}.
proc moot::sizes::read_file {path} {
    set values [read_array $path]
    set sizes {}
    foreach {role type} $moot::kits::roles {
        foreach {key name} {w width l length} {
            dict set sizes $role $key [size $path $values ${name}_$role]
        }
    }
    return $sizes
}

# Read the six devices of a sizes file: a dict of ROLE_SIDE to {w W l L}, SIDE q or qb.
proc moot::sizes::read_sides {path} {
    set values [read_array $path]
    set sizes {}
    foreach {role type} $moot::kits::roles {
        foreach side {q qb} {
            foreach {key name} {w width l length} {
                set index ${name}_${role}_$side
                if {![dict exists $values $index]} {
                    set index ${name}_$role
                }
                dict set sizes ${role}_$side $key [size $path $values $index]
            }
        }
    }
    return $sizes
}
