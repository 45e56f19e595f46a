set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {util describe spice pool glitch charge} {
    source [file join $root tcl harc $part.tcl]
}

proc usage {} {
    puts stderr "usage: tclsh scripts/charge.tcl ?-update ?-note TEXT?|-check FILE? ?-corner NAME ...?\
        ?-nodes storage|all? ?-out FILE? ?-workers N? ?-baseline? CELL ..."
    exit 2
}

set names {}
set corners {}
set nodes storage
set out ""
set workers ""
set baseline 0
set update 0
set check ""
set note ""
for {set at 0} {$at < [llength $argv]} {incr at} {
    set word [lindex $argv $at]
    switch -- $word {
        -corner {lappend corners [lindex $argv [incr at]]}
        -nodes {set nodes [lindex $argv [incr at]]}
        -out {set out [lindex $argv [incr at]]}
        -workers {set workers [lindex $argv [incr at]]}
        -baseline {set baseline 1}
        -update {set update 1}
        -check {
            set check [lindex $argv [incr at]]
            if {$check eq ""} {
                usage
            }
        }
        -note {set note [lindex $argv [incr at]]}
        default {
            if {[string index $word 0] eq "-"} {
                usage
            }
            lappend names $word
        }
    }
}
if {![llength $names] || $nodes ni {storage all} || ($workers ne "" && ![string is digit -strict $workers])
        || ($update && $check ne "") || ($note ne "" && !$update)} {
    usage
}
if {$out eq ""} {
    if {$check ne ""} {
        set out [expr {$baseline ? "build/hardening/baseline/charge_check.txt" : "build/hardening/charge_check.txt"}]
    } elseif {$update} {
        set out [expr {$baseline ? "views/baseline/charge.txt" : "views/hardening/charge.txt"}]
    } else {
        set out [expr {$baseline ? "views/baseline/charge.txt" : "build/hardening/charge.txt"}]
    }
}

# the loop node hold plays the part of X
proc baselineCell {name} {
    global root
    set cell [::harc::baseline::describe $name [::harc::describe::load [file join $root cells $name.tcl]]]
    set output [lindex [dict get $cell nextstate] 0]
    dict set cell storage [lmap net [dict get $cell storage] {expr {$net eq $output ? $net : "hold"}}]
    set netlist [file join $root build baseline charge ${name}_BASE.spice]
    ::harc::write $netlist [::harc::baseline::subcircuit $name]
    return [list $cell $netlist]
}

proc runPool {tasks} {
    global root workers
    if {$workers eq ""} {
        set workers [::harc::pool::workers]
    }
    set folder [file join $root build charge run-[pid]]
    file delete -force $folder
    return [::harc::pool::run $tasks $folder $workers]
}

proc figure {record} {
    dict with record {}
    switch -- $verdict {
        upset {return "$low_fc to $charge_fc fC"}
        out_of_range {return "$low_fc fC held, $ceiling_fc fC out of range"}
        none_to_cap {return "held at $low_fc fC"}
    }
    return $verdict
}

