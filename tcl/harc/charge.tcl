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

# SPICE scale suffixes, matched without case (1M is milli)
proc ::harc::charge::scaled {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(meg|mil|[tgkmunpfa])?$} $text \
            -> number suffix]} {
        return ""
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scales [string tolower $suffix]]}]
}

# sum in F of the capacitors of the subcircuit that touch the node
proc ::harc::charge::capacitance {netlist cellName node} {
    set circuits [::harc::spice::subcircuits $netlist]
    set key [string tolower $cellName]
    if {![dict exists $circuits $key]} {
        error "charge: $netlist has no subcircuit $key"
    }
    set node [string tolower $node]
    set total 0.0
    set found 0
    foreach card [dict get $circuits $key cards] {
        lassign $card lineNumber words
        if {![string match -nocase c* [lindex $words 0]]} {
            continue
        }
        if {[llength $words] != 4} {
            error "charge: $netlist line $lineNumber is not a capacitor with two nets and a value: [join $words]"
        }
        lassign [lmap word [lrange $words 1 2] {string tolower $word}] first second
        if {$node ni [list $first $second]} {
            continue
        }
        set value [scaled [lindex $words 3]]
        if {$value eq "" || $value < 0} {
            error "charge: $netlist line $lineNumber has a capacitor value '[lindex $words 3]' that does not read\
                as a number with an optional scale suffix"
        }

        # a capacitor from the node to itself holds no charge
        if {$first ne $second} {
            set total [expr {$total + $value}]
            incr found
        }
    }
    if {!$found} {
        error "charge: node $node of $cellName in $netlist touches no capacitor"
    }
    return $total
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

# most runs from a start, doubling or halving and then one bisection
proc ::harc::charge::most {parameters from} {
    dict with parameters {}
    set upward [::harc::budget::chargeRuns [dict replace $parameters start $from]]
    set steps [list $from]
    while {[lindex $steps end] > $start} {
        lappend steps [expr {max([lindex $steps end] / 2.0, double($start))}]
    }
    set downward [llength $steps]
    for {set at 1} {$at < [llength $steps]} {incr at} {
        set low [lindex $steps $at]
        set width [expr {[lindex $steps $at-1] - $low}]
        set runs [expr {$at + 1}]
        while {$width > $resolution * $low} {
            set width [expr {$width / 2.0}]
            incr runs
        }
        set downward [expr {max($downward, $runs)}]
    }
    return [expr {max($upward, $downward)}]
}

# The probe takes a charge in fC and returns a dict with upset and range.
# A run that leaves the models' range before the output crosses gives no
# figure, so it bounds the bracket from above as an upset does, and a
# bracket that closes on such a run is out of range. The start is clamped
# to the floor (the parameters' start) and the cap, and an upset at the
# floor is reported there with low 0.
proc ::harc::charge::search {probe {parameters ""} {from ""}} {
    if {$parameters eq ""} {
        set parameters [parameters]
    }
    dict with parameters {}
    if {$from eq ""} {
        set from $start
    }
    if {![string is double -strict $from]} {
        error "charge: the search start '$from' is not a number"
    }
    set from [expr {min(max(double($from), double($start)), double($cap))}]
    set most [expr {$from == $start ? [::harc::budget::chargeRuns $parameters] : [most $parameters $from]}]

    # first bracket
    set runs 0
    set low 0.0
    set high ""
    set ceiling ""
    set value $from
    while 1 {
        set result [{*}$probe $value]
        incr runs
        if {[dict get $result range] ne "" || [dict get $result upset]} {
            set high $value
            if {[dict get $result range] ne ""} {
                set ceiling $result
            } else {
                set reported $result
                set ceiling ""
            }
            if {$low > 0 || $value <= $start} {
                break
            }
            set value [expr {max($value / 2.0, double($start))}]
            continue
        }
        set low $value
        if {$high ne ""} {
            break
        }
        if {$value >= $cap} {
            return [dict create verdict none_to_cap charge none low $low result $result runs $runs start $from]
        }
        set value [expr {min($value * 2.0, double($cap))}]
    }
    if {$ceiling ne "" && $low == 0} {
        return [dict create verdict out_of_range charge none low $low ceiling $high result $ceiling runs $runs \
            start $from]
    }

    # bisection to the resolution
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
        return [dict create verdict out_of_range charge none low $low ceiling $high result $ceiling runs $runs \
            start $from]
    }
    return [dict create verdict upset charge $high low $low result $reported runs $runs start $from]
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

# deck in the run folder and the context of its runs
proc ::harc::charge::bench {cell netlist corner state node options} {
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
    set limits [dict get $options -limits]
    set context [context $cell $corner $state $node [nodes $cell $kinds] $limits]
    set dir [dict get $options -dir]
    file mkdir $dir
    set deck [file join $dir charge.cir]
    set channel [open $deck w]
    puts -nonewline $channel [deck $cell $corner $state $netlist $node $limits]
    close $channel
    return [dict create netlist $netlist kinds $kinds node $node context $context deck $deck]
}

# sign of the pulse and whether the node can still be pushed
proc ::harc::charge::polarity {sessionName cell state bench} {
    upvar 1 $sessionName session
    dict with bench {}
    set vdd [dict get $context vdd]
    set level [level $cell $state $node]
    if {$level eq ""} {
        set volts [settle session $context]
        set level [expr {$volts > $vdd / 2.0}]
    } else {
        set volts [expr {$level * $vdd}]
    }
    set sign [direction [dict get $kinds $node] $level]
    return [list $sign [sensitive $sign $volts $vdd]]
}

# the session lives in the study, two levels up through search
proc ::harc::charge::probe {sessionName context sign charge} {
    upvar 2 $sessionName session
    return [simulate session $context $charge $sign]
}

# a failed search returns verdict failed and its message
proc ::harc::charge::study {cell netlist corner state node args} {
    variable runs
    set options [::harc::spice::readOptions "charge study" $args \
        [dict create -dir "" -limits "" -parameters "" -library "" -start floor]]
    if {[dict get $options -dir] eq ""} {
        error "charge: a study needs its run folder"
    }
    set start [dict get $options -start]
    if {$start ni {floor capacitance}} {
        error "charge: start '$start' is not floor or capacitance"
    }
    set before $runs
    set found [dict create cell [dict get $cell name] corner $corner label [::harc::describe::label $cell $state] \
        node [spelling $cell $node] sign none verdict failed charge_fc none low_fc none ceiling_fc none excursion_v none \
        excursion_node none start_fc none]
    try {
        set bench [bench $cell $netlist $corner $state $node $options]
        set from ""
        if {$start eq "capacitance"} {
            set farads [capacitance [dict get $bench netlist] [dict get $cell name] $node]
            set from [expr {$farads * [dict get $bench context vdd] / 2.0 * 1e15}]
            dict set found capacitance_ff [format %.6g [expr {$farads * 1e15}]]
        }

        set session [::harc::spice::start [dict get $bench deck] -dir [dict get $options -dir]]
        try {
            lassign [polarity session $cell $state $bench] sign sensitive
            dict set found sign $sign
            if {!$sensitive} {
                dict set found verdict not_sensitive
            } else {
                set outcome [search [list ::harc::charge::probe session [dict get $bench context] $sign] \
                    [dict get $options -parameters] $from]
                dict set found verdict [dict get $outcome verdict]
                dict set found start_fc [format %.6g [dict get $outcome start]]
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

# committed records

proc ::harc::charge::recordKeys {} {
    return {cell corner label node sign verdict charge_fc low_fc ceiling_fc excursion_v excursion_node runs}
}

proc ::harc::charge::naming {record} {
    dict with record {}
    return "$cell $node in state $label at $corner"
}

proc ::harc::charge::readRecords {path} {
    set records {}
    set seen [dict create]
    foreach entry [::harc::records charge $path charge [recordKeys] "; run make hardening-update"] {
        lassign $entry number record
        set key [string tolower [lmap part {cell corner label node} {dict get $record $part}]]
        if {[dict exists $seen $key]} {
            error "charge: $path line $number repeats the record of [naming $record] from line [dict get $seen $key]"
        }
        dict set seen $key $number
        lappend records $record
    }
    return $records
}

# committed records against planned studies, nodes without case
proc ::harc::charge::unmatched {records planned} {
    set committed [dict create]
    foreach record $records {
        dict set committed [string tolower [lmap part {cell corner label node} {dict get $record $part}]] $record
    }
    set found {}
    set wanted [dict create]
    foreach study $planned {
        set key [string tolower [lmap part {cell corner label node} {dict get $study $part}]]
        dict set wanted $key 1
        if {![dict exists $committed $key]} {
            lappend found "charge: no committed record for [naming $study]; run make hardening-update"
        }
    }
    dict for {key record} $committed {
        if {![dict exists $wanted $key]} {
            lappend found "charge: the committed record for [naming $record] is not a planned study;\
                run make hardening-update"
        }
    }
    return $found
}

# runs that prove a record, each {charge expected}
proc ::harc::charge::trials {record} {
    set verdict [dict get $record verdict]
    set numbers [dict create upset {low_fc charge_fc} none_to_cap low_fc out_of_range {low_fc ceiling_fc} \
        not_sensitive {}]
    if {![dict exists $numbers $verdict]} {
        error "charge: the record of [naming $record] has verdict '$verdict', which cannot be proved;\
            run make hardening-update"
    }
    foreach key [dict get $numbers $verdict] {
        set value [dict get $record $key]
        if {![string is double -strict $value] || $value < 0} {
            error "charge: the record of [naming $record] has $key '$value', not a charge in fC"
        }
    }
    switch -- $verdict {
        upset - out_of_range {
            set upper [expr {$verdict eq "upset" ? [dict get $record charge_fc] : [dict get $record ceiling_fc]}]
            if {[dict get $record low_fc] >= $upper} {
                error "charge: the record of [naming $record] has an empty bracket,\
                    [dict get $record low_fc] to $upper fC"
            }
            set found {}
            if {[dict get $record low_fc] > 0} {
                lappend found [list [dict get $record low_fc] held]
            }
            lappend found [list $upper [expr {$verdict eq "upset" ? "upset" : "out_of_range"}]]
            return $found
        }
        none_to_cap {
            return [list [list [dict get $record low_fc] held]]
        }
    }
    return {}
}

proc ::harc::charge::describeTrial {trial} {
    dict with trial {}
    set text "at $charge_fc fC [string map {_ { }} $outcome] (output [format %.2f $output_v] V after the window"
    if {$range ne ""} {
        append text ", $range"
    }
    return "$text)"
}

# a run that fails is an error, never a broken figure
proc ::harc::charge::prove {cell netlist corner state node record args} {
    variable runs
    set options [::harc::spice::readOptions "charge prove" $args \
        [dict create -dir "" -limits "" -parameters "" -library ""]]
    if {[dict get $options -dir] eq ""} {
        error "charge: a proof needs its run folder"
    }
    foreach key [recordKeys] {
        if {![dict exists $record $key]} {
            error "charge: the record has no $key"
        }
    }
    set label [::harc::describe::label $cell $state]
    foreach {key value} [list cell [dict get $cell name] corner $corner label $label] {
        if {[dict get $record $key] ne $value} {
            error "charge: the record of [naming $record] is not for $key $value"
        }
    }
    if {![string equal -nocase [dict get $record node] $node]} {
        error "charge: the record of [naming $record] is not for node $node"
    }
    set planned [trials $record]
    set parameters [dict get $options -parameters]
    if {$parameters eq ""} {
        set parameters [parameters]
    }

    set before $runs
    set where [naming [dict replace $record node [spelling $cell $node]]]
    set verdict [dict get $record verdict]
    set problems {}
    set done {}
    set bench [bench $cell $netlist $corner $state $node $options]
    set session [::harc::spice::start [dict get $bench deck] -dir [dict get $options -dir]]
    try {
        lassign [polarity session $cell $state $bench] sign sensitive
        if {$sign ne [dict get $record sign]} {
            lappend problems "$where: the pulse now pushes the node $sign where the record has\
                [dict get $record sign]; run make hardening-update"
        } elseif {$verdict eq "not_sensitive"} {
            if {$sensitive} {
                lappend problems "$where: the node is now sensitive where the record has it not sensitive;\
                    run make hardening-update"
            }
        } elseif {!$sensitive} {
            lappend problems "$where: the node is no longer sensitive where the record has $verdict;\
                run make hardening-update"
        } else {
            set failing 0
            foreach trial $planned {
                lassign $trial charge expected
                set result [simulate session [dict get $bench context] $charge $sign]
                set outcome [expr {[dict get $result range] ne "" ? "out_of_range" :
                    ([dict get $result upset] ? "upset" : "held")}]
                lappend done [dict create charge_fc $charge expected $expected outcome $outcome \
                    output_v [format %.3f [dict get $result late]] range [dict get $result range]]
                if {$outcome ne $expected} {
                    set failing 1
                }
            }
            switch -- $verdict {
                upset {
                    if {[dict get $record low_fc] == 0} {
                        set what "upset at the floor of [dict get $record charge_fc] fC"
                    } else {
                        set what "bracket [dict get $record low_fc] to [dict get $record charge_fc] fC"
                    }
                }
                out_of_range {
                    set what "bracket [dict get $record low_fc] fC held to\
                        [dict get $record ceiling_fc] fC out of range"
                }
                none_to_cap {
                    set what "hold at [dict get $record low_fc] fC"
                    if {[dict get $record low_fc] != [dict get $parameters cap]} {
                        lappend problems "$where: the committed hold at [dict get $record low_fc] fC is not at the\
                            cap of [dict get $parameters cap] fC; run make hardening-update"
                    }
                }
            }
            if {$failing} {
                lappend problems "$where: the committed $what no longer holds:\
                    [join [lmap trial $done {describeTrial $trial}] {, }]; run make hardening-update"
            }
        }
    } finally {
        catch {::harc::spice::stop $session}
    }
    return [dict create cell [dict get $cell name] corner $corner label $label node [spelling $cell $node] \
        sign $sign verdict $verdict status [expr {[llength $problems] ? "broken" : "proved"}] trials $done \
        problems $problems runs [expr {$runs - $before}]]
}

# prove, with a failed run returned as status failed and its message
proc ::harc::charge::attempt {args} {
    variable runs
    set before $runs
    if {[catch {prove {*}$args} result]} {
        return [dict create status failed message $result runs [expr {$runs - $before}]]
    }
    return $result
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
