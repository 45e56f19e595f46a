set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {util describe spice pool kit liberty budget glitch hardening} {
    source [file join $root tcl harc $part.tcl]
}

set usage "usage: tclsh scripts/glitch.tcl ?-corner NAME ...? ?-baseline | -update | -check FILE? ?-note TEXT? ?-out FILE? CELL ..."
set names {}
set corners {}
set mode staircase
set reference ""
set note ""
set out [file join $root build hardening glitch.txt]
for {set at 0} {$at < [llength $argv]} {incr at} {
    set word [lindex $argv $at]
    switch -- $word {
        -corner {lappend corners [lindex $argv [incr at]]}
        -baseline - -update - -check {
            if {$mode ne "staircase"} {
                puts stderr "glitch: $word and -$mode exclude each other\n$usage"
                exit 2
            }
            set mode [string range $word 1 end]
            if {$word eq "-check"} {
                set reference [file normalize [lindex $argv [incr at]]]
            }
        }
        -note {set note [lindex $argv [incr at]]}
        -out {set out [file normalize [lindex $argv [incr at]]]}
        default {
            if {[string match -* $word]} {
                puts stderr "glitch: unknown option $word\n$usage"
                exit 2
            }
            lappend names $word
        }
    }
}
if {![llength $names] || ![llength $corners] || ($mode eq "check" && $reference eq "")} {
    puts stderr $usage
    exit 2
}

# committed studies of the named cells and corners, by cell, corner, state and input
proc committed {path names corners} {
    set found [dict create]
    foreach record [::harc::hardening::read $path study] {
        if {[dict get $record cell] ni $names || [dict get $record corner] ni $corners} {
            continue
        }
        set key [list [dict get $record cell] [dict get $record corner] [dict get $record label] [dict get $record input]]
        if {[dict exists $found $key]} {
            error "glitch: $path holds two studies of [join $key]"
        }
        dict set found $key $record
    }
    return $found
}

if {[catch {
    foreach corner $corners {
        ::harc::glitch::corner $corner
    }
    if {$mode eq "baseline"} {
        source [file join $root scripts baseline.tcl]
    }
    set reported [expr {$mode eq "check" ? [committed $reference $names $corners] : {}}]

    # one task for each glitch of each cell at each corner
    set tasks {}
    set folder [file join $root build hardening glitch-run]
    file delete -force $folder
    file mkdir $folder
    foreach name $names {
        set path [file join $root cells $name.tcl]
        set cell [::harc::describe::load $path]
        if {$mode eq "baseline"} {
            set cell [::harc::baseline::describe $name $cell]
            dict set cell storage [lmap net [dict get $cell storage] {
                expr {$net eq "X" ? "hold" : $net}
            }]
            set netlist [file join $folder [dict get $cell name].spice]
            ::harc::write $netlist [::harc::baseline::subcircuit $name]
        } else {
            set netlist [file join $root build extracted $name.spice]
            if {![file readable $netlist]} {
                error "glitch: $netlist is missing; make it with signoff extract signoff/harc.toml $name"
            }
        }
        set plans [::harc::glitch::plan $cell]
        foreach corner $corners {
            set index 0
            foreach plan $plans {
                set options [list -cell $cell]
                switch -- $mode {
                    baseline {lappend options -method bisection -search 1}
                    update {lappend options -search 1}
                    check {
                        set key [list $name $corner [dict get $plan label] [dict get $plan input]]
                        if {![dict exists $reported $key]} {
                            error "glitch: $reference has no study of $name state [dict get $plan label]\
                                input [dict get $plan input] at $corner; run make hardening-update"
                        }
                        lappend options -width [dict get $reported $key critical_width]
                        dict unset reported $key
                    }
                }
                lappend tasks [dict create \
                    call [list ::harc::glitch::study $path $netlist $corner $index {*}$options] \
                    source [list [file join $root tcl harc glitch.tcl]]]
                incr index
            }
        }
    }
    if {[dict size $reported]} {
        error "glitch: $reference holds studies that the cells no longer have:\
            [join [lmap key [dict keys $reported] {join $key}] {, }]; run make hardening-update"
    }
    if {$mode eq "check"} {
        set reported [committed $reference $names $corners]
    }

    set started [clock milliseconds]
    set results [::harc::pool::run $tasks $folder]
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]

    # a committed frontier must be walked again exactly
    set problems {}
    foreach result $results {
        if {[dict exists $result problem]} {
            lappend problems [dict get $result problem]
        }
        if {$mode eq "check"} {
            set key [list [dict get $result cell] [dict get $result corner] [dict get $result label] [dict get $result input]]
            set frontier [dict get $reported $key frontier]
            if {[dict get $result frontier] ne $frontier} {
                lappend problems "[dict get $result cell] state [dict get $result label] glitch\
                    [dict get $result direction] on [dict get $result input] at [dict get $result corner]:\
                    the coarse frontier is now {[dict get $result frontier]}, the committed one {$frontier};\
                    run make hardening-update"
            }
        }
    }

    set what [expr {$mode eq "baseline" ? "shipped-gate equivalents" : "cells"}]
    set words [list tclsh scripts/glitch.tcl {*}[join [lmap corner $corners {list -corner $corner}]]]
    switch -- $mode {
        baseline {lappend words -baseline}
        update {lappend words -update}
        check {lappend words -check [::harc::relative $root $reference]}
    }
    if {$out ne [file join $root build hardening glitch.txt]} {
        lappend words -out [::harc::relative $root $out]
    }
    set command "[join $words] [join $names]"
    set title [dict get {
        staircase "coarse frontiers of the cells"
        baseline "glitch studies of the shipped-gate equivalents"
        update "glitch studies of the cells, the committed reference of make hardening-update"
        check "coarse frontiers of the cells and the committed critical widths run either side"
    } $mode]
    set lines [list "# $title, generated by $command[expr {$note eq "" ? "" : " $note"}]; do not edit"]
    set runLines [list "# every run of $command: cell corner state input height_v width_ps upset late_v far_v"]
    foreach result $results {
        lappend lines [list study [dict remove $result record problem]]
        foreach run [dict get $result record] {
            lappend runLines [join [concat [dict get $result cell] [dict get $result corner] \
                [dict get $result label] [dict get $result input] $run]]
        }
    }
    file mkdir [file dirname $out]
    ::harc::write $out "[join $lines \n]\n"
    ::harc::write [file rootname $out]_runs.txt "[join $runLines \n]\n"
    set figures [::harc::pool::figures]
    puts "glitch: [llength $results] studies of the $what, [dict get $figures runs] ngspice runs,\
        [dict get $figures core_seconds] core-seconds, $wall s wall; wrote [::harc::relative $root $out]"
    if {[llength $problems]} {
        puts [join $problems \n]
        error "glitch: [llength $problems] of the committed figures no longer hold"
    }
} message]} {
    puts stderr $message
    exit 1
}
