namespace eval ::harc::charge {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]

    # double-exponential pulse, time constants in s
    variable rise 5e-12
    variable fall 50e-12
    variable start 0.5e-9

    # An upset is an output still past VDD/2 3 ns after the pulse, taken as
    # its start plus five fall time constants.
    variable window 3e-9
    variable tail 5

    # device models are valid from -0.3 V to VDD + 0.3 V
    variable range 0.3

    # share of VDD within which a node counts as at a rail
    variable margin 0.1

    # ngspice sets no breakpoint for an EXP source, so a flat PWL source puts
    # them at the pulse start, 1 ps and one rise time later. With them a 10 ps
    # step gives X of C2_X1 in state 100 at typ the 6.91 fC of a 1 ps step, at
    # a seventh of the cost; without them the figure read 1 % low.
    variable step 10e-12
    variable breaks {0 1e-12 5e-12}
    variable limit 100000

    # diffusion kinds of the kit's device models
    variable models {
        sg13_lv_nmos n sg13_lv_pmos p
        sg13_hv_nmos n sg13_hv_pmos p
    }

    variable runs 0
}

foreach {part command} {glitch ::harc::glitch::setup} {
    if {[info commands $command] eq ""} {
        source [file join [file dirname [info script]] $part.tcl]
    }
}

# netlists

# Subcircuits with their ports and elements in lower case, each element
# as {instance nets model}; a capacitor or resistor has no model.
proc ::harc::charge::readNetlist {path} {
    set found [dict create]
    dict for {key circuit} [::harc::spice::subcircuits $path] {
        set elements {}
        foreach card [dict get $circuit cards] {
            lassign $card lineNumber words
            set first [string tolower [lindex $words 0]]
            set positional {}
            foreach word [lrange $words 1 end] {
                if {[string first = $word] >= 0} {
                    break
                }
                lappend positional [string tolower $word]
            }
            switch -glob -- $first {
                x* {
                    if {[llength $positional] < 2} {
                        error "charge: $path line $lineNumber does not parse: [join $words]"
                    }
                    lappend elements [list $first [lrange $positional 0 end-1] [lindex $positional end]]
                }
                c* - r* {
                    if {[llength $positional] < 3} {
                        error "charge: $path line $lineNumber does not parse: [join $words]"
                    }
                    lappend elements [list $first [lrange $positional 0 1] ""]
                }
                default {
                    error "charge: $path line $lineNumber does not parse: [join $words]"
                }
            }
        }
        dict set found $key [dict create ports [lmap port [dict get $circuit ports] {string tolower $port}] \
            elements $elements]
    }
    return $found
}

# nets inside an instance are named instance.net, as ngspice names them
proc ::harc::charge::diffusion {netlist name {library ""}} {
    set circuits [readNetlist $netlist]
    if {$library ne ""} {
        set circuits [dict merge [readNetlist $library] $circuits]
    }
    set name [string tolower $name]
    if {![dict exists $circuits $name]} {
        error "charge: $netlist has no subcircuit $name"
    }
    set ports [dict get $circuits $name ports]
    set found [dict create]
    foreach port $ports {
        dict set found $port {}
    }
    set mapping [dict create]
    foreach port $ports {
        dict set mapping $port $port
    }
    walk $circuits $name $mapping "" found {}
    dict for {net kinds} $found {
        dict set found $net [lsort -unique $kinds]
    }
    return $found
}

proc ::harc::charge::walk {circuits name mapping prefix foundName within} {
    upvar 1 $foundName found
    variable models
    if {$name in $within} {
        error "charge: subcircuit $name holds itself"
    }
    foreach element [dict get $circuits $name elements] {
        lassign $element instance nets model
        set outer [lmap net $nets {
            expr {[dict exists $mapping $net] ? [dict get $mapping $net] : "$prefix$net"}
        }]
        foreach net $outer {
            if {![dict exists $found $net]} {
                dict set found $net {}
            }
        }
        if {$model eq ""} {
            continue
        }
        if {[dict exists $models $model]} {
            if {[llength $nets] != 4} {
                error "charge: device $instance of $name has [llength $nets] terminals, expected drain, gate, source and bulk"
            }
            set kind [dict get $models $model]
            foreach at {0 2} {
                dict lappend found [lindex $outer $at] $kind
            }
            continue
        }
        if {![dict exists $circuits $model]} {
            error "charge: $instance of $name is a '$model', which is neither a device model of the kit nor a subcircuit read"
        }
        set ports [dict get $circuits $model ports]
        if {[llength $ports] != [llength $nets]} {
            error "charge: $instance of $name connects [llength $nets] nets to the [llength $ports] ports of $model"
        }
        set inner [dict create]
        foreach port $ports net $outer {
            dict set inner $port $net
        }
        walk $circuits $model $inner "$prefix$instance." found [linsert $within end $name]
    }
}

