namespace eval ::harc::benches {
    namespace import ::harc::describe::inputs
    variable holdTime 30u
    variable holdStep 10n
}

# cell roles

# The storage node follows the output either directly (C2N_X1 stores on QN)
# or through the output inverter (X of a Martin cell). An output named with
# a trailing N carries the complement of the C-element value, which is the
# value that names a state.
proc ::harc::benches::roles {cell} {
    set name [dict get $cell name]
    if {[llength [dict get $cell nextstate]] != 2} {
        error "benches: $name has no next-state function"
    }
    lassign [dict get $cell nextstate] output
    if {![dict exists $cell ports $output] || [dict get $cell ports $output] ne "output"} {
        error "benches: $name: the next state names '$output', which is not an output port"
    }
    lassign [dict get $cell storage] node complement
    if {$node eq $output} {
        set inverted 0
    } elseif {$complement eq $output} {
        set inverted 1
    } else {
        error "benches: $name: neither the storage node $node nor its complement\
            $complement is the output $output"
    }
    set inputs [inputs $cell]
    if {![llength $inputs]} {
        error "benches: $name has no input port"
    }
    return [dict create output $output node $node complement $complement \
        node_inverted $inverted output_inverted [string match *N $output] inputs $inputs]
}

# Sorts the input vectors, all ones first, by the next-state function:
# forcing vectors set the output whatever it holds, holding vectors keep
# it. A vector that inverts the output would oscillate and is refused.
proc ::harc::benches::classify {cell} {
    set roles [roles $cell]
    set forcing {}
    set holding {}
    foreach vector [lreverse [::harc::describe::vectors [llength [dict get $roles inputs]]]] {
        set low [::harc::describe::following $cell $vector 0]
        set high [::harc::describe::following $cell $vector 1]
        if {$low == $high} {
            lappend forcing [list $vector $low]
        } elseif {$low == 0} {
            lappend holding $vector
        } else {
            error "benches: [dict get $cell name]: the input vector [join $vector {}]\
                inverts the output"
        }
    }
    if {![llength $holding]} {
        error "benches: [dict get $cell name] holds its output at no input vector"
    }
    return [dict create forcing $forcing holding $holding]
}

# storage node and complement levels for an output value
proc ::harc::benches::levels {roles output} {
    set node [expr {[dict get $roles node_inverted] ? !$output : $output}]
    return [list $node [expr {!$node}]]
}

proc ::harc::benches::stateName {roles vector output} {
    set stored [expr {[dict get $roles output_inverted] ? !$output : $output}]
    return [join $vector {}]$stored
}

# The nearest holding vector. Of equally near ones, the one that keeps the
# most leading inputs is taken, so that C2_X1 switches B in both instances.
proc ::harc::benches::nearestHolding {vector holding} {
    set best ""
    set rank ""
    foreach candidate $holding {
        set count 0
        set first ""
        set index 0
        foreach a $vector b $candidate {
            if {$a != $b} {
                incr count
                if {$first eq ""} {
                    set first $index
                }
            }
            incr index
        }
        if {$rank eq "" || $count < [lindex $rank 0]
                || ($count == [lindex $rank 0] && $first > [lindex $rank 1])} {
            set best $candidate
            set rank [list $count $first]
        }
    }
    return $best
}

proc ::harc::benches::forcedStates {cell} {
    set roles [roles $cell]
    set classes [classify $cell]
    set result {}
    foreach entry [dict get $classes forcing] {
        lassign $entry vector output
        lassign [levels $roles $output] node
        lappend result [dict create vector $vector output $output node $node \
            holding [nearestHolding $vector [dict get $classes holding]]]
    }
    foreach side {0 1} {
        set found 0
        foreach state $result {
            incr found [expr {[dict get $state node] == $side}]
        }
        if {!$found} {
            error "benches: [dict get $cell name]: no input vector drives\
                [dict get $roles node] [expr {$side ? "up" : "down"}]"
        }
    }
    return $result
}

proc ::harc::benches::vulnerableStates {cell} {
    set roles [roles $cell]
    set holding [dict get [classify $cell] holding]
    set result {}
    foreach held {0 1} {
        foreach vector $holding {
            lassign [levels $roles $held] node complement
            lappend result [dict create name [stateName $roles $vector $held] \
                vector $vector output $held node $node complement $complement]
        }
    }
    return $result
}

