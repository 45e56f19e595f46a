namespace eval ::harc::walk {
    namespace import ::harc::describe::inputs ::harc::describe::vectors

    # active-low controls and the output value their low level forces
    variable controls {RESET_B 0 SET_B 1}
}

proc ::harc::walk::output {cell} {
    set outputs {}
    dict for {port kind} [dict get $cell ports] {
        if {$kind eq "output"} {lappend outputs $port}
    }
    if {[llength $outputs] != 1} {
        error "walk: [dict get $cell name] has [llength $outputs] outputs, and one is handled"
    }
    set stated [lindex [dict get $cell nextstate] 0]
    if {$stated ne [lindex $outputs 0]} {
        error "walk: [dict get $cell name]: nextstate names $stated, not the output [lindex $outputs 0]"
    }
    return $stated
}

# next value of the output from a vector (a list in input order) and the
# stored value, which may be empty where it is not known
proc ::harc::walk::following {cell vector stored} {
    output $cell
    set found [lmap guess [expr {$stored eq "" ? {0 1} : [list $stored]}] {
        ::harc::describe::following $cell $vector $guess
    }]
    return [expr {[lindex $found 0] == [lindex $found end] ? [lindex $found 0] : ""}]
}


# every state (vector and stored value) that a path from power-up reaches;
# power-up is a vector that sets the output by itself
proc ::harc::walk::states {cell} {
    set count [llength [inputs $cell]]
    set reached {}
    set queue {}
    foreach vector [vectors $count] {
        set value [following $cell $vector ""]
        if {$value ne ""} {
            lappend queue [list $vector $value]
            lappend reached [list $vector $value]
        }
    }
    while {[llength $queue]} {
        set queue [lassign $queue state]
        lassign $state vector stored
        for {set at 0} {$at < $count} {incr at} {
            set moved [lreplace $vector $at $at [expr {1 - [lindex $vector $at]}]]
            set next [list $moved [following $cell $moved $stored]]
            if {$next ni $reached} {
                lappend reached $next
                lappend queue $next
            }
        }
    }
    return [lsort $reached]
}

# shortest run of single-input moves from start (a state, or empty for
# power-up) to the goal state; a list of the states after each move
proc ::harc::walk::route {cell start goal} {
    set count [llength [inputs $cell]]
    set queue {}
    if {$start eq ""} {
        foreach vector [vectors $count] {
            set value [following $cell $vector ""]
            if {$value ne ""} {
                lappend queue [list [list $vector $value] [list [list $vector $value]]]
            }
        }
    } else {
        lappend queue [list $start [list $start]]
    }
    set seen {}
    while {[llength $queue]} {
        set queue [lassign $queue item]
        lassign $item state path
        if {$state eq $goal} {
            return $path
        }
        if {$state in $seen} continue
        lappend seen $state
        lassign $state vector stored
        for {set at 0} {$at < $count} {incr at} {
            set moved [lreplace $vector $at $at [expr {1 - [lindex $vector $at]}]]
            set next [list $moved [following $cell $moved $stored]]
            lappend queue [list $next [linsert $path end $next]]
        }
    }
    error "walk: [dict get $cell name]: no path reaches $goal"
}

# every reachable state in which the pin moving to edge moves the output,
# as {vector before, in input order} and the output after
proc ::harc::walk::flips {cell pin edge} {
    set at [lsearch -exact [inputs $cell] $pin]
    set found {}
    foreach state [states $cell] {
        lassign $state vector stored
        if {[lindex $vector $at] != 1 - $edge} continue
        set next [following $cell [lreplace $vector $at $at $edge] $stored]
        if {$next ne "" && $next != $stored} {
            lappend found [list $vector $next]
        }
    }
    return $found
}

# states of the other inputs in which the pin moving to edge moves the
# output, each as {vector before, in input order}
proc ::harc::walk::sides {cell pin edge} {
    return [lsort -unique [lmap flip [flips $cell $pin $edge] {lindex $flip 0}]]
}

