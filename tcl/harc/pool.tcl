namespace eval ::harc::pool {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable mostWorkers 8

    # ngspice runs and core-seconds since the process started, and of
    # each task of the last call
    variable runs 0
    variable busy 0.0
    variable spent {}
}

proc ::harc::pool::workers {} {
    variable mostWorkers
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        set count 1
    }
    return [expr {min($count, $mostWorkers)}]
}

# Each task is a dict with deck, runs and require (batched, with alterparam
# and reset), deck and require alone (one run), or call and source (a
# command run after sourcing the files, given -dir and returning a dict
# that counts its ngspice runs in runs). Tasks go to a bounded pool of
# child tclsh processes, each with its own run folder and one ngspice
# process at a time. The result holds, for each task, the call's result,
# the measures of its one run, or the item of each batched run as
# ::harc::spice::batch gives it, failed runs included, for the caller to
# judge. A task that stops fails the whole call.
proc ::harc::pool::run {tasks folder {count ""}} {
    variable root
    variable runs
    variable busy
    variable spent
    if {$count eq ""} {
        set count [workers]
    }
    ::harc::spice::checkEnvironment
    set state [namespace current]::poolState
    upvar #0 $state pool
    array unset pool
    array set pool [list next 0 running 0 done 0 failures {} freed {} event 0]
    set results [lrepeat [llength $tasks] {}]
    set free {}
    for {set slot 1} {$slot <= $count} {incr slot} {
        lappend free $slot
    }

    set spice [file join $root tcl harc spice.tcl]
    while {$pool(done) < [llength $tasks]} {
        while {$pool(next) < [llength $tasks] && [llength $free] && ![llength $pool(failures)]} {
            set free [lassign $free slot]
            set index $pool(next)
            incr pool(next)
            set task [lindex $tasks $index]
            set dir [file join $folder worker-$slot]
            set script [list source $spice]
            if {[dict exists $task call]} {
                foreach part [dict get $task source] {
                    append script \n [list source $part]
                }
                append script \n [list set work [concat [dict get $task call] [list -dir $dir]]]
            } elseif {[dict exists $task runs]} {
                append script \n [list set work [list ::harc::spice::batch [dict get $task deck] \
                    [dict get $task runs] -dir $dir -require [dict get $task require]]]
            } else {
                append script \n [list set work [list ::harc::spice::run [dict get $task deck] \
                    -dir $dir -require [dict get $task require]]]
            }
            append script \n {
                set started [clock milliseconds]
                if {[catch $work result]} {
                    puts [list failed $result]
                    exit 1
                }
                puts [list done [expr {[clock milliseconds] - $started}] $result]
            }
            set channel [open |[list [info nameofexecutable] << $script 2>@1] r]
            set pool(output,$channel) ""
            fconfigure $channel -blocking 0
            fileevent $channel readable [list [namespace current]::collect $channel $index $slot]
            incr pool(running)
        }
        if {$pool(running) == 0} break
        vwait ${state}(event)
        foreach slot $pool(freed) {
            lappend free $slot
        }
        set pool(freed) {}
    }

    if {[llength $pool(failures)]} {
        set message "pool: [llength $pool(failures)] ngspice tasks failed:\n[join [lrange $pool(failures) 0 5] \n]"
        array unset pool
        error $message
    }
    set spent {}
    for {set index 0} {$index < [llength $tasks]} {incr index} {
        lassign $pool(result,$index) elapsed outcome
        set seconds [expr {$elapsed / 1000.0}]
        set busy [expr {$busy + $seconds}]
        set task [lindex $tasks $index]
        if {[dict exists $task call]} {
            set count [dict get $outcome runs]
            lset results $index $outcome
        } elseif {[dict exists $task runs]} {
            set count [llength [dict get $task runs]]
            lset results $index $outcome
        } else {
            set count 1
            lset results $index [list $outcome]
        }
        incr runs $count
        lappend spent [list $count $seconds]
    }
    array unset pool
    return $results
}

proc ::harc::pool::collect {channel index slot} {
    upvar #0 [namespace current]::poolState pool
    append pool(output,$channel) [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set failed [catch {close $channel} message]
    set text [string trim $pool(output,$channel)]
    unset pool(output,$channel)
    if {!$failed && [string is list $text] && [llength $text] == 3 && [lindex $text 0] eq "done"} {
        set pool(result,$index) [lrange $text 1 2]
    } else {
        lappend pool(failures) "task $index: $text"
    }
    incr pool(running) -1
    incr pool(done)
    lappend pool(freed) $slot
    set pool(event) 1
}

proc ::harc::pool::figures {} {
    variable runs
    variable busy
    return [dict create runs $runs core_seconds [format %.1f $busy]]
}