# every net but the supplies and inputs
proc ::harc::charge::nodes {cell kinds args} {
    set top [expr {"-top" in $args}]
    set fixed {}
    dict for {port kind} [dict get $cell ports] {
        if {$kind in {power ground input}} {
            lappend fixed [string tolower $port]
        }
    }
    set found {}
    foreach net [dict keys $kinds] {
        if {$net in $fixed || ($top && [string first . $net] >= 0)} {
            continue
        }
        lappend found $net
    }
    return $found
}

proc ::harc::charge::where {cell net} {
    set ports [lmap port [dict keys [dict get $cell ports]] {string tolower $port}]
    if {[string tolower $net] in $ports} {
        return [string tolower $net]
    }
    return xdut.[string tolower $net]
}

proc ::harc::charge::spelling {cell net} {
    set named [concat [dict keys [dict get $cell ports]] [dict get $cell storage]]
    if {[dict exists $cell nets]} {
        lappend named {*}[dict get $cell nets]
    }
    foreach name $named {
        if {[string equal -nocase $name $net]} {
            return $name
        }
    }
    return $net
}

# sign and sensitivity

proc ::harc::charge::direction {kinds {level ""}} {
    set kinds [lsort -unique $kinds]
    switch -- $kinds {
        n {return down}
        p {return up}
        {n p} {
            if {$level ni {0 1}} {
                error "charge: a node with n+ and p+ diffusion needs its level to be pushed away from, got '$level'"
            }
            return [expr {$level ? "down" : "up"}]
        }
        default {
            error "charge: diffusion kinds '$kinds' are not n, p or both; no diffusion collects charge"
        }
    }
}

proc ::harc::charge::sensitive {direction volts vdd} {
    variable margin
    switch -- $direction {
        up {return [expr {$volts < (1 - $margin) * $vdd}]}
        down {return [expr {$volts > $margin * $vdd}]}
    }
    error "charge: direction '$direction' is not up or down"
}

# search

proc ::harc::charge::parameters {} {
    return [dict get $::harc::budget::hardening charge]
}

# probe takes a charge in fC and returns a dict with upset and range; an
# error fails the search. A run that leaves the models' range before the
# output crosses (range not empty) gives no figure, so it caps the search
# from above like an upset, and the bracket is bisected between the last
# run that held and it. A bracket that closes on such a run is out of
# range, with the greatest charge that held in range.
proc ::harc::charge::search {probe {parameters ""}} {
    if {$parameters eq ""} {
        set parameters [parameters]
    }
    set most [::harc::budget::chargeRuns $parameters]
    dict with parameters {}
    set runs 0
    set low 0.0
    set value [expr {double($start)}]
    set ceiling ""
    while 1 {
        set result [{*}$probe $value]
        incr runs
        if {[dict get $result range] ne ""} {
            set high $value
            set ceiling $result
            break
        }
        if {[dict get $result upset]} {
            set high $value
            set reported $result
            break
        }
        set low $value
        if {$value >= $cap} {
            return [dict create verdict none_to_cap charge none low $low result $result runs $runs]
        }
        set value [expr {min($value * 2.0, double($cap))}]
    }
    if {$ceiling ne "" && $low == 0} {
        return [dict create verdict out_of_range charge none low $low ceiling $high result $ceiling runs $runs]
    }
    while {$low > 0 && $high - $low > $resolution * $low} {
        if {$runs >= $most} {
            error "charge: the search needs more than the $most runs of the budget"
        }
        set middle [expr {($low + $high) / 2.0}]
        set result [{*}$probe $middle]
        incr runs
        if {[dict get $result range] ne ""} {
            set high $middle
            set ceiling $result
        } elseif {[dict get $result upset]} {
            set high $middle
            set reported $result
            set ceiling ""
        } else {
            set low $middle
        }
    }
    if {$ceiling ne ""} {
        return [dict create verdict out_of_range charge none low $low ceiling $high result $ceiling runs $runs]
    }
    return [dict create verdict upset charge $high low $low result $reported runs $runs]
}