# the output edge that the pin moving to edge gives; empty where it never
# moves the output, and an error where it moves it both ways
proc ::harc::walk::outputEdge {cell pin edge} {
    set found [lsort -unique [lmap flip [flips $cell $pin $edge] {lindex $flip 1}]]
    if {[llength $found] > 1} {
        error "walk: [dict get $cell name]: $pin moving to $edge moves the output both ways, and non-unate pins are not handled"
    }
    return [lindex $found 0]
}

# Control pins follow the kit's names: RESET_B low must force the output
# to 0 and SET_B low to 1, whatever the other inputs and the stored value.
# Their forcing edge is a clear or preset arc, the other edge a release.
proc ::harc::walk::control {cell pin} {
    variable controls
    if {![dict exists $controls $pin]} {
        return ""
    }
    set forced [dict get $controls $pin]
    set names [inputs $cell]
    set at [lsearch -exact $names $pin]
    foreach vector [vectors [llength $names]] {
        if {[lindex $vector $at] != 0} continue
        foreach stored {0 1} {
            if {[following $cell $vector $stored] ne $forced} {
                error "walk: [dict get $cell name]: $pin low does not force the output to $forced at [join $vector {}] with $stored stored"
            }
        }
    }
    return $forced
}

# timing type and sense of the arc from pin moving to edge
proc ::harc::walk::arcKind {cell pin edge} {
    set output [outputEdge $cell $pin $edge]
    if {$output eq ""} {
        error "walk: [dict get $cell name]: $pin moving to $edge never moves the output"
    }
    set sense [expr {$output == $edge ? "positive_unate" : "negative_unate"}]
    set forced [control $cell $pin]
    set type combinational
    if {$forced ne "" && $edge == 0} {
        set type [expr {$forced ? "preset" : "clear"}]
    }
    return [dict create output $output sense $sense type $type]
}

# a Liberty condition on the other inputs that holds in exactly the given
# vectors, or 1 where they are every state those inputs can take
proc ::harc::walk::condition {cell pin vectors} {
    set names [inputs $cell]
    set at [lsearch -exact $names $pin]
    set others [lreplace $names $at $at]
    set terms {}
    foreach vector $vectors {
        set term {}
        foreach name $others level [lreplace $vector $at $at] {
            lappend term [expr {$level ? $name : "!$name"}]
        }
        lappend terms [join $term &]
    }
    set terms [lsort -unique $terms]
    if {[llength $terms] == 2 ** [llength $others]} {
        return 1
    }
    if {[llength $terms] == 1} {
        return [lindex $terms 0]
    }
    return [join [lmap term $terms {string cat ( $term )}] |]
}

# OpenSTA judges an arc of a statetable cell that has no when through the
# function under a constant input, and disables it even where the output
# follows the pin. An arc that occurs in every state of the other inputs
# is therefore a group for each state, with that state's own tables.
proc ::harc::walk::arcWhen {when move} {
    return [expr {$when eq "1" ? [dict get $move side] : $when}]
}

