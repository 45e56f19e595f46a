namespace eval ::harc::glitch {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]

    # edges, settling before the glitch and the upset window after it
    variable edge 2e-12
    variable start 0.5e-9
    variable window 3e-9
    variable margin 0.1

    # load of an X1 output
    variable load sg13g2_inv_1
    variable loads 4

    # A print step of 10 ps bounds the time step; the glitch corners are
    # breakpoints. C2_X1 in state 100 at typ gave the same critical width
    # at full height (45 ps) with a 1 ps step, at a seventh of the cost.
    variable options "method=gear reltol=1e-3"
    variable step 10e-12
    variable limit 100000

    # CI grid and the width search at full height, widths in ps
    variable coarse {heights 10 widths {2 5 10 20 50 100 200}}
    variable widths {from 1 to 200}

    # full grid of make glitch-full
    variable full {heights 240 from 1 to 200}
}

foreach {part command} {util ::harc::snap describe ::harc::describe::load spice ::harc::spice::run
        budget ::harc::budget::readConfig} {
    if {[info commands $command] eq ""} {
        source [file join [file dirname [info script]] $part.tcl]
    }
}

# corners

# process, vdd and temperature of every corner of the specification
proc ::harc::glitch::corners {{limits ""}} {
    variable root
    if {$limits eq ""} {
        set limits [file join $root signoff harc.limits.toml]
    }
    set config [::harc::budget::readConfig $limits]
    set found [dict create]
    foreach corner [::harc::budget::dictValue [dict get $config arrays] corner] {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "glitch: a corner of $limits has no $key"
            }
        }
        dict set found [dict get $corner name] [dict create process [dict get $corner process] \
            vdd [dict get $corner vdd] temp [dict get $corner temp]]
    }
    if {![dict size $found]} {
        error "glitch: $limits has no corner"
    }
    return $found
}

proc ::harc::glitch::corner {name {limits ""}} {
    set all [corners $limits]
    if {![dict exists $all $name]} {
        error "glitch: unknown corner '$name', expected one of [join [dict keys $all] {, }]"
    }
    return [dict get $all $name]
}

# states

# every glitch of a cell: state, its name, the input, the direction and
# the held output value
proc ::harc::glitch::plan {cell} {
    set found {}
    set inputs [::harc::describe::inputs $cell]
    foreach state [::harc::describe::vulnerable $cell] {
        foreach input [::harc::describe::glitches $cell $state] {
            set level [lindex $state 0 [lsearch -exact $inputs $input]]
            lappend found [dict create state $state label [::harc::describe::label $cell $state] \
                input $input direction [expr {$level ? "down" : "up"}] held [lindex $state 1]]
        }
    }
    if {![llength $found]} {
        error "glitch: [dict get $cell name] has no vulnerable state"
    }
    return $found
}

# source

# Height k of n steps in volts; the top step is exactly VDD.
proc ::harc::glitch::height {step steps vdd} {
    if {![string is integer -strict $step] || ![string is integer -strict $steps]
            || $steps < 1 || $step < 1} {
        error "glitch: height step '$step' of '$steps' is not a positive whole step"
    }
    if {$step > $steps} {
        error "glitch: height step $step of $steps is above VDD"
    }
    if {$step == $steps} {
        return [expr {double($vdd)}]
    }
    return [expr {$vdd * $step / double($steps)}]
}

# Corner points of a trapezoid from base, width at half height, starting
# at start: each edge the smaller of the edge time and the width, the
# plateau the width less one edge. A plateau of zero is a triangle.
proc ::harc::glitch::points {base height width start vdd} {
    variable edge
    if {$height > $vdd * (1 + 1e-9)} {
        error "glitch: height $height V is above VDD $vdd V"
    }
    if {$height <= 0 || $width <= 0} {
        error "glitch: height $height V and width $width s must both be positive"
    }
    set rise [expr {min($edge, $width)}]
    set plateau [expr {$width - $rise}]
    if {$plateau < -1e-18} {
        error "glitch: width $width s leaves a plateau of $plateau s"
    }
    set peak [expr {$base > 0 ? $base - $height : $base + $height}]
    set times [list 0 $start [expr {$start + $rise}]]
    set values [list $base $base $peak]
    if {$plateau > 1e-18} {
        lappend times [expr {$start + $rise + $plateau}]
        lappend values $peak
    }
    lappend times [expr {$start + 2 * $rise + $plateau}]
    lappend values $base
    set previous -1
    set found {}
    foreach time $times value $values {
        if {$time <= $previous} {
            error "glitch: corner times [join $times] do not increase"
        }
        set previous $time
        lappend found [format %.6g $time] [format %.6g $value]
    }
    return $found
}

