namespace eval ::harc::forks {
    # cells that ORFS places for the layout alone
    variable physical {sg13g2_fill_* sg13g2_decap_* sg13g2_antennanp *tap* *filler*}
}

# Tokens of structural Verilog as {kind text line}; a character the
# reader has no use for becomes a token of its own, for the parser to
# report where it stands. An escaped name runs from the backslash to the
# next white space, so "\a/b)" is the name "a/b)", and "\ab " is "ab".
proc ::harc::forks::tokens {text source} {
    set pattern {//[^\n]*|/\*(?:[^*]|\*+[^*/])*\*+/|\\\S+|[A-Za-z_][A-Za-z0-9_$]*|[(),;.]|\s+|.}
    set tokens {}
    set line 1
    foreach span [regexp -all -indices -inline $pattern $text] {
        set token [string range $text {*}$span]
        set first [string index $token 0]
        if {[string is space $first] || [string match //* $token] || [string match /\\** $token]} {
            incr line [regexp -all \n $token]
            continue
        }
        if {$first eq "\\"} {
            lappend tokens [list name [string range $token 1 end] $line]
        } elseif {[regexp {^[A-Za-z_]} $token]} {
            if {$token in $::harc::dims::keywords} {
                lappend tokens [list keyword $token $line]
            } else {
                lappend tokens [list name $token $line]
            }
        } elseif {$token in {( ) , ; .}} {
            lappend tokens [list punctuation $token $line]
        } else {
            lappend tokens [list other $token $line]
        }
    }
    return $tokens
}

proc ::harc::forks::take {stateName {wanted ""}} {
    upvar 1 $stateName state
    set tokens [dict get $state tokens]
    set position [dict get $state position]
    if {$position >= [llength $tokens]} {
        set source [dict get $state source]
        if {$wanted eq ""} {error "$source: ends too early"}
        error "$source: ends where \"$wanted\" is due"
    }
    set token [lindex $tokens $position]
    dict set state position [expr {$position + 1}]
    if {$wanted ne ""} {
        lassign $token kind text line
        if {$wanted eq "name" && $kind ne "name"} {
            error "[dict get $state source]:$line: a name is due, found \"$text\""
        }
        if {$wanted ne "name" && ($kind ne "punctuation" || $text ne $wanted)} {
            error "[dict get $state source]:$line: \"$wanted\" is due, found \"$text\""
        }
    }
    return $token
}

proc ::harc::forks::peek {stateName} {
    upvar 1 $stateName state
    return [lindex [dict get $state tokens] [dict get $state position] 1]
}

# names separated by commas up to a semicolon
proc ::harc::forks::names {stateName} {
    upvar 1 $stateName state
    set names {}
    while 1 {
        lappend names [lindex [take state name] 1]
        lassign [take state] kind text line
        if {$text eq ";" && $kind eq "punctuation"} {return $names}
        if {$text ne "," || $kind ne "punctuation"} {
            error "[dict get $state source]:$line: \",\" or \";\" is due, found \"$text\""
        }
    }
}

# one instance, from its instance name on, with named connections only
proc ::harc::forks::instance {stateName cell line} {
    upvar 1 $stateName state
    set source [dict get $state source]
    set name [lindex [take state name] 1]
    take state (
    set connections {}
    if {[peek state] ne ")"} {
        while 1 {
            lassign [take state] kind text pinLine
            if {$text ne "." || $kind ne "punctuation"} {
                error "$source:$pinLine: $name has a connection by position, \"$text\""
            }
            set pin [lindex [take state name] 1]
            if {[dict exists $connections $pin]} {
                error "$source:$pinLine: $name connects pin $pin twice"
            }
            take state (
            set net ""
            if {[peek state] ne ")"} {
                set net [lindex [take state name] 1]
            }
            take state )
            dict set connections $pin $net
            lassign [take state] kind text pinLine
            if {$kind eq "punctuation" && $text eq ")"} break
            if {$kind ne "punctuation" || $text ne ","} {
                error "$source:$pinLine: \",\" or \")\" is due in $name, found \"$text\""
            }
        }
    } else {
        take state )
    }
    take state \;
    return [dict create name $name cell $cell line $line connections $connections]
}

proc ::harc::forks::module {stateName} {
    upvar 1 $stateName state
    set source [dict get $state source]
    lassign [take state name] -> name line
    set ports {}
    if {[peek state] eq "("} {
        take state (
        if {[peek state] ne ")"} {
            while 1 {
                lassign [take state] kind text portLine
                if {$kind eq "keyword"} {
                    error "$source:$portLine: module $name declares its ports in its header, which is not read"
                }
                if {$kind ne "name"} {error "$source:$portLine: a port name is due, found \"$text\""}
                lappend ports $text
                if {[peek state] eq ")"} break
                take state ,
            }
        }
        take state )
    }
    take state \;
    if {[llength [lsort -unique $ports]] != [llength $ports]} {
        error "$source:$line: module $name names a port twice"
    }

    set directions {}
    set wires {}
    set instances {}
    while 1 {
        lassign [take state] kind text itemLine
        if {$kind eq "keyword" && $text eq "endmodule"} break
        if {$kind eq "keyword" && $text in {input output inout}} {
            foreach port [names state] {
                if {$port ni $ports} {error "$source:$itemLine: $port is not a port of $name"}
                if {[dict exists $directions $port]} {error "$source:$itemLine: port $port of $name is declared twice"}
                dict set directions $port $text
            }
        } elseif {$kind eq "keyword" && $text eq "wire"} {
            foreach wire [names state] {
                if {[dict exists $wires $wire]} {error "$source:$itemLine: wire $wire of $name is declared twice"}
                dict set wires $wire 1
            }
        } elseif {$kind eq "keyword"} {
            error "$source:$itemLine: \"$text\" is not read in a structural netlist"
        } elseif {$kind eq "name"} {
            set item [instance state $text $itemLine]
            foreach other $instances {
                if {[dict get $other name] eq [dict get $item name]} {
                    error "$source:$itemLine: instance [dict get $item name] appears twice in $name"
                }
            }
            lappend instances $item
        } else {
            error "$source:$itemLine: unexpected \"$text\" in module $name"
        }
    }

    foreach port $ports {
        if {![dict exists $directions $port]} {error "$source:$line: port $port of $name has no direction"}
    }
    foreach item $instances {
        dict for {pin net} [dict get $item connections] {
            if {$net ne "" && ![dict exists $directions $net] && ![dict exists $wires $net]} {
                error "$source:[dict get $item line]: net $net of [dict get $item name] is not declared in $name"
            }
        }
    }
    return [dict create name $name source $source line $line ports $ports \
        directions $directions wires [dict keys $wires] instances $instances]
}

# module name -> module, from the text of one file
proc ::harc::forks::parse {text source} {
    set state [dict create tokens [tokens $text $source] position 0 source $source]
    set modules {}
    while {[dict get $state position] < [llength [dict get $state tokens]]} {
        lassign [take state] kind text line
        if {$kind ne "keyword" || $text ne "module"} {
            error "$source:$line: \"$text\" outside a module"
        }
        set item [module state]
        set name [dict get $item name]
        if {[dict exists $modules $name]} {error "$source: module $name is defined twice"}
        dict set modules $name $item
    }
    return $modules
}

proc ::harc::forks::read_modules {paths} {
    set modules {}
    foreach path $paths {
        if {[catch {open $path} channel]} {error "cannot read $path"}
        set text [read $channel]
        close $channel
        dict for {name item} [parse $text $path] {
            if {[dict exists $modules $name]} {
                error "module $name is defined in both [dict get $modules $name source] and $path"
            }
            dict set modules $name $item
        }
    }
    return $modules
}

# The design below top as instance paths and nets: instances (path ->
# cell), nets (net -> endpoints, each {instance pin}, or {"" port} for a
# port of top), ports (port -> direction). A net of a module port takes
# the name of the net it is connected to in the parent.
proc ::harc::forks::flatten {modules top} {
    if {![dict exists $modules $top]} {error "no module $top"}
    set flat [dict create instances {} nets {} ports [dict get $modules $top directions]]
    set binding {}
    foreach port [dict get $modules $top ports] {
        dict set binding $port $port
        dict set flat nets $port [list [list "" $port]]
    }
    expand $modules $top "" $binding flat [list $top]
    return $flat
}

proc ::harc::forks::expand {modules name path binding flatName stack} {
    upvar 1 $flatName flat
    set item [dict get $modules $name]
    set prefix [expr {$path eq "" ? "" : "$path/"}]
    foreach wire [dict get $item wires] {
        if {![dict exists $binding $wire]} {
            dict set binding $wire $prefix$wire
            fresh flat $prefix$wire
        }
    }
    foreach instance [dict get $item instances] {
        set cell [dict get $instance cell]
        set here $prefix[dict get $instance name]
        set connections [dict get $instance connections]
        if {[dict exists $modules $cell]} {
            if {$cell in $stack} {error "module $cell instantiates itself through $here"}
            set inner {}
            dict for {pin net} $connections {
                if {$pin ni [dict get $modules $cell ports]} {
                    error "[dict get $item source]:[dict get $instance line]: module $cell has no port $pin"
                }
            }
            foreach port [dict get $modules $cell ports] {
                if {[dict exists $connections $port] && [dict get $connections $port] ne ""} {
                    dict set inner $port [dict get $binding [dict get $connections $port]]
                } else {
                    dict set inner $port $here/$port
                    fresh flat $here/$port
                }
            }
            expand $modules $cell $here $inner flat [linsert $stack end $cell]
            continue
        }
        if {[dict exists $flat instances $here]} {error "instance path $here appears twice"}
        dict set flat instances $here $cell
        dict for {pin net} $connections {
            if {$net eq ""} continue
            set global [dict get $binding $net]
            dict set flat nets $global [linsert [dict get $flat nets $global] end [list $here $pin]]
        }
    }
}

# an escaped name with a divider in it can meet a flattened one
proc ::harc::forks::fresh {flatName net} {
    upvar 1 $flatName flat
    if {[dict exists $flat nets $net]} {error "two nets are called $net once flattened"}
    dict set flat nets $net {}
}

# pin directions of every cell in the given Liberty files
proc ::harc::forks::directions {paths} {
    set result {}
    foreach path $paths {
        set library [::harc::liberty::read $path]
        foreach cell [::harc::liberty::children $library cell] {
            set pins {}
            foreach pin [::harc::liberty::children $cell pin] {
                set direction [::harc::liberty::attribute $pin direction]
                if {$direction eq "internal"} continue
                foreach name [dict get $pin names] {dict set pins $name $direction}
            }
            dict set result [lindex [dict get $cell names] 0] $pins
        }
    }
    return $result
}

proc ::harc::forks::endpoint {end} {
    lassign $end instance pin
    if {$instance eq ""} {return "port $pin"}
    return $instance/$pin
}

proc ::harc::forks::show {ends} {
    return [join [lmap end [lsort $ends] {endpoint $end}] " "]
}

# Source and routed netlists compared instance by instance and net by
# net. Nets are matched by their endpoints, so a renamed net is no
# difference. A cell the source does not have whose name matches a
# physical pattern is listed and left out of the comparison.
proc ::harc::forks::compare {source routed} {
    variable physical
    set differences {}

    set sourcePorts [dict get $source ports]
    set routedPorts [dict get $routed ports]
    foreach port [lsort [dict keys $sourcePorts]] {
        if {![dict exists $routedPorts $port]} {
            lappend differences "port $port is missing from the routed netlist"
        } elseif {[dict get $routedPorts $port] ne [dict get $sourcePorts $port]} {
            lappend differences "port $port is [dict get $sourcePorts $port] in the source and [dict get $routedPorts $port] when routed"
        }
    }
    foreach port [lsort [dict keys $routedPorts]] {
        if {![dict exists $sourcePorts $port]} {lappend differences "port $port is added in the routed netlist"}
    }

    # physical cells
    set logic {}
    set extra {}
    dict for {name cell} [dict get $routed instances] {
        if {![dict exists $source instances $name]} {
            set matched 0
            foreach pattern $physical {
                if {[string match $pattern $cell]} {set matched 1}
            }
            if {$matched} {
                dict set extra $name [dict create cell $cell pins {}]
                continue
            }
        }
        dict set logic $name $cell
    }
    set routedNets {}
    dict for {net ends} [dict get $routed nets] {
        set kept {}
        foreach end $ends {
            lassign $end instance pin
            if {[dict exists $extra $instance]} {
                dict with extra $instance {lappend pins "$pin=$net"}
            } else {
                lappend kept $end
            }
        }
        dict set routedNets $net $kept
    }

    # instances
    dict for {name cell} [dict get $source instances] {
        if {![dict exists $logic $name]} {
            lappend differences "instance $name ($cell) is missing from the routed netlist"
        } elseif {[dict get $logic $name] ne $cell} {
            lappend differences "instance $name is $cell in the source and [dict get $logic $name] when routed"
        }
    }
    dict for {name cell} $logic {
        if {![dict exists $source instances $name]} {
            lappend differences "instance $name ($cell) is added in the routed netlist"
        }
    }

    # nets
    set owner {}
    dict for {net ends} $routedNets {
        foreach end $ends {dict set owner $end $net}
    }
    set compared 0
    set unused {}
    set explained {}
    dict for {net ends} [dict get $source nets] {
        if {![llength $ends]} {
            lappend unused $net
            continue
        }
        incr compared
        set held {}
        set lost {}
        foreach end $ends {
            if {[dict exists $owner $end]} {
                dict set held [dict get $owner $end] 1
            } else {
                lappend lost $end
            }
        }
        set held [dict keys $held]
        if {[llength $held] == 1 && ![llength $lost]
                && [lsort [dict get $routedNets [lindex $held 0]]] eq [lsort $ends]} {
            dict set explained [lindex $held 0] 1
            continue
        }
        set parts [list "net $net differs: source [show $ends]"]
        foreach other [lsort $held] {
            lappend parts "routed $other [show [dict get $routedNets $other]]"
            dict set explained $other 1
        }
        if {[llength $lost]} {lappend parts "no routed net holds [show $lost]"}
        lappend differences [join $parts "; "]
    }
    dict for {net ends} $routedNets {
        if {[dict exists $explained $net]} continue
        if {![llength $ends]} {
            lappend unused "$net (routed)"
            continue
        }
        lappend differences "routed net $net [show $ends] has no equal in the source"
    }

    set physicalCells {}
    dict for {name item} $extra {
        lappend physicalCells [list $name [dict get $item cell] [lsort [dict get $item pins]]]
    }
    return [dict create differences $differences physical [lsort -index 0 $physicalCells] \
        instances [dict size [dict get $source instances]] nets $compared unused $unused \
        logic [dict create instances $logic nets $routedNets ports $routedPorts]]
}

# Stem and branches of every net with two or more loads. Every net with
# a load must have exactly one driver, as a fork without one stem cannot
# be told.
proc ::harc::forks::forks {netlist directions} {
    set problems {}
    set forks {}
    dict for {net ends} [dict get $netlist nets] {
        set drivers {}
        set loads {}
        foreach end $ends {
            lassign $end instance pin
            if {$instance eq ""} {
                set direction [dict get $netlist ports $pin]
                set direction [dict get {input output output input inout inout} $direction]
            } else {
                set cell [dict get $netlist instances $instance]
                if {![dict exists $directions $cell]} {error "no Liberty gives the pins of $cell ($instance)"}
                if {![dict exists $directions $cell $pin]} {error "$cell has no pin $pin ($instance)"}
                set direction [dict get $directions $cell $pin]
            }
            switch $direction {
                output {lappend drivers $end}
                input {lappend loads $end}
                default {error "[endpoint $end] on net $net is $direction, which has no stem or branch"}
            }
        }
        if {[llength $loads] && [llength $drivers] != 1} {
            lappend problems "net $net has [llength $drivers] drivers for [llength $loads] loads[expr {[llength $drivers] ? ": [show $drivers]" : ""}]"
            continue
        }
        if {[llength $drivers] > 1} {
            lappend problems "net $net has [llength $drivers] drivers: [show $drivers]"
            continue
        }
        if {[llength $loads] >= 2} {
            lappend forks [list $net [endpoint [lindex $drivers 0]] [lmap end [lsort $loads] {endpoint $end}]]
        }
    }
    return [dict create forks [lsort -index 0 $forks] problems $problems]
}

# The whole check: sources flattened from the routed module's name, the
# routed netlist read as one flat module.
proc ::harc::forks::check {sources routed libraries} {
    set modules [read_modules $sources]
    set flat [read_modules [list $routed]]
    if {[dict size $flat] != 1} {
        error "$routed holds [dict size $flat] modules, where one flat module is due"
    }
    set top [lindex [dict keys $flat] 0]
    foreach instance [dict get $flat $top instances] {
        if {[dict get $instance cell] eq $top} {error "$routed: $top instantiates itself"}
    }
    set result [compare [flatten $modules $top] [flatten $flat $top]]
    set tree [forks [dict get $result logic] [directions $libraries]]
    dict unset result logic
    return [dict merge $result $tree [dict create top $top sources $sources routed $routed]]
}

proc ::harc::forks::passed {result} {
    return [expr {![llength [dict get $result differences]] && ![llength [dict get $result problems]]}]
}

proc ::harc::forks::summary {result} {
    set lines [list "fork check of [dict get $result top]: [expr {[passed $result] ? "no difference" : "FAILED"}]"]
    lappend lines "instances compared [dict get $result instances], nets compared [dict get $result nets], forks [llength [dict get $result forks]]"
    lappend lines "physical-only cells in the routed netlist [llength [dict get $result physical]], unconnected nets [llength [dict get $result unused]]"
    foreach line [dict get $result differences] {lappend lines "difference: $line"}
    foreach line [dict get $result problems] {lappend lines "problem: $line"}
    return [join $lines \n]
}

proc ::harc::forks::report {result} {
    set lines [list [summary $result] ""]
    lappend lines "source: [join [dict get $result sources] {, }]" "routed: [dict get $result routed]" ""
    set rows [list {fork stem branches}]
    foreach fork [dict get $result forks] {
        lassign $fork net stem branches
        lappend rows [list $net $stem [join $branches " "]]
    }
    set netWidth [tcl::mathfunc::max {*}[lmap row $rows {string length [lindex $row 0]}]]
    set stemWidth [tcl::mathfunc::max {*}[lmap row $rows {string length [lindex $row 1]}]]
    foreach row $rows {
        lappend lines [format "%-*s  %-*s  %s" $netWidth [lindex $row 0] $stemWidth [lindex $row 1] [lindex $row 2]]
    }
    if {[llength [dict get $result physical]]} {
        lappend lines "" "physical-only cells"
        foreach cell [dict get $result physical] {
            lassign $cell name type pins
            lappend lines [string trimright "$name $type [join $pins]"]
        }
    }
    if {[llength [dict get $result unused]]} {
        lappend lines "" "unconnected nets: [join [lsort [dict get $result unused]]]"
    }
    return [join $lines \n]\n
}
