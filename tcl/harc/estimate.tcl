namespace eval ::harc::estimate {
    # bench over hand estimate, inclusive bounds
    variable band {0.75 1.33}
}

# devices of the keeper fight

# Finds the two series stacks between the storage node and the supplies
# (devices gated by inputs) and the keeper devices (gated by the complement,
# one diffusion on the storage node). Each stack must be one chain.
proc ::harc::estimate::fight {cell} {
    set name [dict get $cell name]
    lassign [dict get $cell storage] node complement
    set inputs {}
    dict for {port kind} [dict get $cell ports] {
        if {$kind eq "input"} {
            lappend inputs $port
        }
    }

    set keepers {}
    set stacks {nmos {} pmos {}}
    dict for {device item} [dict get $cell devices] {
        set type [dict get $item type]
        set ends [list [dict get $item drain] [dict get $item source]]
        if {[dict get $item gate] eq $complement && $node in $ends} {
            if {[dict exists $keepers $type]} {
                error "estimate: $name has two keeper $type devices"
            }
            dict set keepers $type $device
        } elseif {[dict get $item gate] in $inputs} {
            dict lappend stacks $type $device
        }
    }

    set result [dict create]
    foreach {type supply side} {pmos power pullup nmos ground pulldown} {
        if {![dict exists $keepers $type]} {
            error "estimate: $name has no keeper $type from $complement to $node"
        }
        dict set result keeper_$type [dict get $keepers $type]
        dict set result $side [chain $cell [dict get $stacks $type] $node \
            [::harc::describe::supply $cell $supply]]
    }
    return $result
}

proc ::harc::estimate::chain {cell devices from to} {
    set name [dict get $cell name]
    if {![llength $devices]} {
        error "estimate: $name has no stack from $from to $to"
    }
    set order {}
    set net $from
    set left $devices
    while {$net ne $to} {
        set next {}
        foreach device $left {
            set item [dict get $cell devices $device]
            if {[dict get $item drain] eq $net} {
                set next [list $device [dict get $item source]]
                break
            }
            if {[dict get $item source] eq $net} {
                set next [list $device [dict get $item drain]]
                break
            }
        }
        if {![llength $next]} {
            error "estimate: the stack of $name from $from to $to is broken at $net"
        }
        lassign $next device net
        lappend order $device
        set left [lsearch -all -inline -not -exact $left $device]
    }
    if {[llength $left]} {
        error "estimate: $name has stack devices off the chain from $from to $to: [join $left {, }]"
    }
    return $order
}

# saturation currents

# One kit device of each size alone, with |Vgs| = |Vds| = vdd.
proc ::harc::estimate::deck {cell devices process vdd temp} {
    set lines [list "[dict get $cell name] single-device saturation currents" \
        [::harc::spice::models $process] \
        ".temp $temp" \
        ".param vdd=$vdd" \
        "Vdd vdd 0 {vdd}"]
    set prints {}
    foreach device $devices {
        set item [dict get $cell devices $device]
        set size "w=[dict get $item w]u l=[dict get $item l]u"
        if {[dict get $item type] eq "nmos"} {
            lappend lines "V$device d$device 0 {vdd}" \
                "X$device d$device d$device 0 0 [dict get $item model] $size"
            lappend prints "let idsat_$device = -i(V$device)"
        } else {
            lappend lines "V$device d$device 0 0" \
                "X$device d$device d$device vdd vdd [dict get $item model] $size"
            lappend prints "let idsat_$device = i(V$device)"
        }
    }
    lappend lines .control op {*}$prints
    lappend lines "print [lmap device $devices {string cat idsat_ $device}]" .endc .end
    return [join $lines \n]\n
}

# Hand estimate of both keeper ratios. Series devices add like resistors at
# their saturation currents, so a stack of two equal devices gives half the
# current of one, and the keeper is taken at its own saturation current.
proc ::harc::estimate::ratio {cell process vdd temp {dir ""}} {
    set roles [fight $cell]
    set devices [concat [dict get $roles pullup] [dict get $roles pulldown] \
        [dict get $roles keeper_pmos] [dict get $roles keeper_nmos]]

    if {$dir eq ""} {
        set dir [file join $::harc::spice::root build estimate [dict get $cell name]-$process]
    }
    file mkdir $dir
    set path [file join $dir saturation.cir]
    set channel [open $path w]
    puts -nonewline $channel [deck $cell $devices $process $vdd $temp]
    close $channel
    set measures [::harc::spice::run $path -dir $dir \
        -require [lmap device $devices {string cat idsat_ $device}]]

    set current [dict create]
    foreach device $devices {
        set value [dict get $measures [string tolower idsat_$device]]
        if {$value <= 0} {
            error "estimate: $device has a saturation current of $value A, expected a positive one"
        }
        dict set current $device $value
    }

    set result [dict create]
    foreach {side keeper} {pullup keeper_nmos pulldown keeper_pmos} {
        set conductance 0.0
        foreach device [dict get $roles $side] {
            set conductance [expr {$conductance + 1.0 / [dict get $current $device]}]
        }
        set stack [expr {1.0 / $conductance}]
        dict set result ${side}_stack $stack
        dict set result $keeper [dict get $current [dict get $roles $keeper]]
        dict set result ratio_$side [expr {$stack / [dict get $current [dict get $roles $keeper]]}]
    }
    dict set result ratio [expr {min([dict get $result ratio_pullup], [dict get $result ratio_pulldown])}]
    return $result
}

# comparison with the bench

proc ::harc::estimate::agrees {bench hand} {
    variable band
    lassign $band low high
    foreach {what value} [list bench $bench "hand estimate" $hand] {
        if {![::harc::spice::isNumber $value] || $value <= 0} {
            error "estimate: the $what ratio '$value' is not a positive number"
        }
    }
    set factor [expr {$bench / $hand}]
    if {$factor < $low || $factor > $high} {
        error "estimate: the bench ratio $bench is [format %.3g $factor] times the hand\
            estimate $hand, outside $low to $high"
    }
    return $factor
}