if {[catch {
    if {![llength $corners]} {
        set corners [dict keys [::harc::glitch::corners]]
    }
    foreach corner $corners {
        ::harc::glitch::corner $corner
    }
    if {$baseline} {
        source [file join $root scripts baseline.tcl]
    }

    # one study for each cell, corner, state and node
    set planned {}
    set studied {}
    foreach name $names {
        if {$baseline} {
            lassign [baselineCell $name] cell netlist
        } else {
            set cell [::harc::describe::load [file join $root cells $name.tcl]]
            set netlist [file join $root build extracted $name.spice]
            if {![file readable $netlist]} {
                error "charge: $netlist is missing; make it with signoff extract signoff/harc.toml $name"
            }
        }
        set struck [::harc::charge::targets $cell $netlist $nodes]
        lappend studied [dict get $cell name]
        foreach corner $corners {
            foreach state [::harc::describe::vulnerable $cell] {
                foreach node $struck {
                    lappend planned [dict create cell [dict get $cell name] corner $corner \
                        label [::harc::describe::label $cell $state] node [::harc::charge::spelling $cell $node] \
                        state $state net $node description $cell netlist $netlist]
                }
            }
        }
    }
    set charge [file join $root tcl harc charge.tcl]
    set started [clock milliseconds]

    if {$check ne ""} {

        # committed records of the named cells and corners
        set committed {}
        foreach record [::harc::charge::readRecords [file join $root $check]] {
            if {[dict get $record cell] in $studied && [dict get $record corner] in $corners} {
                lappend committed $record
            }
        }
        set mismatches [::harc::charge::unmatched $committed $planned]
        if {[llength $mismatches]} {
            error [join $mismatches \n]
        }
        set byKey [dict create]
        foreach record $committed {
            ::harc::charge::trials $record
            dict set byKey [string tolower [lmap part {cell corner label node} {dict get $record $part}]] $record
        }

        set tasks {}
        set records {}
        foreach study $planned {
            set record [dict get $byKey [string tolower [lmap part {cell corner label node} {dict get $study $part}]]]
            lappend records $record
            dict with study {
                lappend tasks [dict create call [list ::harc::charge::attempt $description $netlist $corner $state \
                    $net $record] source [list $charge]]
            }
        }
        set results [runPool $tasks]
        set wall [expr {([clock milliseconds] - $started) / 1000.0}]

        set lines [list "# committed critical charges run again at both ends of their brackets, generated by\
            tclsh scripts/charge.tcl [join $argv]; do not edit"]
        set counts [dict create proved 0 broken 0 failed 0]
        foreach record $records result $results {
            set status [dict get $result status]
            dict incr counts $status
            set proof [dict merge $record [dict create status $status proof_runs [dict get $result runs]]]
            if {$status eq "failed"} {
                dict set proof message [dict get $result message]
                puts stderr "failed: [::harc::charge::naming $record]: [dict get $result message]"
            } else {
                dict set proof sign_now [dict get $result sign]
                dict set proof trials [dict get $result trials]
                dict set proof problems [dict get $result problems]
                foreach problem [dict get $result problems] {
                    puts $problem
                }
            }
            lappend lines [list charge $proof]
            puts [format "%-10s %-16s %-5s %-6s %-14s %-36s %s" [dict get $record cell] [dict get $record corner] \
                [dict get $record label] [dict get $record node] [dict get $record verdict] [figure $record] $status]
        }
        ::harc::write [file join $root $out] "[join $lines \n]\n"
        puts "wrote $out"

        set figures [::harc::pool::figures]
        puts "charge: [llength $records] committed figures, [dict get $counts proved] proved,\
            [dict get $counts broken] broken, [dict get $counts failed] failed, [dict get $figures runs] ngspice runs,\
            [dict get $figures core_seconds] core-seconds, [format %.1f $wall] s on $workers workers"
        if {[dict get $counts broken] || [dict get $counts failed]} {
            exit 1
        }
        exit 0
    }

    # Storage nodes of extracted cells start from their capacitance. The
    # shipped-gate netlist has no extracted capacitors, so it and every
    # other node keep the search from the floor.
    set start [expr {$update && !$baseline && $nodes eq "storage" ? "capacitance" : "floor"}]
    set tasks {}
    foreach study $planned {
        dict with study {
            lappend tasks [dict create call [list ::harc::charge::study $description $netlist $corner $state $net \
                -start $start] source [list $charge]]
        }
    }
    set results [runPool $tasks]
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]

    # the note goes ahead of "do not edit", where the report's reader ends the generator
    if {$update} {
        set command $argv
        set at [lsearch -exact $command -note]
        if {$at >= 0} {
            set command [lreplace $command $at $at+1]
        }
        set header "# critical charges, the committed reference of make hardening-update, generated by\
            tclsh scripts/charge.tcl [join $command][expr {$note eq "" ? "" : " $note"}]; do not edit"
    } else {
        set header "# generated by tclsh scripts/charge.tcl [join $argv]; do not edit"
    }
    set lines [list $header]
    set failed 0
    foreach result $results {
        lappend lines [::harc::charge::line $result]
        puts [::harc::charge::summary $result]
        if {[dict get $result verdict] eq "failed"} {
            incr failed
            puts stderr "failed: [dict get $result cell] [dict get $result corner] state [dict get $result label]\
                node [dict get $result node]: [dict get $result message]"
        }
    }
    ::harc::write [file join $root $out] "[join $lines \n]\n"
    puts "wrote $out"

    set figures [::harc::pool::figures]
    puts "charge: [llength $results] searches, $failed failed, [dict get $figures runs] ngspice runs,\
        [dict get $figures core_seconds] core-seconds, [format %.1f $wall] s on $workers workers"
    if {$failed} {
        exit 1
    }
} message]} {
    puts stderr $::errorInfo
    exit 1
}
