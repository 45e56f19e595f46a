namespace eval ::harc::drift {
    # the storage node drifts this fraction of VDD away from its held rail
    variable step 0.1

    # measured over estimated drift time, either way round
    variable factor 1.5

    variable stop 30u
    variable maxStep 10n
    variable frequency 1e6
}

# extracted netlist

# Devices and capacitors of one subcircuit, with every net in lower case.
# Any other element or an unreadable line fails, so that no piece of the
# node is left out unseen.
proc ::harc::drift::readNetlist {path name} {
    set circuit [::harc::spice::subcircuit $path $name]
    set devices {}
    set capacitors {}
    foreach card [dict get $circuit cards] {
        lassign $card lineNumber words
        set line [join $words]
        set words [lmap word $words {string tolower $word}]
        switch -glob -- [lindex $words 0] {
            x* {
                lassign $words device drain gate source body model
                set parameters [lrange $words 6 end]
                if {$model eq "" || ![string match sg13_lv_?mos $model]
                        || [lsearch -not -regexp $parameters {^[a-z_]+=\S+$}] >= 0} {
                    error "drift: $path line $lineNumber is not a kit device: $line"
                }
                lappend devices [dict create name $device drain $drain gate $gate \
                    source $source body $body model $model parameters $parameters]
            }
            c* {
                lassign $words capacitor first second value
                if {[llength $words] != 4 || ![::harc::spice::isNumber $value]} {
                    error "drift: $path line $lineNumber is not a capacitor: $line"
                }
                lappend capacitors [list $first $second $value]
            }
            default {
                error "drift: $path line $lineNumber is neither a device nor a capacitor: $line"
            }
        }
    }
    if {![llength $devices]} {
        error "drift: .subckt $name in $path has no devices"
    }
    set ports [lmap port [dict get $circuit ports] {string tolower $port}]
    return [dict create ports $ports devices $devices capacitors $capacitors]
}

# levels of a state

# Every net's level in a vulnerable state, as a fraction of VDD: supplies,
# inputs, the storage node and its complement are set, and each device whose
# gate turns it on carries a level across. A device that joins two levels
# fails here, and a net left open fails where a device on the node needs it.
proc ::harc::drift::levels {cell netlist state} {
    set name [dict get $cell name]
    set roles [::harc::benches::roles $cell]
    set level [dict create]
    dict set level [string tolower [::harc::describe::supply $cell power]] 1
    dict set level [string tolower [::harc::describe::supply $cell ground]] 0
    foreach port [dict get $roles inputs] bit [dict get $state vector] {
        dict set level [string tolower $port] $bit
    }
    dict set level [string tolower [dict get $roles node]] [dict get $state node]
    dict set level [string tolower [dict get $roles complement]] [dict get $state complement]

    set changed 1
    while {$changed} {
        set changed 0
        foreach device [conducting $netlist $level] {
            set drain [dict get $device drain]
            set source [dict get $device source]
            set known [lmap net [list $drain $source] {dict exists $level $net}]
            if {$known eq {1 1}} {
                if {[dict get $level $drain] != [dict get $level $source]} {
                    error "drift: $name state [dict get $state name]: [dict get $device name]\
                        joins $drain and $source at different levels"
                }
            } elseif {$known eq {1 0}} {
                dict set level $source [dict get $level $drain]
                set changed 1
            } elseif {$known eq {0 1}} {
                dict set level $drain [dict get $level $source]
                set changed 1
            }
        }
    }
    return $level
}

# devices that the gate levels turn on
proc ::harc::drift::conducting {netlist level} {
    set result {}
    foreach device [dict get $netlist devices] {
        set gate [dict get $device gate]
        if {![dict exists $level $gate]} {
            continue
        }
        set high [expr {[dict get $level $gate] == 1}]
        if {$high == ([dict get $device model] eq "sg13_lv_nmos")} {
            lappend result $device
        }
    }
    return $result
}