# deck

proc ::harc::glitch::node {port} {
    return [string tolower $port]
}

proc ::harc::glitch::kitNetlist {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "glitch: PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    if {![file readable $path]} {
        error "glitch: the kit's cell netlist $path cannot be read"
    }
    return $path
}

# A deck holds one cell in one state with the glitch input flat at its
# level; each run alters the source.
proc ::harc::glitch::deck {cell corner plan netlist {limits ""}} {
    set title "[dict get $cell name] glitch [dict get $plan direction] on [dict get $plan input] in state\
        [dict get $plan label] at $corner"
    set lines [concat [list $title] \
        [setup $cell $corner [dict get $plan state] $netlist $limits [dict get $plan input]] [list .end]]
    return "[join $lines \n]\n"
}

# Lines between the title and .end, shared with the charge bench. Every
# input is flat at its level, the one named glitch from a PWL source that
# a run can alter. .ic starts the storage node and its complement at the
# held value.
proc ::harc::glitch::setup {cell corner state netlist {limits ""} {glitch ""}} {
    variable load
    variable loads
    variable options
    set name [dict get $cell name]
    set setting [corner $corner $limits]
    set vdd [dict get $setting vdd]
    set inputs [::harc::describe::inputs $cell]
    set output [lindex [dict get $cell nextstate] 0]
    lassign [dict get $cell storage] storage complement
    lassign $state vector held

    set lines [list [::harc::spice::models [dict get $setting process]] \
        ".include $netlist" \
        ".include [kitNetlist]" \
        ".temp [dict get $setting temp]" \
        ".option $options" \
        ".param vdd=$vdd"]

    set ports [dict get [::harc::spice::subcircuit $netlist $name] ports]
    foreach port $ports {
        set kind [dict get [dict get $cell ports] [string toupper $port]]
        switch -- $kind {
            power {lappend lines "V[node $port] [node $port] 0 {vdd}"}
            ground {lappend lines "V[node $port] [node $port] 0 0"}
        }
    }
    foreach input $inputs level $vector {
        set value [expr {$level ? $vdd : 0}]
        if {$input eq $glitch} {
            lappend lines "Vglitch [node $input] 0 PWL(0 $value 1e-9 $value)"
        } else {
            lappend lines "V[node $input] [node $input] 0 $value"
        }
    }
    lappend lines "Xdut [join [lmap port $ports {node $port}]] $name"
    set power [node [lindex [dict keys [dict filter [dict get $cell ports] value power]] 0]]
    set ground [node [lindex [dict keys [dict filter [dict get $cell ports] value ground]] 0]]
    for {set index 1} {$index <= $loads} {incr index} {
        lappend lines "Xload$index load$index [node $output] $power $ground $load"
    }

    # the output holds held; the storage node is the output or its complement
    set levels [dict create $output $held]
    if {$storage eq $output} {
        dict set levels $complement [expr {1 - $held}]
    } else {
        dict set levels $storage [expr {1 - $held}]
    }
    set conditions {}
    dict for {net level} $levels {
        set where [expr {$net in [dict keys [dict get $cell ports]] ? [node $net] : "xdut.[node $net]"}]
        lappend conditions "v($where)=[expr {$level ? $vdd : 0}]"
    }
    lappend lines ".ic [join $conditions]"
    return $lines
}

# runs

# Context of one deck's session: the corner's VDD, the base level of the
# glitch input, the output node and the value it holds.
proc ::harc::glitch::context {cell corner plan {limits ""}} {
    set setting [corner $corner $limits]
    set vdd [dict get $setting vdd]
    set level [expr {[dict get $plan direction] eq "down"}]
    return [dict create vdd $vdd base [expr {$level ? $vdd : 0.0}] \
        output [node [lindex [dict get $cell nextstate] 0]] held [dict get $plan held]]
}

