namespace eval ::harc::ring {
    # measured over hand figure, inclusive bounds
    variable band {0.75 1.25}

    # slew that starts each loop; three turns make it the loop's own
    variable startSlew 0.05
    variable turns 3

    # Transitions of the ring with one true token: {event {cause instance
    # pin state} ...}, where state gives the cell's other inputs while the
    # cause switches it. Only the t rails move, so the f rails hold their
    # spacers (ring_f, r2_f and r4_f at 0, r3_f at 1) and keep the
    # completion gates sensitive to the t rails.
    variable events {
        ring_t+ {r4_t+ s1_t A {B 1 SET_B 1} en1+ s1_t B {A 1 SET_B 1}}
        ring_t- {r4_t- s1_t A {B 0 SET_B 1} en1- s1_t B {A 0 SET_B 1}}
        en4+ {ring_t+ full_1 A {B 0}}
        en4- {ring_t- full_1 A {B 0}}
        r2_t+ {ring_t+ s2_t A {B 1 RESET_B 1} en2+ s2_t B {A 1 RESET_B 1}}
        r2_t- {ring_t- s2_t A {B 0 RESET_B 1} en2- s2_t B {A 0 RESET_B 1}}
        free2- {r2_t+ free_2 A {B 0}}
        free2+ {r2_t- free_2 A {B 0}}
        en1- {free2- gate_1 A {B 1}}
        en1+ {free2+ gate_1 A {B 1}}
        i3_t- {r2_t+ cross_t A {}}
        i3_t+ {r2_t- cross_t A {}}
        r3_t- {i3_t- s3_t A {B 0 SET_B 1} en3- s3_t B {A 0 SET_B 1}}
        r3_t+ {i3_t+ s3_t A {B 1 SET_B 1} en3+ s3_t B {A 1 SET_B 1}}
        en2- {r3_t- free_3 A {B 1}}
        en2+ {r3_t+ free_3 A {B 1}}
        r4_t+ {r3_t- s4_t A {B 0} en4- s4_t B {A 0}}
        r4_t- {r3_t+ s4_t A {B 1} en4+ s4_t B {A 1}}
        en3+ {r4_t+ full_4 A {B 0}}
        en3- {r4_t- full_4 A {B 0}}
    }

    # the nets as RESET_B releases the ring, SET_B already high
    variable reset {
        ring_t 1 en4 1 r2_t 0 free2 1 en1 1 i3_t 1 r3_t 1 en2 1 r4_t 0 en3 0
    }
}

# files

