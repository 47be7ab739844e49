# ngspice runs

# Each run has a folder of its own, holding its deck, its .spiceinit (one thread, the
# kit's compiled models) and its log. Runs go on in parallel, one a worker.

namespace eval moot::spice {
    variable pending {}
    variable running 0
    variable failures {}
    variable started {}
    # Wall time of each run of the last run_all, in seconds, by folder.
    variable seconds {}
}

# Check that ngspice is on the PATH.
proc moot::spice::require {} {
    if {[auto_execok ngspice] eq ""} {
        moot::input_error "ngspice is not on the PATH"
    }
}

# Prepare a run folder with its deck and .spiceinit.
proc moot::spice::prepare {kit folder name deck} {
    file delete -force $folder
    file mkdir $folder
    moot::write_text [file join $folder .spiceinit] "[join [moot::kits::spiceinit_lines $kit] \n]\n"
    moot::write_text [file join $folder $name.sp] $deck
}

# Judge a finished run from its exit status and log.
proc moot::spice::judge {folder name status} {
    set log_path [file join $folder $name.log]
    set log [expr {[file exists $log_path] ? [moot::read_text $log_path] : ""}]
    if {$status != 0} {
        return "ngspice exited with status $status on $folder/$name.sp: [last_lines $log]"
    }
    if {[regexp -line -nocase {^\s*(error|.*fatal).*$} $log error_line]} {
        return "ngspice reported on $folder/$name.sp: [string trim $error_line]"
    }
    return ""
}

# The last lines of a log, for an error message.
proc moot::spice::last_lines {log {count 4}} {
    join [lrange [split [string trim $log] \n] end-[expr {$count - 1}] end] " | "
}

# Run a list of {folder name deck} jobs on a number of workers; any failure is a run error.
proc moot::spice::run_all {kit jobs workers} {
    variable pending
    variable running
    variable failures
    variable seconds
    require
    if {![string is integer -strict $workers] || $workers < 1} {
        moot::input_error "the number of workers must be a whole number of at least 1, not '$workers'"
    }
    set pending {}
    foreach job $jobs {
        lassign $job folder name deck
        prepare $kit $folder $name $deck
        lappend pending [list $folder $name]
    }
    set running 0
    set failures {}
    set seconds {}
    while {[llength $pending] > 0 || $running > 0} {
        while {$running < $workers && [llength $pending] > 0} {
            set pending [lassign $pending job]
            start {*}$job
        }
        vwait ::moot::spice::running
    }
    if {[llength $failures] > 0} {
        moot::run_error [join $failures \n]
    }
}

# Start one prepared run in the background.
proc moot::spice::start {folder name} {
    variable running
    variable started
    dict set started $folder [clock milliseconds]
    set command [list sh -c {cd "$1" && ngspice -b "$2.sp" > "$2.log" 2>&1; echo "status $?"} sh $folder $name]
    set channel [open |$command r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list moot::spice::finish $channel $folder $name]
    incr running
}

# Collect one run once its shell has printed the status.
proc moot::spice::finish {channel folder name} {
    variable running
    variable failures
    variable started
    variable seconds
    if {[gets $channel line] >= 0 && [regexp {^status (\d+)$} $line -> status]} {
        set problem [judge $folder $name $status]
        if {$problem ne ""} {
            lappend failures $problem
        }
    } elseif {![eof $channel]} {
        return
    } else {
        lappend failures "ngspice on $folder/$name.sp ended without a status"
    }
    catch {close $channel}
    dict set seconds $folder [expr {([clock milliseconds] - [dict get $started $folder]) / 1000.0}]
    incr running -1
}

# Read a wrdata file of one scale and several vectors: a list of rows of numbers.
proc moot::spice::read_table {path columns} {
    if {![file isfile $path]} {
        moot::run_error "the simulation wrote no $path"
    }
    set rows {}
    set line_number 0
    foreach line [split [string trim [moot::read_text $path]] \n] {
        incr line_number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $columns} {
            moot::run_error "$path line $line_number has [llength $words] columns, not $columns"
        }
        foreach word $words {
            if {![moot::is_number $word]} {
                moot::run_error "$path line $line_number holds '$word', not a number"
            }
        }
        lappend rows $words
    }
    if {[llength $rows] == 0} {
        moot::run_error "$path is empty"
    }
    return $rows
}