# runs

# The lob and hib measures are taken up to the first crossing of the
# output, where the models must hold; lo and hi cover the whole run.
proc ::harc::charge::judge {measures context} {
    variable range
    variable margin
    dict with context {}
    foreach key {pre late tcross} {
        if {![dict exists $measures $key]} {
            error "charge: measure $key is missing"
        }
    }
    set pre [dict get $measures pre]
    set rail [expr {$held ? $vdd : 0.0}]
    if {abs($pre - $rail) > $margin * $vdd} {
        error "charge: the output is at $pre V before the pulse, not within [expr {$margin * 100}] % of $rail V"
    }
    set lateValue [dict get $measures late]
    set upset [expr {$held ? $lateValue < $vdd / 2.0 : $lateValue > $vdd / 2.0}]
    set crossed [expr {[dict get $measures tcross] < $lateTime}]
    if {$upset && !$crossed} {
        error "charge: the output is past VDD/2 at [format %g $lateTime] s but has no crossing before it"
    }

    set low [expr {-$range}]
    set high [expr {$vdd + $range}]
    set excursion none
    set furthest 0.0
    set node ""
    set outside ""
    set index 0
    foreach net $names {
        incr index
        foreach key [list lo$index hi$index lob$index hib$index] {
            if {![dict exists $measures $key]} {
                error "charge: measure $key of node $net is missing"
            }
        }
        foreach key [list lob$index hib$index] {
            set value [dict get $measures $key]
            if {($value < $low || $value > $high) && $outside eq ""} {
                set outside "node $net reaches [format %.3f $value] V before the output crosses VDD/2,\
                    outside the models' range of [format %g $low] V to [format %g $high] V"
            }
        }
        foreach key [list lo$index hi$index] {
            set value [dict get $measures $key]
            set beyond [expr {max($low - $value, $value - $high)}]
            if {$beyond > $furthest} {
                set furthest $beyond
                set excursion $value
                set node $net
            }
        }
    }
    if {$outside ne ""} {
        set upset 0
    }
    return [dict create upset $upset crossed $crossed late $lateValue excursion $excursion excursion_node $node \
        range $outside]
}

# the pulse pushes into the node, so a pull-down has a negative peak
proc ::harc::charge::deck {cell corner state netlist node {limits ""}} {
    variable rise
    variable fall
    variable start
    variable breaks
    set title "[dict get $cell name] charge on [spelling $cell $node] in state\
        [::harc::describe::label $cell $state] at $corner"
    set lines [concat [list $title] [::harc::glitch::setup $cell $corner $state $netlist $limits] \
        [list "Icharge 0 [where $cell $node] EXP(0 0 [join [lmap value [list $start $rise $start $fall] {format %.6g $value}]])" \
            "Vbreaks breaks 0 PWL(0 0 [join [lmap offset $breaks {format "%.6g 0" [expr {$start + $offset}]}]])" .end]]
    return "[join $lines \n]\n"
}

proc ::harc::charge::context {cell corner state node nets {limits ""}} {
    variable start
    variable fall
    variable tail
    variable window
    set vdd [dict get [::harc::glitch::corner $corner $limits] vdd]
    set lateTime [expr {$start + $tail * $fall + $window}]
    return [dict create vdd $vdd held [lindex $state 1] \
        output [where $cell [lindex [dict get $cell nextstate] 0]] node [where $cell $node] \
        nets [lmap net $nets {where $cell $net}] names [lmap net $nets {spelling $cell $net}] \
        lateTime $lateTime stop [expr {$lateTime + 10e-12}]]
}

