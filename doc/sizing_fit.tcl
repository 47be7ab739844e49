# Square-law inputs of the sizing

# Sweep each bitcell device in saturation at tt, 27 C, and print Vth by
# extrapolating sqrt(ID) and beta from its slope, plus the off current at 1.8 V.
# Usage: tclsh doc/sizing_fit.tcl (needs ngspice and PDK_ROOT)
set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set scratch [file join [file dirname [file dirname [file normalize [info script]]]] build sizing_fit]
file mkdir $scratch

set devices {
    pull-down nfet 0.42 0.15
    access nfet 0.42 0.30
    pull-up pfet 0.42 0.15
}

puts [format "%-10s %6s %6s %9s %12s %10s" device W L "Vth (V)" "beta (uA/V2)" "Ioff (pA)"]
foreach {role type width length} $devices {
    set deck [file join $scratch $role.sp]
    set data [file join $scratch $role.txt]

    # Bias drain and gate from a 1.8 V supply, the pfet from its source at the supply.
    if {$type eq "nfet"} {
        set bias "vd d 0 1.8\nvg g 0 0\nxm d g 0 0 sky130_fd_pr__nfet_01v8 w=$width l=$length"
        set sweep "dc vg 0 1.8 0.01"
    } else {
        set bias "vs s 0 1.8\nvd d 0 0\nvg g 0 1.8\nxm d g s s sky130_fd_pr__pfet_01v8 w=$width l=$length"
        set sweep "dc vg 1.8 0 -0.01"
    }
    set channel [open $deck w]
    puts $channel "* $role\n.lib $library tt\n.temp 27\n$bias"
    puts $channel ".control\nset wr_singlescale\n$sweep\nlet id = abs(i(vd))\nwrdata $data id\n.endc\n.end"
    close $channel
    exec ngspice -b $deck >& [file join $scratch $role.out]

    # Read the sweep as overdrive and sqrt(ID).
    set points {}
    set channel [open $data]
    foreach line [split [read $channel] \n] {
        if {[llength $line] == 2} {
            lassign $line gate current
            if {$type eq "pfet"} {set gate [expr {1.8 - $gate}]}
            lappend points [list $gate $current]
        }
    }
    close $channel
    set points [lsort -real -index 0 $points]
    if {[llength $points] < 100} {error "$role: the sweep gave [llength $points] points"}

    # Fit the line through the steepest sqrt(ID) points, where square law holds best.
    set best 0
    for {set i 0} {$i < [llength $points] - 10} {incr i} {
        lassign [lindex $points $i] v0 i0
        lassign [lindex $points [expr {$i + 10}]] v1 i1
        set slope [expr {(sqrt($i1) - sqrt($i0)) / ($v1 - $v0)}]
        if {$slope > $best} {
            set best $slope
            set threshold [expr {$v0 - sqrt($i0) / $slope}]
        }
    }
    set beta [expr {2.0 * $best * $best}]
    set off [lindex $points 0 1]
    puts [format "%-10s %6.2f %6.2f %9.3f %12.1f %10.2f" $role $width $length $threshold [expr {$beta * 1e6}] [expr {$off * 1e12}]]
}