# The storage node with the nets that conducting devices join to it (n1 of
# C2_X1 in state 101, through the pmos gated by B), which charge together.
proc ::harc::drift::group {netlist level node} {
    set members [list $node]
    set changed 1
    while {$changed} {
        set changed 0
        foreach device [conducting $netlist $level] {
            set drain [dict get $device drain]
            set source [dict get $device source]
            if {($drain in $members) != ($source in $members)} {
                lappend members [expr {$drain in $members ? $source : $drain}]
                set changed 1
            }
        }
    }
    return $members
}

proc ::harc::drift::findState {cell stateName} {
    foreach state [::harc::benches::vulnerableStates $cell] {
        if {[dict get $state name] eq $stateName} {
            return $state
        }
    }
    error "drift: [dict get $cell name] has no vulnerable state '$stateName'"
}

# hand estimate

# One deck with every device that touches the node group, each alone with
# its own sources at the state's levels and its group terminals on one
# source. The operating point gives each device's current into the group,
# and a small AC signal on that source gives its capacitance to the rest.
proc ::harc::drift::deviceDeck {cell netlist state process vdd temp} {
    variable frequency
    set node [string tolower [dict get [::harc::benches::roles $cell] node]]
    set level [levels $cell $netlist $state]
    set members [group $netlist $level $node]
    variable step
    set start [dict get $state node]
    set end [expr {$start ? 1 - $step : $step}]
    set lines [list "[dict get $cell name] single devices on [string toupper $node] in state\
            [dict get $state name]" [::harc::spice::models $process] ".temp $temp" ".param vdd=$vdd" \
        ".param level=$start"]
    set names {}
    foreach device [dict get $netlist devices] {
        set terminals [list [dict get $device drain] [dict get $device gate] \
            [dict get $device source] [dict get $device body]]
        set touches 0
        foreach net $terminals {
            incr touches [expr {$net in $members}]
        }
        if {!$touches} {
            continue
        }
        set name [dict get $device name]
        set nodes {}
        foreach net $terminals role {d g s b} {
            if {$net in $members} {
                lappend nodes ${name}_node
                continue
            }
            if {![dict exists $level $net]} {
                error "drift: [dict get $cell name] state [dict get $state name]: net $net\
                    of device $name has no level"
            }
            lappend nodes ${name}_$role
            lappend lines "V${name}_$role ${name}_$role 0 {vdd*[dict get $level $net]}"
        }
        lappend lines "V${name}_node ${name}_node 0 dc {vdd*level} ac 1" \
            "X$name [join $nodes] [dict get $device model] [join [dict get $device parameters]]"
        lappend names $name
    }
    if {![llength $names]} {
        error "drift: no device of [dict get $cell name] touches $node"
    }
    lappend lines .control op
    foreach name $names {
        lappend lines "let start_$name = i(V${name}_node)"
    }
    lappend lines "print [lmap name $names {string cat start_ $name}]" "ac lin 1 $frequency $frequency"
    foreach name $names {
        lappend lines "let capacitance_$name = -imag(i(V${name}_node)) / (2 * pi * $frequency)"
    }
    lappend lines "print [lmap name $names {string cat capacitance_ $name}]" \
        "alterparam level=$end" reset op
    foreach name $names {
        lappend lines "let end_$name = i(V${name}_node)"
    }
    lappend lines "print [lmap name $names {string cat end_ $name}]" .endc .end
    return [list [join $lines \n]\n $names $members]
}

proc ::harc::drift::wiring {netlist members} {
    set total 0.0
    foreach capacitor [dict get $netlist capacitors] {
        lassign $capacitor first second value
        if {($first in $members) != ($second in $members)} {
            set total [expr {$total + $value}]
        }
    }
    return $total
}