# deck text

proc ::harc::benches::rail {value} {
    return [expr {$value ? "{vdd}" : "0"}]
}

# a port net of an instance, or the instance's own node for an internal net
proc ::harc::benches::netOf {cell instance net nets} {
    if {[dict exists $cell ports $net]} {
        return [dict get $nets $net]
    }
    return [string tolower $instance.$net]
}

proc ::harc::benches::instance {cell name nets} {
    set line $name
    dict for {port kind} [dict get $cell ports] {
        switch -- $kind {
            power {append line " vdd"}
            ground {append line " 0"}
            default {append line " [dict get $nets $port]"}
        }
    }
    return "$line [dict get $cell name]"
}

proc ::harc::benches::nested {function names} {
    set text [lindex $names 0]
    foreach name [lrange $names 1 end] {
        set text "$function\($text, $name)"
    }
    return $text
}

proc ::harc::benches::header {cell title command} {
    set name [dict get $cell name]
    set source [file normalize [dict get $cell source]]
    set root [file normalize $::harc::root]/
    if {[string first $root $source] == 0} {
        set source [string range $source [string length $root] end]
    }
    return [list "$name $title" "* generated from $source by $command; do not edit"]
}

proc ::harc::benches::keeperRatio {cell command} {
    set roles [roles $cell]
    set node [dict get $roles node]
    set complement [dict get $roles complement]
    set lines [header $cell "keeper ratio, stack on-current over the opposing keeper current" $command]
    lappend lines \
        "* Each forcing input vector has its own instance, so that one mismatch sample" \
        "* holds for both of its operating points. $node is held at vdd/2 and $complement at" \
        "* the rail that turns the opposing keeper device on. The first operating" \
        "* point is taken at the forcing vector, the second at a holding vector," \
        "* where the source on $node carries the keeper current alone." \
        ".param vdd=1.2" ".param vhalf={vdd/2}" ".param hold=0" "" "Vdd vdd 0 {vdd}"

    set first {}
    set second {}
    set sides {0 {} 1 {}}
    set prints {}
    foreach state [forcedStates $cell] {
        set vector [dict get $state vector]
        set holding [dict get $state holding]
        set code [join $vector {}]
        set name x$code
        set target [dict get $state node]
        set keeper [expr {$target ? "nmos" : "pmos"}]
        lappend lines "" "* [join [dict get $roles inputs]] = $vector drives $node\
            [expr {$target ? "up" : "down"}] against the keeper $keeper\
            ($complement = $target), holding at $holding"

        set nets [dict create]
        foreach port [dict get $roles inputs] forced $vector held $holding {
            set net [string tolower ${port}_$code]
            dict set nets $port $net
            if {$forced == $held} {
                set value [rail $forced]
            } elseif {$forced} {
                set value "{vdd*(1-hold)}"
            } else {
                set value "{vdd*hold}"
            }
            lappend lines "V[string tolower $port]_$code $net 0 $value"
        }
        dict for {port kind} [dict get $cell ports] {
            if {$kind eq "output"} {
                dict set nets $port [string tolower ${port}_$code]
            }
        }
        set complementNet [netOf $cell $name $complement $nets]
        set nodeNet [netOf $cell $name $node $nets]
        set source V[string tolower $node]_$code
        lappend lines "V[string tolower $complement]_$code $complementNet 0 [rail $target]" \
            "$source $nodeNet 0 {vhalf}" [instance $cell $name $nets]

        # current into the node is positive in the source when the node is pulled down
        set into [expr {$target ? "" : "-"}]
        set out [expr {$target ? "-" : ""}]
        lappend first "let net_$code = ${into}i($source)"
        lappend second "let keeper_$code = ${out}i($source)" \
            "let stack_$code = op1.net_$code + keeper_$code" \
            "let ratio_$code = stack_$code / keeper_$code"
        lappend prints keeper_$code stack_$code ratio_$code
        dict lappend sides $target ratio_$code
    }

    lappend lines "" .control op {*}$first "alterparam hold=1" reset op {*}$second
    foreach {side names} $sides {
        set label [expr {$side ? "ratio_pullup" : "ratio_pulldown"}]
        lappend lines "let $label = [nested min $names]"
    }
    lappend lines "let ratio = min(ratio_pulldown, ratio_pullup)" \
        "print [join $prints] ratio_pulldown ratio_pullup ratio" .endc .end
    return [join $lines \n]\n
}