# One run at a height in volts and a width in seconds. The result is a dict
# of upset (0 or 1), the output before the glitch and 3 ns after it, and
# its furthest excursion toward the other rail; a failed run is an error.
proc ::harc::glitch::simulate {sessionName context height width} {
    upvar 1 $sessionName session
    variable start
    variable window
    variable limit
    variable margin
    variable step
    dict with context {}
    set corners [points $base $height $width $start $vdd]
    set end [expr {$start + $width}]
    set late [expr {$end + $window}]
    set stop [expr {$late + 10e-12}]
    set before [expr {$start - 1e-12}]
    set far [expr {$held ? "min" : "max"}]
    set commands [list "alter @vglitch\[pwl\] = \[ [join $corners] \]" \
        "tran $step [format %.6g $stop]" \
        "meas tran pre find v($output) at=[format %.6g $before]" \
        "meas tran late find v($output) at=[format %.6g $late]" \
        "meas tran far $far v($output) from=[format %.6g $start] to=[format %.6g $stop]" \
        "destroy all"]
    lassign [::harc::spice::ask session $commands -limit $limit -require {pre late far}] status outcome
    if {$status ne "ok"} {
        error $outcome
    }
    set rail [expr {$held ? $vdd : 0.0}]
    set pre [dict get $outcome pre]
    if {abs($pre - $rail) > $margin * $vdd} {
        error "glitch: the output is at $pre V before the glitch, not within [expr {$margin * 100}] % of $rail V"
    }
    set lateValue [dict get $outcome late]
    set upset [expr {$held ? $lateValue < $vdd / 2.0 : $lateValue > $vdd / 2.0}]
    return [dict create upset $upset pre $pre late $lateValue far [dict get $outcome far]]
}

# searches

