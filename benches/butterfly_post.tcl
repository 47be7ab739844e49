# Butterfly margins of the bitcell

# Reads hold_q.txt, hold_qb.txt, read_q.txt and read_qb.txt from $SIGNOFF_DIR. Each holds
# the forced node in its first column and the other node in its second, so the files
# ending in _q give the inverter from Q to QB (inverter 1) and those ending in _qb the
# inverter from QB to Q (inverter 2). Prints hold_snm_mv, read_snm_mv and psnm_mv.
#
# The geometry is moot/butterfly.tcl, which the model shares. Each of these fails the run
# with one line and no figure: a missing variable, a missing or empty file, a line that
# is not two numbers, a forced column that does not rise, does not span 0 to VDD within
# 1 mV or steps by more than 5 mV, a read column that rises by more than 0.1 mV, an eye
# whose largest square is under 1 mV (closed), and an inverter with no point of slope -1
# on either side of its transition.
#
# Linear interpolation is meant to keep each figure within 1 mV for steps of 5 mV or
# less. On the tt schematic curves, steps of 5 mV and 0.5 mV gave figures 0.1 mV apart.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root moot butterfly.tcl]
set number $moot::butterfly::number

proc fail {reason} {
    puts stderr "butterfly_post: $reason"
    exit 1
}

# Read the environment.
foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists ::env($name)]} {
        fail "$name is not set"
    }
}
set folder $::env(SIGNOFF_DIR)
set vdd $::env(SIGNOFF_VDD)
if {![regexp "^$number\$" $vdd] || $vdd <= 0} {
    fail "SIGNOFF_VDD is not a positive number: '$vdd'"
}

if {[catch {
    # Read the four curves.
    foreach mode {hold read} {
        set curve($mode,1) [moot::butterfly::read_curve [file join $folder ${mode}_q.txt] $vdd]
        set curve($mode,2) [moot::butterfly::read_curve [file join $folder ${mode}_qb.txt] $vdd]
    }

    # Take the smaller eye in hold and in read.
    set hold [moot::butterfly::eyes hold $curve(hold,1) $curve(hold,2)]
    set read [moot::butterfly::eyes read $curve(read,1) $curve(read,2)]

    # Form the four PUF noise margins from the hold curves and take the least.
    set margins [moot::butterfly::margins \
        [moot::butterfly::critical_points hold_q.txt $curve(hold,1)] \
        [moot::butterfly::critical_points hold_qb.txt $curve(hold,2)]]
    set psnm [tcl::mathfunc::min {*}$margins]
} message]} {
    fail $message
}

# Print only once every figure is known.
puts [format "hold_snm_mv = %.2f" [expr {1000 * [tcl::mathfunc::min {*}$hold]}]]
puts [format "read_snm_mv = %.2f" [expr {1000 * [tcl::mathfunc::min {*}$read]}]]
puts [format "psnm_mv = %.2f" [expr {1000 * $psnm}]]
