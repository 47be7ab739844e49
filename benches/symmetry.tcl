# Bitcell symmetry bench

# Usage: tclsh benches/symmetry.tcl ?NETLIST?
# Without an argument it reads $SIGNOFF_NETLIST. It prints storage_c_mismatch_pct and
# size_mismatch_count, or exits with 1 and a one-line reason.

set cell puf_cell
set storage_nets {q qb}
set mirror {q qb qb q bl blb blb bl}
set roles {
    {pull-up of Q} p qb {q vdd}
    {pull-down of Q} n qb {q vss}
    {access device of Q} n wl {q bl}
    {pull-up of QB} p q {qb vdd}
    {pull-down of QB} n q {qb vss}
    {access device of QB} n wl {qb blb}
}

# Cap a parasitic at 1 nF, so that a value written in fF without its suffix fails.
set largest_capacitor 1e-9

proc fail {reason} {
    puts stderr "symmetry failed: $reason"
    exit 1
}

proc say {text} {
    puts "symmetry: $text"
    flush stdout
}

# Read a SPICE number as ngspice does, where 1.2f, 1.2fF and 1.2e-15 are equal.
# A letter after the number is a scale factor even after an exponent, so 1e-15f is 1e-30.
proc spice_number {word} {
    if {[regexp {^'(.*)'$} $word -> inner] || [regexp {^\{(.*)\}$} $word -> inner]} {
        set word [string trim $inner]
    }
    if {![regexp {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?)([a-zA-Z]*)$} $word -> mantissa unit]} {
        return -code error "$word is not a number"
    }
    set unit [string tolower $unit]
    set scales {t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {$unit eq ""} {
        set factor 1
    } elseif {[string match meg* $unit]} {
        set factor 1e6
    } elseif {[string match mil* $unit]} {
        set factor 25.4e-6
    } elseif {[dict exists $scales [string index $unit 0]]} {
        set factor [dict get $scales [string index $unit 0]]
    } else {
        return -code error "$word has an unknown scale factor"
    }
    return [expr {double($mantissa) * $factor}]
}

# Name the net of a node. With "rc" extraction signoff names a net's other pieces NET__*.
proc net_of {node} {
    set node [string tolower $node]
    set cut [string first __ $node]
    if {$cut > 0} {
        set node [string range $node 0 [expr {$cut - 1}]]
    }
    return $node
}

proc mirrored {net} {
    if {[dict exists $::mirror $net]} {
        return [dict get $::mirror $net]
    }
    return $net
}

# Key a device by model and nets, with drain and source unordered.
proc signature {model gate ends body} {
    return [list $model $gate [lsort $ends] $body]
}

# Split a card into words, keeping quoted and braced expressions whole.
proc words_of {card number} {
    regsub -all {\s*=\s*} $card = card
    set pattern {(?:[^\s'"{}]+|'[^']*'|"[^"]*"|\{[^{}]*\})+}
    if {[string trim [regsub -all $pattern $card {}]] ne ""} {
        fail "line $number has an unbalanced quote or brace: $card"
    }
    return [regexp -all -inline $pattern $card]
}

# Read the logical lines of a netlist, with continuations joined and comments dropped.
proc read_cards {path} {
    if {![file exists $path]} {
        fail "no netlist at $path"
    }
    if {[catch {open $path r} channel]} {
        fail "can't read $path: $channel"
    }
    if {[catch {read $channel} text]} {
        close $channel
        fail "can't read $path: $text"
    }
    close $channel
    set cards {}
    set number 0
    foreach line [split $text \n] {
        incr number
        regsub {[ \t][$;].*$} $line {} line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $cards] == 0} {
                fail "line $number continues no line: $line"
            }
            lset cards end 1 "[lindex $cards end 1] [string range $line 1 end]"
            continue
        }
        lappend cards [list $number $line]
    }
    if {[llength $cards] == 0} {
        fail "$path holds no netlist"
    }
    return $cards
}