proc ::harc::charge::peak {charge direction} {
    variable rise
    variable fall
    set value [expr {$charge * 1e-15 / ($fall - $rise)}]
    return [expr {$direction eq "down" ? -$value : $value}]
}

proc ::harc::charge::commands {context charge direction} {
    variable rise
    variable fall
    variable start
    variable step
    dict with context {}
    set parameters [list 0 [format %.6e [peak $charge $direction]] $start $rise $start $fall]

    # The guard is forced across VDD/2 after the late time, so that tcross
    # always has a value; a measure without one would fail the run.
    set end [expr {$lateTime + 5e-12}]
    if {$held} {
        set guard "v($output) - 2 * $vdd * (time gt $end)"
        set edge fall
    } else {
        set guard "v($output) + 2 * $vdd * (time gt $end)"
        set edge rise
    }
    set lines [list "alter @icharge\[exp\] = \[ [join $parameters] \]" \
        "tran $step [format %.6g $stop]" \
        "meas tran pre find v($output) at=[format %.6g [expr {$start - 1e-12}]]" \
        "meas tran late find v($output) at=[format %.6g $lateTime]" \
        "let guard = $guard" \
        "meas tran tcross when guard=[expr {$vdd / 2.0}] $edge=1" \
        "let before = time le tcross"]
    set index 0
    foreach net $nets {
        incr index
        lappend lines "meas tran lo$index min v($net)" \
            "meas tran hi$index max v($net)" \
            "let masked$index = v($net) * before" \
            "meas tran lob$index min masked$index" \
            "meas tran hib$index max masked$index"
    }
    lappend lines "destroy all"
    return $lines
}

proc ::harc::charge::required {context} {
    set found {pre late tcross}
    for {set index 1} {$index <= [llength [dict get $context nets]]} {incr index} {
        lappend found lo$index hi$index lob$index hib$index
    }
    return $found
}

proc ::harc::charge::simulate {sessionName context charge direction} {
    upvar 1 $sessionName session
    variable limit
    variable runs
    incr runs
    lassign [::harc::spice::ask session [commands $context $charge $direction] -limit $limit \
        -require [required $context]] status outcome
    if {$status eq "ok" && ![catch {judge $outcome $context} result]} {
        return $result
    }
    if {$status eq "ok"} {
        set outcome $result
    }
    error "at [format %.4g $charge] fC: $outcome"
}

# level before the pulse
proc ::harc::charge::settle {sessionName context} {
    upvar 1 $sessionName session
    variable limit
    variable runs
    variable start
    variable step
    variable margin
    incr runs
    dict with context {}
    set at [format %.6g [expr {$start - 1e-12}]]
    lassign [::harc::spice::ask session [list "tran $step [format %.6g $start]" \
        "meas tran pre find v($output) at=$at" \
        "meas tran level find v($node) at=$at" \
        "destroy all"] -limit $limit -require {pre level}] status outcome
    if {$status ne "ok"} {
        error $outcome
    }
    set rail [expr {$held ? $vdd : 0.0}]
    if {abs([dict get $outcome pre] - $rail) > $margin * $vdd} {
        error "charge: the output settles at [dict get $outcome pre] V, not within [expr {$margin * 100}] % of $rail V"
    }
    return [dict get $outcome level]
}

proc ::harc::charge::level {cell state node} {
    set output [lindex [dict get $cell nextstate] 0]
    set held [lindex $state 1]
    foreach net [dict get $cell storage] {
        if {[string equal -nocase $net $node]} {
            return [expr {[string equal -nocase $net $output] ? $held : 1 - $held}]
        }
    }
    return ""
}

