# ngspice job runner

namespace eval afra_runner {
    variable queue {}
    variable running 0
    variable limit 1
    variable failures {}
    variable all_done 0
    variable in_callback 0
}

# Queue a deck already written into its own folder; the callback is run
# in the owner's interpreter with the values that the run echoed
#
# Runs queued from a callback go to the front, so that a chain of search
# rounds keeps moving while the table sweeps fill the other slots.
proc afra_runner::submit {owner name dir expected callback} {
    variable queue
    variable in_callback
    set job [dict create owner $owner name $name dir $dir expected $expected callback $callback]
    if {$in_callback} {
        set queue [linsert $queue 0 $job]
    } else {
        lappend queue $job
    }
    launch
}

proc afra_runner::launch {} {
    variable queue
    variable running
    variable limit
    while {$running < $limit && [llength $queue]} {
        set job [lindex $queue 0]
        set queue [lrange $queue 1 end]
        # The shell stays until ngspice ends, so the pipe closes only then
        # and closing it never blocks the other runs.  The kit's .spiceinit
        # finds its models through PDK, so the run names the kit whatever
        # the caller's PDK says.
        set command {cd "$1" && ngspice -b deck.sp >deck.log 2>&1}
        set chan [open |[list env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 sh -c $command sh [dict get $job dir]] r]
        fconfigure $chan -blocking 0
        dict set job started [clock milliseconds]
        fileevent $chan readable [list afra_runner::finished $chan $job]
        incr running
    }
}

proc afra_runner::finished {chan job} {
    variable running
    variable queue
    variable failures
    read $chan
    if {![eof $chan]} return
    fconfigure $chan -blocking 1
    set code [catch {close $chan}]
    incr running -1
    set name "[dict get $job owner] [dict get $job name]"
    set log [file join [dict get $job dir] deck.log]
    if {$code} {
        lappend failures "$name: ngspice stopped with an error; see $log"
    } elseif {[catch {afra_deck::read_values $log [dict get $job expected]} values]} {
        lappend failures "$name: $values"
    } elseif {[catch {
        set afra_runner::in_callback 1
        interp eval [dict get $job owner] [list {*}[dict get $job callback] $values]
    } message]} {
        set afra_runner::in_callback 0
        lappend failures "$name: $message"
    } else {
        set afra_runner::in_callback 0
        puts [format "  %-32s %6.1f s" $name [expr {([clock milliseconds] - [dict get $job started]) / 1000.0}]]
    }
    launch
    if {!$running && ![llength $queue]} {
        set afra_runner::all_done 1
    }
}

proc afra_runner::wait {} {
    variable running
    variable queue
    if {$running || [llength $queue]} {
        vwait afra_runner::all_done
    }
}