# One case for each pin and side state: power-up, the moves to the side
# state of the pin's rise, its rise, the moves to the side state of its fall
# and its fall. A pin with several side states for an edge gets a case for
# each; the first is the pin's main case and the table of an arc takes the
# slowest of its cases. A pin that only one edge of moves the output is
# moved back at the end, so that both of its edges give a capacitance.
proc ::harc::walk::cases {cell} {
    set names [inputs $cell]
    set found {}
    foreach pin $names {
        set at [lsearch -exact $names $pin]
        set rises [sides $cell $pin 1]
        set falls [sides $cell $pin 0]
        set count [expr {max([llength $rises], [llength $falls])}]
        if {!$count} {
            error "walk: [dict get $cell name]: $pin never moves the output"
        }
        for {set index 0} {$index < $count} {incr index} {
            set path {}
            set state ""
            set measured {}
            foreach edge {1 0} list [list $rises $falls] {
                if {![llength $list]} continue
                set vector [lindex $list [expr {$index % [llength $list]}]]
                set output [outputEdge $cell $pin $edge]
                set start [list $vector [expr {1 - $output}]]
                set path [concat [lrange $path 0 end-1] [route $cell $state $start]]
                set state [list [lreplace $vector $at $at $edge] $output]
                lappend path $state
                lappend measured [expr {[llength $path] - 2}]
            }
            set edges {}
            foreach before [lrange $path 0 end-1] after [lrange $path 1 end] {
                if {[lindex $before 0 $at] != [lindex $after 0 $at]} {
                    lappend edges [lindex $after 0 $at]
                }
            }
            if {[llength [lsort -unique $edges]] < 2} {
                lassign [lindex $path end] vector stored
                set back [lreplace $vector $at $at [expr {1 - [lindex $vector $at]}]]
                lappend path [list $back [following $cell $back $stored]]
            }
            lappend found [dict create pin $pin path $path main [expr {$index == 0}] \
                moves [moves $cell $path $measured] \
                when [dict create 1 [condition $cell $pin $rises] 0 [condition $cell $pin $falls]]]
        }
    }
    return $found
}

# each step of a path moves one input; output is the edge of the output
# where the move switches it
proc ::harc::walk::moves {cell path measured} {
    set names [inputs $cell]
    set found {}
    set index 0
    foreach before [lrange $path 0 end-1] after [lrange $path 1 end] {
        lassign $before old stored
        lassign $after new next
        set changed [lmap name $names a $old b $new {expr {$a != $b ? $name : [continue]}}]
        if {[llength $changed] != 1} {
            error "walk: [dict get $cell name]: step $index of the path moves [llength $changed] inputs"
        }
        set name [lindex $changed 0]
        set at [lsearch -exact $names $name]
        lappend found [dict create pin $name edge [lindex $new $at] before $old stored $stored \
            switches [expr {$stored != $next}] output [expr {$stored != $next ? $next : ""}] \
            measured [expr {$index in $measured}] side [condition $cell $name [list $old]]]
        incr index
    }
    return $found
}

# The cases in turn as one path, each joined to the next by the shortest
# route from where it ends to where the next begins. Every move records its
# case, or none on a joining route, and whether it opens a case after the
# first; a measured move also records the when of its arc and whether its
# case is the pin's main one.
#
# The cases of RESET_B and SET_B come first, so that the walk starts from
# the operating point with the control held, as a block leaves a long
# reset, and the later cases see the cell as a running handshake does. A
# node that only leakage sets takes microseconds to reach its level, so
# the first arcs of a case that follows others are up to 2 % faster than
# from the operating point.
proc ::harc::walk::walk {cell} {
    variable controls
    set path {}
    set found {}
    set number 0
    set all [cases $cell]
    set ordered [concat \
        [lmap case $all {expr {[dict exists $controls [dict get $case pin]] ? $case : [continue]}}] \
        [lmap case $all {expr {[dict exists $controls [dict get $case pin]] ? [continue] : $case}}]]
    foreach case $ordered {
        set casePath [dict get $case path]
        set start [lindex $casePath 0]
        if {![llength $path]} {
            lappend path $start
        } elseif {[lindex $path end] ne $start} {
            set joining [route $cell [lindex $path end] $start]
            foreach move [moves $cell $joining {}] {
                lappend found [dict replace $move case "" opens 0]
            }
            lappend path {*}[lrange $joining 1 end]
        }
        set opens [expr {$number > 0}]
        foreach move [dict get $case moves] {
            dict set move case $number
            dict set move opens $opens
            set opens 0
            if {[dict get $move measured]} {
                dict set move main [dict get $case main]
                dict set move when [arcWhen [dict get $case when [dict get $move edge]] $move]
            }
            lappend found $move
        }
        lappend path {*}[lrange $casePath 1 end]
        incr number
    }
    return [dict create path $path moves $found]
}