# Read a transistor card into a dictionary, with its nets reduced to whole nets.
proc read_device {words number card} {
    set positional {}
    set values {}
    foreach word [lrange $words 1 end] {
        if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
            dict set values [string tolower $key] $value
        } elseif {[dict size $values] > 0} {
            fail "line $number has a word after the parameters: $card"
        } else {
            lappend positional $word
        }
    }
    set model [string tolower [lindex $positional end]]
    set nodes [lrange $positional 0 end-1]
    if {[regexp {pfet|pmos} $model]} {
        set polarity p
    } elseif {[regexp {nfet|nmos} $model]} {
        set polarity n
    } else {
        fail "line $number instantiates $model, which is no transistor, and the bench reads a flat netlist: $card"
    }
    if {[llength $nodes] != 4} {
        fail "line $number gives a transistor [llength $nodes] nets, not 4: $card"
    }
    foreach key {w l} {
        if {![dict exists $values $key]} {
            fail "line $number gives no $key: $card"
        }
    }
    set sizes {nf 1 m 1 mult 1}
    foreach key {w l nf m mult} {
        if {[dict exists $values $key] && [catch {spice_number [dict get $values $key]} value]} {
            fail "line $number: $key: $value"
        }
        if {[dict exists $values $key]} {
            dict set sizes $key $value
        }
    }

    # Count a multiplied device as that many parallel devices.
    set copies [expr {[dict get $sizes m] * [dict get $sizes mult]}]
    if {$copies < 1 || abs($copies - round($copies)) > 1e-9} {
        fail "line $number multiplies by $copies, which is no whole number of devices: $card"
    }
    lassign [lmap node $nodes {net_of $node}] drain gate source body
    return [dict create name [lindex $words 0] model $model polarity $polarity \
        drain $drain gate $gate source $source body $body copies [expr {round($copies)}] \
        size [format "w %.6g l %.6g nf %.6g" [dict get $sizes w] [dict get $sizes l] [dict get $sizes nf]]]
}