# Drift time as node capacitance times the step over the leakage into the
# node group. The leakage is taken at both ends of the step and averaged as
# 1/I, and the capacitance at the held level. The wiring capacitance comes
# from the extracted netlist, and every net outside the group is held still.
proc ::harc::drift::estimate {cell netlistPath stateName process vdd temp dir} {
    variable step
    set state [findState $cell $stateName]
    set netlist [readNetlist $netlistPath [dict get $cell name]]
    lassign [deviceDeck $cell $netlist $state $process $vdd $temp] text names members

    file mkdir $dir
    set path [file join $dir devices.cir]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    set required {}
    foreach prefix {start_ end_ capacitance_} {
        lappend required {*}[lmap name $names {string cat $prefix $name}]
    }
    set measures [::harc::spice::run $path -dir $dir -require $required]

    set currents {start 0.0 end 0.0}
    set devices 0.0
    foreach name $names {
        foreach end {start end} {
            dict set currents $end [expr {[dict get $currents $end] + [dict get $measures ${end}_$name]}]
        }
        set capacitance [dict get $measures capacitance_$name]
        if {$capacitance <= 0} {
            error "drift: device $name has a capacitance of $capacitance F on the node"
        }
        set devices [expr {$devices + $capacitance}]
    }
    set wires [wiring $netlist $members]
    set total [expr {$devices + $wires}]

    # a node held high must lose charge, one held low must gain it
    set sign [expr {[dict get $state node] ? -1 : 1}]
    set resistance 0.0
    dict for {end current} $currents {
        set away [expr {$sign * $current}]
        if {$away <= 0} {
            error "drift: at the $end of the step the leakage holds the node of state\
                [dict get $state name] ([format %.3g $current] A into it), so it does not drift"
        }
        set resistance [expr {$resistance + 0.5 / $away}]
    }
    return [dict create nets $members start_current [dict get $currents start] \
        end_current [dict get $currents end] device_capacitance $devices \
        wiring_capacitance $wires capacitance $total \
        time [expr {$total * $step * $vdd * $resistance}]]
}

# measurement

# The cell alone in the state, started by .ic at the held value, and the
# time at which the storage node has moved by the step.
proc ::harc::drift::measureDeck {cell netlistPath state process vdd temp} {
    variable step
    variable stop
    variable maxStep
    set roles [::harc::benches::roles $cell]
    set name [dict get $cell name]
    set instance xcell
    set nets [dict create]
    set lines [list "$name drift of the storage node in state [dict get $state name]" \
        [::harc::spice::models $process] ".temp $temp" ".param vdd=$vdd" \
        ".include $netlistPath" "Vdd vdd 0 {vdd}"]
    foreach port [dict get $roles inputs] bit [dict get $state vector] {
        dict set nets $port [expr {$bit ? "vdd" : "0"}]
    }
    dict for {port kind} [dict get $cell ports] {
        if {$kind eq "output"} {
            dict set nets $port [string tolower $port]
        }
    }
    lappend lines [::harc::benches::instance $cell $instance $nets]
    set node [::harc::benches::netOf $cell $instance [dict get $roles node] $nets]
    set complement [::harc::benches::netOf $cell $instance [dict get $roles complement] $nets]
    lappend lines ".ic v($node)=[expr {[dict get $state node] ? $vdd : 0}]\
        v($complement)=[expr {[dict get $state complement] ? $vdd : 0}]"
    set threshold [expr {[dict get $state node] ? (1 - $step) * $vdd : $step * $vdd}]
    lappend lines ".tran $maxStep $stop 0 $maxStep" \
        ".meas tran drift_time when v($node)=$threshold cross=1" .end
    return [join $lines \n]\n
}

proc ::harc::drift::measure {cell netlistPath stateName process vdd temp dir} {
    set state [findState $cell $stateName]
    if {![file readable $netlistPath]} {
        error "drift: cannot read the extracted netlist $netlistPath"
    }
    file mkdir $dir
    set path [file join $dir drift.cir]
    set channel [open $path w]
    puts -nonewline $channel [measureDeck $cell [file normalize $netlistPath] $state $process $vdd $temp]
    close $channel
    set measures [::harc::spice::run $path -dir $dir -require drift_time]
    return [dict get $measures drift_time]
}

# comparison

proc ::harc::drift::agrees {measured estimated} {
    variable factor
    foreach {what value} [list "measured drift time" $measured "estimated drift time" $estimated] {
        if {![::harc::spice::isNumber $value] || $value <= 0} {
            error "drift: the $what '$value' is not a positive number"
        }
    }
    set ratio [expr {double($measured) / $estimated}]
    if {$ratio > $factor || $ratio < 1.0 / $factor} {
        error "drift: the measured drift time $measured s is [format %.3g $ratio] times\
            the estimate $estimated s, outside a factor of $factor either way"
    }
    return $ratio
}
