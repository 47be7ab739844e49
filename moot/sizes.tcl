# Device sizes

# A sizes file is Tcl that sets the array puf: width_ROLE and length_ROLE in um for the
# pull-up, pull-down and access devices. It is read in a safe interpreter, so that it
# can set variables and nothing else.

namespace eval moot::sizes {}

# Read a sizes file: a dict of role to {w W l L}.
proc moot::sizes::read_file {path} {
    set text [moot::read_text $path "sizes file"]
    set reader [interp create -safe]
    foreach command [$reader eval {info commands}] {
        if {$command ni {set array info rename}} {
            $reader eval [list rename $command {}]
        }
    }
    set status [catch {$reader eval $text} message]
    if {$status} {
        interp delete $reader
        moot::input_error "sizes file $path does not read: $message"
    }
    set values [$reader eval {array get puf}]
    interp delete $reader
    array set puf $values

    set sizes {}
    foreach {role type} $moot::kits::roles {
        foreach {key name} {w width l length} {
            set index ${name}_$role
            if {![info exists puf($index)]} {
                moot::input_error "sizes file $path sets no puf($index)"
            }
            set value $puf($index)
            if {![moot::is_number $value] || $value <= 0} {
                moot::input_error "sizes file $path: puf($index) is '$value', not a positive number of um"
            }
            dict set sizes $role $key [expr {double($value)}]
        }
    }
    return $sizes
}