proc ::harc::ring::readText {path what} {
    if {[catch {open $path} channel]} {
        error "ring: cannot read the $what $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Instances of a structural Verilog module as {name {cell CELL pins {PIN
# NET ...}}}, with named connections only.
proc ::harc::ring::module {text name} {
    set modules [::harc::forks::parse $text verilog]
    if {![dict exists $modules $name]} {
        error "ring: no module $name in the Verilog"
    }
    set item [dict get $modules $name]
    set instances {}
    foreach instance [dict get $item instances] {
        set pins {}
        dict for {pin net} [dict get $instance connections] {
            if {$net ne ""} {dict set pins $pin $net}
        }
        dict set instances [dict get $instance name] [dict create cell [dict get $instance cell] pins $pins]
    }
    return [dict create ports [dict get $item ports] instances $instances]
}

# The extracted block: its instances as {name {cell CELL pins {PIN NET}}}
# and the wiring capacitance on each net in pF. A coupling capacitor
# counts in full on both of its nets.
proc ::harc::ring::extracted {text top orders {what text}} {
    set circuits [::harc::block::subcircuits $text $what]
    if {![dict exists $circuits $top]} {
        error "ring: the extracted netlist holds no subcircuit $top"
    }
    set instances {}
    set wiring {}
    foreach words [dict get $circuits $top cards] {
        switch [string toupper [string index [lindex $words 0] 0]] {
            X {
                set cell [lindex $words end]
                set nodes [lrange $words 1 end-1]
                if {![dict exists $orders $cell]} {
                    error "ring: no netlist gives the port order of $cell"
                }
                set ports [dict get $orders $cell]
                if {[llength $ports] != [llength $nodes]} {
                    error "ring: [lindex $words 0] has [llength $nodes] nodes for the [llength $ports] ports of $cell"
                }
                set pins {}
                foreach port $ports node $nodes {
                    dict set pins $port $node
                }
                dict set instances [lindex $words 0] [dict create cell $cell pins $pins]
            }
            C {
                if {[llength $words] != 4} {
                    error "ring: cannot read the capacitor '[join $words]'"
                }
                set farads [::harc::block::value [lindex $words 3]]
                foreach node [lrange $words 1 2] {
                    if {$node in {0 VSS VDD}} continue
                    dict set wiring $node [expr {[dictValue $wiring $node 0.0] + $farads * 1e12}]
                }
            }
            default {
                error "ring: unexpected card in $top: [join $words]"
            }
        }
    }
    return [dict create instances $instances wiring $wiring]
}

proc ::harc::ring::dictValue {dictionary key default} {
    if {[dict exists $dictionary $key]} {
        return [dict get $dictionary $key]
    }
    return $default
}

# Maps the nets and instances of a module onto the extracted block,
# starting from the nets bound to its ports. An instance is matched when
# exactly one extracted instance of its cell agrees on every net mapped so
# far; the walk repeats until nothing new is found.
proc ::harc::ring::match {module bound block} {
    set nets $bound
    set matched {}
    set taken {}
    set left [dict keys [dict get $module instances]]
    while {[llength $left]} {
        set progress 0
        foreach name $left {
            set instance [dict get $module instances $name]
            set candidates {}
            dict for {other item} [dict get $block instances] {
                if {[dict get $item cell] ne [dict get $instance cell] || [dict exists $taken $other]} continue
                set agreed 0
                set fits 1
                dict for {pin net} [dict get $instance pins] {
                    if {![dict exists $nets $net]} continue
                    if {![dict exists $item pins $pin] || [dict get $item pins $pin] ne [dict get $nets $net]} {
                        set fits 0
                        break
                    }
                    incr agreed
                }
                if {$fits && $agreed} {
                    lappend candidates $other
                }
            }
            if {[llength $candidates] != 1} continue
            set other [lindex $candidates 0]
            dict set matched $name $other
            dict set taken $other 1
            dict for {pin net} [dict get $instance pins] {
                if {![dict exists $block instances $other pins $pin]} {
                    error "ring: $other has no pin $pin for $name"
                }
                set found [dict get $block instances $other pins $pin]
                if {[dict exists $nets $net] && [dict get $nets $net] ne $found} {
                    error "ring: net $net is [dict get $nets $net] and $found in the extraction"
                }
                dict set nets $net $found
            }
            set progress 1
        }
        set left [lmap name $left {expr {[dict exists $matched $name] ? [continue] : $name}}]
        if {!$progress} {
            error "ring: no single extracted instance matches [join [lsort $left] {, }]"
        }
    }
    return [dict create nets $nets instances $matched]
}

# Liberty

proc ::harc::ring::libraryCell {libraries cell} {
    return [lindex [::harc::liberty::children [owner $libraries $cell] cell [list $cell]] 0]
}

proc ::harc::ring::libraryPin {group pin} {
    set found [::harc::liberty::children $group pin [list $pin]]
    if {[llength $found] != 1} {
        error "ring: [lindex [dict get $group names] 0] has [llength $found] pins named $pin"
    }
    return [lindex $found 0]
}

# input capacitance for a rising or falling net
proc ::harc::ring::pinCapacitance {libraries cell pin edge} {
    set group [libraryPin [libraryCell $libraries $cell] $pin]
    set value [::harc::liberty::attribute $group [expr {$edge eq "+" ? "rise_capacitance" : "fall_capacitance"}] -]
    if {$value eq "-"} {
        set value [::harc::liberty::attribute $group capacitance]
    }
    if {![string is double -strict $value] || $value <= 0} {
        error "ring: $cell pin $pin has the capacitance '$value'"
    }
    return $value
}

# wiring plus every input pin on the net, in pF
proc ::harc::ring::load {libraries block net edge} {
    if {![dict exists $block wiring $net]} {
        error "ring: the extraction has no wiring on $net"
    }
    set total [dict get $block wiring $net]
    dict for {name item} [dict get $block instances] {
        dict for {pin node} [dict get $item pins] {
            if {$node ne $net || $pin in {VDD VSS}} continue
            set cell [dict get $item cell]
            set group [libraryPin [libraryCell $libraries $cell] $pin]
            if {[::harc::liberty::attribute $group direction] ne "input"} continue
            set total [expr {$total + [pinCapacitance $libraries $cell $pin $edge]}]
        }
    }
    return $total
}

# load of every event's net on its edge
proc ::harc::ring::loads {libraries block nets} {
    variable events
    set found {}
    foreach event [dict keys $events] {
        if {![dict exists $nets [net $event]]} {
            error "ring: the net [net $event] was not found in the extraction"
        }
        dict set found $event [load $libraries $block [dict get $nets [net $event]] [edge $event]]
        dict set found [net $event][edge $event] [dict get $found $event]
    }
    return $found
}

# a Liberty when condition under the given pin values
proc ::harc::ring::holds {condition state} {
    if {$condition eq ""} {
        return 1
    }
    set expression [string map {& " && " | " || " ! " !"} $condition]
    set expression [regsub -all {[A-Za-z_][A-Za-z0-9_]*} $expression {[pinValue {&} $state]}]
    return [expr [subst $expression]]
}

proc ::harc::ring::pinValue {pin state} {
    if {![dict exists $state $pin]} {
        error "ring: the condition names $pin, which the arc does not give"
    }
    return [dict get $state $pin]
}

# the one group of the kind whose related pin and condition fit
proc ::harc::ring::pick {groups related state what} {
    set found {}
    foreach group $groups {
        if {$related ne "" && [::harc::liberty::attribute $group related_pin -] ne $related} continue
        set condition [::harc::liberty::attribute $group when -]
        if {$condition ne "-" && ![holds $condition $state]} continue
        lappend found $group
    }
    if {[llength $found] != 1} {
        error "ring: [llength $found] groups give $what"
    }
    return [lindex $found 0]
}

proc ::harc::ring::outputPin {cellGroup} {
    set found {}
    foreach pin [::harc::liberty::children $cellGroup pin] {
        if {[::harc::liberty::attribute $pin direction -] eq "output"} {
            lappend found $pin
        }
    }
    if {[llength $found] != 1} {
        error "ring: [lindex [dict get $cellGroup names] 0] has [llength $found] outputs"
    }
    return [lindex $found 0]
}

proc ::harc::ring::lookup {library group slew load} {
    return [::harc::liberty::interpolate [::harc::liberty::readTable $library $group] $slew $load]
}

proc ::harc::ring::owner {libraries cell} {
    foreach library $libraries {
        if {[llength [::harc::liberty::children $library cell [list $cell]]] == 1} {
            return $library
        }
    }
    error "ring: no Liberty holds the cell $cell"
}

# Delay and output transition of one arc in ns, and its internal energy
# in pJ. The edge is that of the output; state gives the other inputs.
proc ::harc::ring::arc {libraries cell related edge state slew load} {
    set library [owner $libraries $cell]
    set cellGroup [libraryCell $libraries $cell]
    set output [outputPin $cellGroup]
    set what "$cell $related to [lindex [dict get $output names] 0] [expr {$edge eq "+" ? "rise" : "fall"}]"
    set word [expr {$edge eq "+" ? "rise" : "fall"}]
    set timings [lmap group [::harc::liberty::children $output timing] {
        expr {[llength [::harc::liberty::children $group cell_$word]] ? $group : [continue]}
    }]
    set timing [pick $timings $related $state $what]
    set delay [lookup $library [lindex [::harc::liberty::children $timing cell_$word] 0] $slew $load]
    set transition [lookup $library [lindex [::harc::liberty::children $timing ${word}_transition] 0] $slew $load]
    set powers [lmap group [::harc::liberty::children $output internal_power] {
        expr {[llength [::harc::liberty::children $group ${word}_power]] ? $group : [continue]}
    }]
    set power [pick $powers $related $state "the energy of $what"]
    set energy [lookup $library [lindex [::harc::liberty::children $power ${word}_power] 0] $slew $load]
    return [dict create delay $delay transition $transition energy $energy]
}

# the event graph

proc ::harc::ring::edges {} {
    variable events
    set found {}
    dict for {event causes} $events {
        foreach {cause instance pin state} $causes {
            if {![dict exists $events $cause]} {
                error "ring: $event waits for $cause, which is no event"
            }
            lappend found [dict create from $cause to $event instance $instance pin $pin state $state]
        }
    }
    return $found
}

proc ::harc::ring::net {event} {
    return [string range $event 0 end-1]
}

proc ::harc::ring::edge {event} {
    return [string index $event end]
}

# An edge carries a token when its cause has happened in the reset state
# and its event has not yet: the net of the cause sits at the level the
# cause leaves, and the net of the event not at the level it makes.
proc ::harc::ring::marked {edge state} {
    foreach key {from to} {
        set name [net [dict get $edge $key]]
        if {![dict exists $state $name]} {
            error "ring: the reset state has no level for $name"
        }
        set level($key) [expr {[edge [dict get $edge $key]] eq "+" ? 1 : 0}]
        set value($key) [dict get $state $name]
    }
    return [expr {$value(from) == $level(from) && $value(to) != $level(to)}]
}

# Every simple loop of the graph, each as its list of edges, found once
# from its least event.
proc ::harc::ring::loops {edges} {
    set order [lsort -unique [concat [lmap edge $edges {dict get $edge from}] [lmap edge $edges {dict get $edge to}]]]
    set outgoing {}
    foreach edge $edges {
        dict lappend outgoing [dict get $edge from] $edge
    }
    set found {}
    foreach start $order {
        set stack [list [list $start {} [list $start]]]
        while {[llength $stack]} {
            lassign [lindex $stack end] at path visited
            set stack [lrange $stack 0 end-1]
            foreach edge [dictValue $outgoing $at {}] {
                set next [dict get $edge to]
                if {$next eq $start} {
                    lappend found [linsert $path end $edge]
                    continue
                }
                if {[string compare $next $start] < 0 || $next in $visited} continue
                lappend stack [list $next [linsert $path end $edge] [linsert $visited end $next]]
            }
        }
    }
    return $found
}

# Delays of a loop's arcs, each at the load of the net it drives and with
# the transition of the arc before it as its input slew.
proc ::harc::ring::walk {libraries loads cells loop} {
    variable startSlew
    variable turns
    set slew $startSlew
    for {set turn 0} {$turn < $turns} {incr turn} {
        set arcs {}
        foreach edge $loop {
            set event [dict get $edge to]
            set instance [dict get $edge instance]
            if {![dict exists $cells $instance]} {
                error "ring: no cell is known for $instance"
            }
            set load [dict get $loads $event]
            set figures [arc $libraries [dict get $cells $instance] [dict get $edge pin] [edge $event] \
                [dict get $edge state] $slew $load]
            lappend arcs [dict merge $figures [dict create from [dict get $edge from] to $event \
                instance $instance pin [dict get $edge pin] slew $slew load $load]]
            set slew [dict get $figures transition]
        }
    }
    return $arcs
}

# The period of the ring as a hand calculation: the loop of transitions with the
# greatest delay per token. Returns period (ns), loop (its events),
# tokens, arcs (each with its delay, slew and load) and the loops
# counted.
#
# At typ_1p20V_25C the period is set by the enable loop en1- ring_t- en4-
# r4_t+ en3+ r3_t+ en2+ r2_t+ free2- and back to en1-. It holds one
# token, and an empty stage travels backward through all four stages on
# it, each step a C-element switched through its enable and then the
# completion gate after it. The same loop with every edge inverted is
# within 1 % of it. The forward waves of data and spacer, which pass each
# stage through its data input, and the handshake of stages 1 and 2 are
# shorter.
proc ::harc::ring::period {libraries loads cells} {
    variable reset
    set counted {}
    foreach loop [loops [edges]] {
        set tokens 0
        foreach edge $loop {
            incr tokens [marked $edge $reset]
        }
        if {!$tokens} {
            error "ring: the loop [join [lmap edge $loop {dict get $edge from}] { }] holds no token, so the ring would stop"
        }
        lappend counted $loop $tokens
    }
    if {![llength $counted]} {
        error "ring: the event graph has no loop"
    }

    set best {}
    foreach {loop tokens} $counted {
        set arcs [walk $libraries $loads $cells $loop]
        set sum 0.0
        foreach arc $arcs {
            set sum [expr {$sum + [dict get $arc delay]}]
        }
        set ratio [expr {$sum / $tokens}]
        if {![llength $best] || $ratio > [dict get $best period]} {
            set best [dict create period $ratio tokens $tokens \
                loop [lmap edge $loop {dict get $edge from}] arcs $arcs]
        }
    }
    dict set best loops [expr {[llength $counted] / 2}]
    return $best
}

# Transition of every event in ns, each through its first cause (the
# data input of a C-element) at the transition of that cause; repeated
# turns settle the loop.
proc ::harc::ring::transitions {libraries loads cells} {
    variable events
    variable startSlew
    variable turns
    set slews [dict map {event causes} $events {set startSlew}]
    for {set turn 0} {$turn < $turns} {incr turn} {
        dict for {event causes} $events {
            lassign $causes cause instance pin state
            set figures [arc $libraries [dict get $cells $instance] $pin [edge $event] $state \
                [dict get $slews $cause] [dict get $loads $event]]
            dict set slews $event [dict get $figures transition]
        }
    }
    return $slews
}

# Energy of one cycle in fJ: every ring net charged once from VDD (its
# wiring and pin capacitance times VDD squared) and the internal energy
# of its driver on each edge, through the first cause of the edge.
proc ::harc::ring::energy {libraries loads cells vdd} {
    variable events
    set slews [transitions $libraries $loads $cells]
    set capacitance 0.0
    set internal 0.0
    set nets {}
    foreach name [lsort -unique [lmap event [dict keys $events] {net $event}]] {
        set charged [expr {([dict get $loads $name+] + [dict get $loads $name-]) / 2}]
        set capacitance [expr {$capacitance + $charged}]
        dict set nets $name [expr {$charged * 1e3}]
        foreach edge {+ -} {
            lassign [dict get $events $name$edge] cause instance pin state
            set figures [arc $libraries [dict get $cells $instance] $pin $edge $state \
                [dict get $slews $cause] [dict get $loads $name$edge]]
            set internal [expr {$internal + [dict get $figures energy]}]
        }
    }
    set switched [expr {$capacitance * $vdd * $vdd * 1e3}]
    return [dict create energy [expr {$switched + $internal * 1e3}] switched $switched \
        internal [expr {$internal * 1e3}] capacitance [expr {$capacitance * 1e3}] nets $nets]
}

# measured figures

# A figure of a sign-off values file at a corner, from the extracted
# netlists; a file, row or corner that is missing or unreadable fails.
proc ::harc::ring::measured {path row corner} {
    set text [readText $path "sign-off values"]
    set lines [split [string trim $text] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "ring: $path does not start with the sign-off values header"
    }
    set found {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "ring: $path: cannot read '$line'"
        }
        lassign $fields name where value unit netlist
        if {$name ne $row || $where ne $corner} continue
        if {$netlist ne "layout"} {
            error "ring: $row at $corner in $path comes from the $netlist netlist, not the extracted one"
        }
        if {![string is double -strict $value]} {
            error "ring: $row at $corner in $path is '$value', not a number"
        }
        lappend found $value
    }
    if {[llength $found] != 1} {
        error "ring: $path holds [llength $found] values of $row at $corner"
    }
    return [lindex $found 0]
}

# the newest of the values files that exist
proc ::harc::ring::newest {paths} {
    set best ""
    foreach path $paths {
        if {![file exists $path]} continue
        if {$best eq "" || [file mtime $path] > [file mtime $best]} {
            set best $path
        }
    }
    if {$best eq ""} {
        error "ring: none of [join $paths {, }] exists; run signoff first"
    }
    return $best
}

proc ::harc::ring::agrees {measured hand} {
    variable band
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    if {![regexp $number $measured] || ![regexp $number $hand] || $hand <= 0} {
        error "ring: cannot compare '$measured' with '$hand'"
    }
    set ratio [expr {double($measured) / $hand}]
    return [expr {$ratio >= [lindex $band 0] && $ratio <= [lindex $band 1]}]
}

# Everything the comparison reads: the ring's Verilog and the top that
# binds it, the extracted block, the cell netlists that give each cell's
# port order, and the HARC and kit Liberty of the corner.
proc ::harc::ring::inputs {root args} {
    set kit [expr {[info exists ::env(PDK_ROOT)] ? [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell] : ""}]
    set defaults [dict create -corner typ_1p20V_25C \
        -verilog [list [file join $root block wchb_ring.v] [file join $root block harc_demo.v]] \
        -netlist [file join $root build block harc_demo.spice] \
        -cells "" -liberty "" -top harc_demo -module wchb_ring]
    set options [::harc::spice::readOptions "ring inputs" $args $defaults]
    dict with options {}
    if {(${-cells} eq "" || ${-liberty} eq "") && $kit eq ""} {
        error "ring: PDK_ROOT is not set, so the kit's netlist and Liberty cannot be found"
    }
    if {${-cells} eq ""} {
        set -cells [concat [lsort [glob -nocomplain -directory [file join $root build netlist] *.spice]] \
            [list [file join $kit spice sg13g2_stdcell.spice]]]
    }
    if {${-liberty} eq ""} {
        set -liberty [list [file join $root views lib ${-corner} harc_${-corner}.lib] \
            [file join $kit lib sg13g2_stdcell_${-corner}.lib]]
    }

    set verilog ""
    foreach path ${-verilog} {
        append verilog [readText $path Verilog] \n
    }
    set ring [module $verilog ${-module}]
    set top [module $verilog ${-top}]
    set bound {}
    dict for {name instance} [dict get $top instances] {
        if {[dict get $instance cell] eq ${-module}} {
            set bound [dict get $instance pins]
        }
    }
    if {![dict size $bound]} {
        error "ring: ${-top} has no instance of ${-module}"
    }

    foreach path ${-cells} {
        readText $path "cell netlist"
    }
    set orders [::harc::block::port_orders ${-cells}]
    set block [extracted [readText ${-netlist} "extracted block"] ${-top} $orders ${-netlist}]
    set found [match $ring $bound $block]
    set cells [dict map {name instance} [dict get $ring instances] {dict get $instance cell}]
    set libraries {}
    foreach path ${-liberty} {
        readText $path Liberty
        lappend libraries [::harc::liberty::read $path]
    }
    set loads [loads $libraries $block [dict get $found nets]]
    return [dict create libraries $libraries block $block nets [dict get $found nets] cells $cells loads $loads]
}

# The hand figures beside the measured ones: period and cycle time in ns,
# energies in fJ, each with its ratio and whether it lies in the band.
proc ::harc::ring::compare {inputs measuredNs measuredFj vdd} {
    dict with inputs {}
    set hand [period $libraries $loads $cells]
    set spent [energy $libraries $loads $cells $vdd]
    set result [dict create loop [dict get $hand loop] tokens [dict get $hand tokens] loops [dict get $hand loops] \
        arcs [dict get $hand arcs] hand_ns [dict get $hand period] measured_ns $measuredNs \
        hand_fj [dict get $spent energy] switched_fj [dict get $spent switched] \
        internal_fj [dict get $spent internal] capacitance_ff [dict get $spent capacitance] measured_fj $measuredFj]
    foreach {figure measured hand} [list period $measuredNs [dict get $hand period] energy $measuredFj [dict get $spent energy]] {
        dict set result ${figure}_ratio [expr {double($measured) / $hand}]
        dict set result ${figure}_agrees [agrees $measured $hand]
    }
    return $result
}