# One instance for each vulnerable state, started at its held value by
# .nodeset (kind dc) or .ic (kind hold).
proc ::harc::benches::retention {cell kind command} {
    variable holdTime
    variable holdStep
    set roles [roles $cell]
    set node [dict get $roles node]
    set complement [dict get $roles complement]
    set output [dict get $roles output]
    set label [join [concat [dict get $roles inputs] stored]]
    if {$kind eq "dc"} {
        set lines [header $cell "retention, DC operating point in every vulnerable state" $command]
        lappend lines "* each copy holds one state, named $label; .nodeset starts $node and" \
            "* $complement at the held value, and $output must settle within 10 % of its rail"
        set start .nodeset
    } elseif {$kind eq "hold"} {
        set lines [header $cell "retention, [string map {u " us"} $holdTime] hold in every vulnerable state" $command]
        lappend lines "* each copy holds one state, named $label; the operating point is taken" \
            "* with $node and $complement clamped at the held value by .ic (no uic), and" \
            "* $output must then stay within 10 % of its rail for the whole hold"
        set start .ic
    } else {
        error "benches: retention kind '$kind' is not dc or hold"
    }
    lappend lines ".param vdd=1.2" "" "Vdd vdd 0 {vdd}"

    set held {}
    set states [vulnerableStates $cell]
    foreach value {0 1} {
        set group {}
        foreach state $states {
            if {[dict get $state output] == $value} {
                lappend group $state
            }
        }
        if {![llength $group]} {
            continue
        }
        lappend lines "" "* $output held at $value"
        set starts {}
        foreach state $group {
            set name [dict get $state name]
            set nets [dict create]
            foreach port [dict get $roles inputs] bit [dict get $state vector] {
                dict set nets $port [expr {$bit ? "vdd" : "0"}]
            }
            dict for {port type} [dict get $cell ports] {
                if {$type eq "output"} {
                    dict set nets $port [string tolower $port]$name
                }
            }
            lappend lines [instance $cell x$name $nets]
            lappend starts "$start v([netOf $cell x$name $node $nets])=[rail [dict get $state node]]\
                v([netOf $cell x$name $complement $nets])=[rail [dict get $state complement]]"
            lappend held [list $name [dict get $nets $output] $value]
        }
        lappend lines {*}$starts
    }

    lappend lines "" .control
    if {$kind eq "dc"} {
        lappend lines op "let rail = v(vdd)"
    } else {
        lappend lines "tran $holdStep $holdTime" "let rail = v(vdd)\[0\]"
    }
    set names {}
    foreach entry $held {
        lassign $entry name net value
        set level [expr {$kind eq "dc" ? "v($net)" : ($value ? "vecmin(v($net))" : "vecmax(v($net))")}]
        if {$value} {
            lappend lines "let held_$name = 100 * $level / rail"
        } else {
            lappend lines "let held_$name = 100 * (1 - $level / rail)"
        }
        lappend names held_$name
    }
    lappend lines "let held_pct = [nested min $names]" "print [join $names] held_pct" .endc .end
    return [join $lines \n]\n
}

# file names and writing

proc ::harc::benches::names {cell} {
    set name [dict get $cell name]
    set suffix [expr {$name eq "C2_X1" ? "" : "_$name"}]
    return [dict create keeper_ratio keeper_ratio$suffix retention_dc retention_dc$suffix \
        retention_hold retention_hold$suffix]
}

proc ::harc::benches::write {cell directory command} {
    file mkdir $directory
    set texts [dict create \
        keeper_ratio [keeperRatio $cell $command] \
        retention_dc [retention $cell dc $command] \
        retention_hold [retention $cell hold $command]]
    set written {}
    dict for {bench name} [names $cell] {
        set path [file join $directory $name.sp]
        set channel [open $path w]
        puts -nonewline $channel [dict get $texts $bench]
        close $channel
        lappend written $path
    }
    return $written
}