# Least index of an ordered list of count points at which probe upsets, by
# bisection, assuming that every point above an upset upsets too; count + 1
# when none does. probe is called with an index from 1 to count.
proc ::harc::glitch::bisect {count probe} {
    set low 0
    set high [expr {$count + 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[{*}$probe $middle]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return $high
}

# A deck's searches record every run in runs, a list of {height width
# upset late far} in volts and ps.
proc ::harc::glitch::probe {sessionName context recordName height width} {
    upvar 1 $sessionName session $recordName record
    set result [simulate session $context $height [expr {$width * 1e-12}]]
    lappend record [list [format %.6g $height] $width [dict get $result upset] \
        [format %.4f [dict get $result late]] [format %.4f [dict get $result far]]]
    return [dict get $result upset]
}

# coarse frontier: at each width the least upsetting height step, or none
proc ::harc::glitch::coarseFrontier {sessionName context recordName} {
    upvar 1 $sessionName session $recordName record
    variable coarse
    set steps [dict get $coarse heights]
    set vdd [dict get $context vdd]
    set found {}
    foreach width [dict get $coarse widths] {
        set least [bisect $steps [list apply {{sessionName context recordName steps vdd width step} {
            upvar 2 $sessionName session $recordName record
            ::harc::glitch::probe session $context record [::harc::glitch::height $step $steps $vdd] $width
        }} session $context record $steps $vdd $width]]
        lappend found $width [expr {$least > $steps ? "none" : $least}]
    }
    return $found
}

# The frontier is monotone in height and in width, so the walk starts at
# the top step and the narrowest width, goes one width wider after a held
# run and one step lower after an upset. Once the lowest step upsets, every
# wider width upsets there too and is not run. probe is called with a step
# and a width and returns 1 on an upset.
proc ::harc::glitch::staircase {steps widths probe} {
    set step $steps
    set found {}
    foreach width $widths {
        while {$step >= 1 && [{*}$probe $step $width]} {
            incr step -1
        }
        lappend found $width [expr {$step == $steps ? "none" : $step + 1}]
    }
    return $found
}

proc ::harc::glitch::stairFrontier {sessionName context recordName} {
    upvar 1 $sessionName session $recordName record
    variable coarse
    set steps [dict get $coarse heights]
    set vdd [dict get $context vdd]
    return [staircase $steps [dict get $coarse widths] [list apply {{sessionName context recordName steps vdd step width} {
        upvar 2 $sessionName session $recordName record
        ::harc::glitch::probe session $context record [::harc::glitch::height $step $steps $vdd] $width
    }} session $context record $steps $vdd]]
}

# every coarse point run, for the test of the searches
proc ::harc::glitch::coarseGrid {sessionName context recordName} {
    upvar 1 $sessionName session $recordName record
    variable coarse
    set steps [dict get $coarse heights]
    set vdd [dict get $context vdd]
    set found {}
    foreach width [dict get $coarse widths] {
        set least none
        for {set step $steps} {$step >= 1} {incr step -1} {
            if {[probe session $context record [height $step $steps $vdd] $width]} {
                set least $step
            }
        }
        lappend found $width $least
    }
    return $found
}

# least upsetting width in whole ps at one height, or none
proc ::harc::glitch::criticalWidth {sessionName context recordName height} {
    upvar 1 $sessionName session $recordName record
    variable widths
    set from [dict get $widths from]
    set count [expr {[dict get $widths to] - $from + 1}]
    set least [bisect $count [list apply {{sessionName context recordName height from index} {
        upvar 2 $sessionName session $recordName record
        ::harc::glitch::probe session $context record $height [expr {$from + $index - 1}]
    }} session $context record $height $from]]
    return [expr {$least > $count ? "none" : $from + $least - 1}]
}

# The runs that prove a committed critical width at full height: one
# picosecond below must hold and the width itself upset. A width of none
# must hold at the widest, and the narrowest has nothing below it.
proc ::harc::glitch::sides {width} {
    variable widths
    set from [dict get $widths from]
    set to [dict get $widths to]
    if {$width eq "none"} {
        return [list $to 0]
    }
    if {![string is digit -strict $width] || $width < $from || $width > $to} {
        error "glitch: committed critical width '$width' is neither none nor a whole number of ps from $from to $to"
    }
    set width [scan $width %d]
    if {$width == $from} {
        return [list $width 1]
    }
    return [list [expr {$width - 1}] 0 $width 1]
}

proc ::harc::glitch::bracket {sessionName context recordName width} {
    upvar 1 $sessionName session $recordName record
    set runs {}
    set bad 0
    foreach {asked expected} [sides $width] {
        set result [simulate session $context [dict get $context vdd] [expr {$asked * 1e-12}]]
        set upset [dict get $result upset]
        lappend record [list [format %.6g [dict get $context vdd]] $asked $upset \
            [format %.4f [dict get $result late]] [format %.4f [dict get $result far]]]
        lappend runs [dict create width $asked upset $upset late [format %.4f [dict get $result late]]]
        if {$upset != $expected} {
            set bad 1
        }
    }
    return [dict create runs $runs brackets [expr {!$bad}]]
}

proc ::harc::glitch::describeRuns {runs} {
    join [lmap run $runs {
        format "at %s ps %s (output %s V after the window)" [dict get $run width] \
            [expr {[dict get $run upset] ? "upset" : "held"}] [dict get $run late]
    }] ", "
}

# One deck's study. The coarse frontier is walked as a staircase, or by
# -method bisection or grid; -search finds the critical width at full
# height by bisection, and -width runs a committed one either side. -cell
# gives the description as a dict, for a circuit without a file.
proc ::harc::glitch::study {cellPath netlist corner index args} {
    set options [::harc::spice::readOptions "glitch study" $args \
        [dict create -dir "" -limits "" -method staircase -search 0 -width "" -cell ""]]
    set method [dict get $options -method]
    if {$method ni {staircase bisection grid}} {
        error "glitch: method '$method' is not staircase, bisection or grid"
    }
    if {[dict get $options -search] ni {0 1}} {
        error "glitch: -search is 0 or 1, not '[dict get $options -search]'"
    }
    if {[dict get $options -search] && [dict get $options -width] ne ""} {
        error "glitch: a study either searches its critical width or runs a committed one, not both"
    }
    set cell [dict get $options -cell]
    if {$cell eq ""} {
        set cell [::harc::describe::load $cellPath]
    }
    set netlist [file normalize $netlist]
    set plan [lindex [plan $cell] $index]
    if {$plan eq ""} {
        error "glitch: [dict get $cell name] has no glitch $index"
    }
    set dir [dict get $options -dir]
    if {$dir eq ""} {
        error "glitch: a study needs its run folder"
    }
    set committed [dict get $options -width]
    if {$committed ne ""} {
        sides $committed
    }
    file mkdir $dir
    set deck [file join $dir glitch.cir]
    set channel [open $deck w]
    puts -nonewline $channel [deck $cell $corner $plan $netlist [dict get $options -limits]]
    close $channel
    set context [context $cell $corner $plan [dict get $options -limits]]
    set found [dict create cell [dict get $cell name] corner $corner label [dict get $plan label] \
        input [dict get $plan input] direction [dict get $plan direction] vdd [dict get $context vdd]]

    set record {}
    set session [::harc::spice::start $deck -dir $dir]
    try {
        switch -- $method {
            staircase {dict set found frontier [stairFrontier session $context record]}
            bisection {dict set found frontier [coarseFrontier session $context record]}
            grid {dict set found frontier [coarseGrid session $context record]}
        }
        if {[dict get $options -search]} {
            dict set found critical_width [criticalWidth session $context record [dict get $context vdd]]
        }
        if {$committed ne ""} {
            set check [bracket session $context record $committed]
            dict set found critical_width $committed
            dict set found check [dict get $check runs]
            if {![dict get $check brackets]} {
                dict set found problem "[dict get $cell name] state [dict get $plan label] glitch\
                    [dict get $plan direction] on [dict get $plan input] at $corner: the committed critical\
                    width $committed ps no longer brackets: [describeRuns [dict get $check runs]]; run make hardening-update"
            }
        }
    } finally {
        catch {::harc::spice::stop $session}
    }
    dict set found record $record
    dict set found runs [llength $record]
    return $found
}