# Turn any unforeseen error into a one-line reason.
try {
    # Choose the netlist.
    if {[llength $argv] > 0} {
        set path [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_NETLIST)] && $env(SIGNOFF_NETLIST) ne ""} {
        set path $env(SIGNOFF_NETLIST)
    } else {
        fail "give a netlist as the argument or in SIGNOFF_NETLIST"
    }
    say "reading $path"
    set cards [read_cards $path]

    # Walk the cards, reading the first subcircuit puf_cell as ngspice would use it.
    set state outside
    set depth 0
    set found 0
    set closed 0
    set capacitors {}
    set devices {}
    foreach card $cards {
        lassign $card number text
        set words [words_of $text $number]
        set head [string tolower [lindex $words 0]]
        set letter [string index $head 0]

        if {$head eq ".subckt"} {
            if {$state eq "cell"} {
                fail "line $number defines a subcircuit inside $cell, which must be flat"
            }
            if {$state eq "other"} {
                incr depth
            } elseif {[string tolower [lindex $words 1]] eq $cell && !$found} {
                set state cell
                set found 1
            } else {
                if {[string tolower [lindex $words 1]] eq $cell} {
                    say "line $number defines $cell again, and ngspice uses the first"
                }
                set state other
                set depth 1
            }
            continue
        }
        if {$head eq ".ends"} {
            if {$state eq "cell"} {
                set closed 1
                set state outside
            } elseif {$state eq "other" && [incr depth -1] == 0} {
                set state outside
            }
            continue
        }
        if {$letter eq "."} {
            continue
        }
        if {$state ne "cell"} {
            if {![string is alpha -strict $letter]} {
                fail "line $number can't be read: $text"
            }
            continue
        }

        # Read the elements of the cell.
        switch -- $letter {
            c {
                if {[llength $words] != 4} {
                    fail "line $number is no capacitor of two nets and a value: $text"
                }
                lassign $words name first second value
                if {[catch {spice_number $value} farads]} {
                    fail "line $number: $farads: $text"
                }
                if {$farads < 0 || $farads > $largest_capacitor} {
                    fail "line $number holds $value, which is no parasitic capacitance in farad: $text"
                }
                lappend capacitors [list $name [net_of $first] [net_of $second] $farads]
            }
            r {
                if {[llength $words] != 4 || [catch {spice_number [lindex $words 3]}]} {
                    fail "line $number is no resistor of two nets and a value: $text"
                }
            }
            m - x {
                lappend devices [read_device $words $number $text]
            }
            default {
                fail "line $number holds an element that an extracted bitcell does not have: $text"
            }
        }
    }
    if {!$found} {
        fail "$path holds no subcircuit $cell"
    }
    if {!$closed} {
        fail "the subcircuit $cell in $path has no .ends"
    }
    say "$cell holds [llength $devices] transistors and [llength $capacitors] capacitors"

    # Total the capacitance on each storage net, both pieces and coupling included.
    foreach net $storage_nets {
        set total($net) 0.0
        set count($net) 0
        set neighbours($net) {}
        foreach capacitor [lsort -real -index 3 $capacitors] {
            lassign $capacitor name first second farads
            if {$net ni [list $first $second]} {
                continue
            }
            set total($net) [expr {$total($net) + $farads}]
            incr count($net)
            set other [expr {$first eq $net ? $second : $first}]
            set before [expr {[dict exists $neighbours($net) $other] ? [dict get $neighbours($net) $other] : 0.0}]
            dict set neighbours($net) $other [expr {$before + $farads}]
        }
        if {$count($net) == 0} {
            fail "net [string toupper $net] carries no capacitor in $cell"
        }
        if {$total($net) <= 0} {
            fail "net [string toupper $net] carries only capacitors of 0 F in $cell"
        }
        say "net [string toupper $net]: [format %.4f [expr {$total($net) * 1e15}]] fF in $count($net) capacitors"
    }

    # List the neighbours of Q beside the rotated ones of QB.
    say "Q and QB by rotated neighbour, in fF:"
    set pairs {}
    dict for {other farads} $neighbours(q) {
        dict set pairs $other [list $farads 0.0]
    }
    dict for {other farads} $neighbours(qb) {
        set partner [mirrored $other]
        set q_side [expr {[dict exists $pairs $partner] ? [lindex [dict get $pairs $partner] 0] : 0.0}]
        dict set pairs $partner [list $q_side $farads]
    }
    foreach other [lsort [dict keys $pairs]] {
        lassign [dict get $pairs $other] q_side qb_side
        set marker [expr {abs($q_side - $qb_side) > 1e-6 * max($q_side, $qb_side) ? "  differs" : ""}]
        say [format "  %-8s %8.4f   %-8s %8.4f%s" [string toupper $other] [expr {$q_side * 1e15}] \
            [string toupper [mirrored $other]] [expr {$qb_side * 1e15}] $marker]
    }

    # Find the six roles, each by its model type and nets.
    set missing {}
    foreach {role polarity gate ends} $roles {
        set holders 0
        foreach device $devices {
            if {[dict get $device polarity] eq $polarity && [dict get $device gate] eq $gate
                    && [lsort [list [dict get $device drain] [dict get $device source]]] eq [lsort $ends]} {
                incr holders
            }
        }
        if {$holders == 0} {
            lappend missing $role
        }
    }
    if {[llength $missing] > 0} {
        fail "[expr {6 - [llength $missing]}] of the 6 transistor roles found in $cell; missing: [join $missing {, }]"
    }
    say "found all 6 transistor roles"

    # Group the devices by model and nets, drain and source unordered.
    set groups {}
    foreach device $devices {
        set key [signature [dict get $device model] [dict get $device gate] \
            [list [dict get $device drain] [dict get $device source]] [dict get $device body]]
        for {set copy 0} {$copy < [dict get $device copies]} {incr copy} {
            dict lappend groups $key [list [dict get $device size] [dict get $device name]]
        }
    }

    # Pair each group with its rotated group and count the devices left without an equal partner.
    # A group that maps onto itself pairs its devices among themselves, which no size can break.
    set mismatches 0
    set seen {}
    dict for {key members} $groups {
        lassign $key model gate ends body
        set partner_key [signature $model [mirrored $gate] [lmap net $ends {mirrored $net}] [mirrored $body]]
        if {$partner_key eq $key || $key in $seen} {
            continue
        }
        lappend seen $key $partner_key
        set partners [expr {[dict exists $groups $partner_key] ? [dict get $groups $partner_key] : {}}]
        set alone {}
        foreach member $members {
            set at [lsearch -exact -index 0 $partners [lindex $member 0]]
            if {$at >= 0} {
                set partners [lreplace $partners $at $at]
            } else {
                lappend alone $member
            }
        }
        set unmatched [expr {max([llength $alone], [llength $partners])}]
        if {$unmatched > 0} {
            set left [join [lmap member $alone {join $member " on "}] ", "]
            set right [join [lmap member $partners {join $member " on "}] ", "]
            say "mismatch of $model with gate [string toupper $gate]: [expr {$left eq "" ? "none" : $left}];\
                rotated, with gate [string toupper [mirrored $gate]]: [expr {$right eq "" ? "none" : $right}]"
        }
        incr mismatches $unmatched
    }

    # Print the figures.
    set larger [expr {max($total(q), $total(qb))}]
    puts "storage_c_mismatch_pct = [format %.4f [expr {abs($total(q) - $total(qb)) / $larger * 100.0}]]"
    puts "size_mismatch_count = $mismatches"
} on error {message} {
    fail "the bench stopped: $message"
}
