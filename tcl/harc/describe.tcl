namespace eval ::harc::describe {
    variable kinds {input output power ground}
    variable types {nmos sg13_lv_nmos pmos sg13_lv_pmos}
    namespace export inputs vectors following
}

# a description is a Tcl script run in a safe interpreter that holds
# only the commands below; the result is a dict
proc ::harc::describe::load {path} {
    if {![file readable $path]} {
        error "harc: cell description $path cannot be read"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [parse $text $path]
}

proc ::harc::describe::parse {text {source description}} {
    set interp [interp create -safe]
    set state [dict create name "" about "" ports {} nets {} devices {} \
        order {} storage {} nextstate {} columns {} align {} bare {} \
        flip {} layout "" sites 0 source $source]
    foreach command {cell port net device storage nextstate column align bare flip sites layout} {
        $interp alias $command ::harc::describe::cmd_$command $interp
    }
    $interp eval [list set ::harc_state $state]
    try {
        $interp eval $text
        set state [$interp eval {set ::harc_state}]
    } on error {message} {
        interp delete $interp
        error "harc: $source: $message"
    }
    interp delete $interp
    check $state
    return $state
}

proc ::harc::describe::state {interp} {
    return [$interp eval {set ::harc_state}]
}

proc ::harc::describe::save {interp state} {
    $interp eval [list set ::harc_state $state]
}

proc ::harc::describe::cmd_cell {interp name about} {
    if {![regexp {^[A-Z][A-Z0-9]*_X[0-9]+$} $name]} {
        error "cell name '$name' does not follow NAME_Xn"
    }
    set state [state $interp]
    dict set state name $name
    dict set state about $about
    save $interp $state
}

proc ::harc::describe::cmd_port {interp name kind} {
    variable kinds
    if {$kind ni $kinds} {
        error "port $name: kind '$kind' is not one of $kinds"
    }
    set state [state $interp]
    if {[dict exists $state ports $name]} {
        error "port $name is declared twice"
    }
    dict set state ports $name $kind
    save $interp $state
}

proc ::harc::describe::cmd_net {interp args} {
    set state [state $interp]
    foreach name $args {
        if {$name in [dict get $state nets] || [dict exists $state ports $name]} {
            error "net $name is declared twice"
        }
        dict lappend state nets $name
    }
    save $interp $state
}

proc ::harc::describe::cmd_device {interp name type drain gate source width length} {
    variable types
    if {![dict exists $types $type]} {
        error "device $name: type '$type' is not nmos or pmos"
    }
    foreach value [list $width $length] {
        if {![string is double -strict $value] || $value <= 0} {
            error "device $name: size '$value' is not a positive length in um"
        }
    }
    set state [state $interp]
    if {[dict exists $state devices $name]} {
        error "device $name is declared twice"
    }
    foreach net [list $drain $gate $source] {
        if {![dict exists $state ports $net] && $net ni [dict get $state nets]} {
            error "device $name: net '$net' is neither a port nor a declared net"
        }
    }
    set body [expr {$type eq "pmos" ? [supply $state power] : [supply $state ground]}]
    dict set state devices $name [dict create type $type model [dict get $types $type] \
        drain $drain gate $gate source $source body $body w $width l $length]
    dict lappend state order $name
    save $interp $state
}

proc ::harc::describe::supply {state kind} {
    dict for {port value} [dict get $state ports] {
        if {$value eq $kind} {return $port}
    }
    error "no $kind port is declared before the first device"
}

proc ::harc::describe::cmd_storage {interp node complement} {
    set state [state $interp]
    dict set state storage [list $node $complement]
    save $interp $state
}

proc ::harc::describe::cmd_nextstate {interp output expression} {
    set state [state $interp]
    dict set state nextstate [list $output $expression]
    save $interp $state
}

proc ::harc::describe::cmd_column {interp args} {
    set devices {}
    set space 0.0
    while {[llength $args]} {
        set args [lassign $args word]
        if {$word eq "-space"} {
            set args [lassign $args space]
            if {![string is double -strict $space] || $space < 0} {
                error "column: -space '$space' is not a length in um"
            }
        } else {
            lappend devices $word
        }
    }
    set state [state $interp]
    dict lappend state columns [dict create devices $devices space $space]
    save $interp $state
}

proc ::harc::describe::cmd_align {interp device where} {
    if {$where ni {top bottom centre}} {
        error "align $device: '$where' is not top, bottom or centre"
    }
    set state [state $interp]
    dict set state align $device $where
    save $interp $state
}

proc ::harc::describe::cmd_bare {interp args} {
    set state [state $interp]
    dict lappend state bare {*}$args
    save $interp $state
}

proc ::harc::describe::cmd_flip {interp args} {
    set state [state $interp]
    dict lappend state flip {*}$args
    save $interp $state
}

proc ::harc::describe::cmd_sites {interp count} {
    if {![string is integer -strict $count] || $count < 1} {
        error "sites '$count' is not a positive whole number"
    }
    set state [state $interp]
    dict set state sites $count
    save $interp $state
}

proc ::harc::describe::cmd_layout {interp script} {
    set state [state $interp]
    dict set state layout $script
    save $interp $state
}

proc ::harc::describe::check {state} {
    set source [dict get $state source]
    if {[dict get $state name] eq ""} {
        error "harc: $source: no cell command"
    }
    if {![dict size [dict get $state devices]]} {
        error "harc: $source: no devices"
    }
    foreach kind {input output power ground} {
        set found 0
        dict for {port value} [dict get $state ports] {
            if {$value eq $kind} {set found 1}
        }
        if {!$found} {error "harc: $source: no $kind port"}
    }
    set known [concat [dict keys [dict get $state ports]] [dict get $state nets]]
    foreach net [dict get $state storage] {
        if {$net ni $known} {
            error "harc: $source: storage net '$net' is neither a port nor a declared net"
        }
    }
    if {[llength [dict get $state storage]] != 2} {
        error "harc: $source: storage needs the storage node and its complement"
    }
    set used {}
    foreach column [dict get $state columns] {
        set types {}
        foreach device [dict get $column devices] {
            if {![dict exists $state devices $device]} {
                error "harc: $source: column names unknown device '$device'"
            }
            if {$device in $used} {
                error "harc: $source: device $device is in two columns"
            }
            lappend used $device
            set type [dict get $state devices $device type]
            if {$type in $types} {
                error "harc: $source: column [dict get $column devices] holds two $type devices"
            }
            lappend types $type
        }
    }
    foreach device [dict get $state order] {
        if {$device ni $used} {
            error "harc: $source: device $device is in no column"
        }
    }
    foreach device [concat [dict keys [dict get $state align]] [dict get $state flip]] {
        if {![dict exists $state devices $device]} {
            error "harc: $source: layout names unknown device '$device'"
        }
    }
    foreach entry [dict get $state bare] {
        if {[regexp {^(\w+):(\w+)$} $entry -> device net]} {
            if {![dict exists $state devices $device]} {
                error "harc: $source: bare '$entry' names unknown device '$device'"
            }
            set item [dict get $state devices $device]
            if {$net ni [list [dict get $item drain] [dict get $item source]]} {
                error "harc: $source: bare '$entry': $net is not a diffusion net of $device"
            }
        } elseif {$entry ni [dict get $state nets]} {
            error "harc: $source: bare net '$entry' is not a declared internal net"
        }
    }
}

# input ports in description order
proc ::harc::describe::inputs {cell} {
    set found {}
    dict for {port kind} [dict get $cell ports] {
        if {$kind eq "input"} {
            lappend found $port
        }
    }
    return $found
}

# every vector of count inputs in binary order, the first input leading
proc ::harc::describe::vectors {count} {
    set found {{}}
    for {set index 0} {$index < $count} {incr index} {
        set found [concat {*}[lmap vector $found {list [linsert $vector end 0] [linsert $vector end 1]}]]
    }
    return $found
}

# next output value, 0 or 1, after the inputs take vector (in input order)
# with held stored
proc ::harc::describe::following {cell vector held} {
    set values [dict create [lindex [dict get $cell nextstate] 0] $held]
    foreach pin [inputs $cell] level $vector {
        dict set values $pin $level
    }
    return [expr {[next $cell $values] ? 1 : 0}]
}

# next state as a Tcl expression over 0/1 values of the inputs and Q
proc ::harc::describe::next {state values} {
    lassign [dict get $state nextstate] output expression
    set script $expression
    dict for {name value} $values {
        set script [regsub -all "\\m$name\\M" $script $value]
    }
    if {[regexp {[A-Za-z_]} $script]} {
        error "harc: [dict get $state source]: next state '$expression' names an unknown signal"
    }
    return [expr $script]
}

# vulnerable states

# states {vector held} in which neither stack drives, so that the held
# output value stays only through the keeper; vectors are in input order
proc ::harc::describe::vulnerable {cell} {
    set count [llength [inputs $cell]]
    if {!$count} {
        error "harc: [dict get $cell name] has no input"
    }
    set found {}
    foreach vector [vectors $count] {
        if {[following $cell $vector 0] == 0 && [following $cell $vector 1] == 1} {
            lappend found [list $vector 0] [list $vector 1]
        }
    }
    return $found
}

# inputs whose flip in the state drives the next state to the complement
# of the held value
proc ::harc::describe::glitches {cell state} {
    lassign $state vector held
    set inputs [inputs $cell]
    set found {}
    foreach input $inputs {
        set at [lsearch -exact $inputs $input]
        set flipped [lreplace $vector $at $at [expr {1 - [lindex $vector $at]}]]
        if {[following $cell $flipped $held] != $held} {
            lappend found $input
        }
    }
    return $found
}

# an output is inverted when every input at 1 drives it to 0
proc ::harc::describe::inverted {cell} {
    set ones [lrepeat [llength [inputs $cell]] 1]
    if {[following $cell $ones 0] != [following $cell $ones 1]} {
        error "harc: [dict get $cell name] holds its output with every input at 1"
    }
    return [expr {[following $cell $ones 0] == 0}]
}

# stored C-element value of a state, the complement of the output's for
# an inverted output
proc ::harc::describe::stored {cell state} {
    return [expr {[lindex $state 1] ^ [inverted $cell]}]
}

# A state is named by its inputs and the stored value (100 is A = 1, B = 0,
# 0 stored). Inputs at one level in every vulnerable state, a reset held
# off for example, are left out of the name unless every input is.
proc ::harc::describe::label {cell state} {
    set states [vulnerable $cell]
    set inputs [inputs $cell]
    set kept {}
    for {set at 0} {$at < [llength $inputs]} {incr at} {
        if {[llength [lsort -unique [lmap other $states {lindex $other 0 $at}]]] > 1} {
            lappend kept $at
        }
    }
    if {![llength $kept]} {
        set kept [lsearch -all $inputs *]
    }
    set text ""
    foreach at $kept {
        append text [lindex $state 0 $at]
    }
    return $text[stored $cell $state]
}