# a failed search returns verdict failed and its message
proc ::harc::charge::study {cell netlist corner state node args} {
    variable runs
    set options [::harc::spice::readOptions "charge study" $args \
        [dict create -dir "" -limits "" -parameters "" -library ""]]
    set dir [dict get $options -dir]
    if {$dir eq ""} {
        error "charge: a study needs its run folder"
    }
    set before $runs
    set found [dict create cell [dict get $cell name] corner $corner label [::harc::describe::label $cell $state] \
        node [spelling $cell $node] sign none verdict failed charge_fc none low_fc none ceiling_fc none excursion_v none \
        excursion_node none]
    try {
        set library [dict get $options -library]
        if {$library eq ""} {
            set library [::harc::glitch::kitNetlist]
        }
        set netlist [file normalize $netlist]
        set kinds [diffusion $netlist [dict get $cell name] $library]
        set node [string tolower $node]
        if {$node ni [nodes $cell $kinds]} {
            error "charge: $node is not a net of [dict get $cell name] that can be struck"
        }
        set context [context $cell $corner $state $node [nodes $cell $kinds] [dict get $options -limits]]
        file mkdir $dir
        set deck [file join $dir charge.cir]
        set channel [open $deck w]
        puts -nonewline $channel [deck $cell $corner $state $netlist $node [dict get $options -limits]]
        close $channel

        set session [::harc::spice::start $deck -dir $dir]
        try {
            set level [level $cell $state $node]
            if {$level eq ""} {
                set volts [settle session $context]
                set level [expr {$volts > [dict get $context vdd] / 2.0}]
            } else {
                set volts [expr {$level * [dict get $context vdd]}]
            }
            set sign [direction [dict get $kinds $node] $level]
            dict set found sign $sign
            if {![sensitive $sign $volts [dict get $context vdd]]} {
                dict set found verdict not_sensitive
            } else {
                set outcome [search [list apply {{sessionName context sign charge} {
                    upvar 2 $sessionName session
                    ::harc::charge::simulate session $context $charge $sign
                }} session $context $sign] [dict get $options -parameters]]
                dict set found verdict [dict get $outcome verdict]
                if {[dict get $outcome verdict] eq "upset"} {
                    dict set found charge_fc [format %.6g [dict get $outcome charge]]
                }
                dict set found low_fc [format %.6g [dict get $outcome low]]
                if {[dict get $outcome verdict] eq "out_of_range"} {
                    dict set found ceiling_fc [format %.6g [dict get $outcome ceiling]]
                    dict set found range [dict get $outcome result range]
                }

                # excursion of the reported run, or of the run at the cap
                set excursion [dict get $outcome result excursion]
                if {$excursion ne "none"} {
                    dict set found excursion_v [format %.3f $excursion]
                    dict set found excursion_node [dict get $outcome result excursion_node]
                }
            }
        } finally {
            catch {::harc::spice::stop $session}
        }
    } on error message {
        dict set found verdict failed
        dict set found message $message
    }
    dict set found runs [expr {$runs - $before}]
    return $found
}

# result files

proc ::harc::charge::targets {cell netlist which {library ""}} {
    if {$library eq ""} {
        set library [::harc::glitch::kitNetlist]
    }
    set kinds [diffusion $netlist [dict get $cell name] $library]
    set all [nodes $cell $kinds -top]
    switch -- $which {
        all {return $all}
        storage {
            set found {}
            foreach net [dict get $cell storage] {
                set net [string tolower $net]
                if {$net ni $all} {
                    error "charge: storage net $net of [dict get $cell name] is not in $netlist"
                }
                lappend found $net
            }
            return $found
        }
    }
    error "charge: nodes '$which' are not storage or all"
}

proc ::harc::charge::line {result} {
    set keys {cell corner label node}
    if {[dict get $result verdict] eq "failed"} {
        set found [dict create]
        foreach key [concat $keys message runs] {
            dict set found $key [dict get $result $key]
        }
        return [list failed $found]
    }
    set found [dict create]
    foreach key [concat $keys sign verdict charge_fc low_fc ceiling_fc excursion_v excursion_node runs] {
        dict set found $key [dict get $result $key]
    }
    return [list charge $found]
}

proc ::harc::charge::summary {result} {
    dict with result {}
    set figure [expr {$verdict eq "upset" ? "$charge_fc fC" : $verdict}]
    if {$verdict eq "out_of_range"} {
        set figure "held to $low_fc fC, out of range at $ceiling_fc fC"
    }
    return [format "%-10s %-16s %-5s %-6s %-5s %-14s %s runs" $cell $corner $label $node $sign $figure $runs]
}
