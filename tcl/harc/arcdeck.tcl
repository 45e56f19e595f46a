namespace eval ::harc::arcdeck {

    # time after an edge that leaves the output alone, as signoff's arcs
    # check waits at least this long between the steps of a path
    variable quiet 2e-9

    # time after the ramp of an edge that switches the output; the output
    # must be within 2 % of its rail when the next edge starts
    variable settle {1e-9 + load * 2.5e4}

    # the step bound keeps the 20 to 80 % time of the fastest output edges
    # within about 1 % of a run with ten times finer steps
    variable options "method=gear reltol=1e-3 trtol=0.15"
    variable maxStep 10e-12

    # Every wait is a multiple of 5 ps, so the steps after an edge can
    # reach the next edge or the stop time on their own, and ngspice 45 may
    # then land one rounding error short and fail on a step of that size.
    # Edges closer than minBreak count as reached, and the stop lies a
    # quarter step off the grid, where minbreak does not reach.
    variable minBreak 1e-15
    variable tail 12.5e-12
}

proc ::harc::arcdeck::node {port} {
    return [string tolower $port]
}

proc ::harc::arcdeck::ports {netlist name} {
    return [dict get [::harc::spice::subcircuit $netlist $name] ports]
}

# One transient walks the cell through every move of the walk. Inputs that
# only set up a state switch at the same slew as the measured ones. The
# transient stops just after its last measure. autostop is not used: the
# INTEG measures switch it off, and with FIND measures in their place it
# judges every measure at every step, which made a C2S_X1 walk at the fast
# corner five times slower.
proc ::harc::arcdeck::walk {cell walk corner setting kit netlist} {
    variable quiet
    variable settle
    variable options
    variable maxStep
    variable minBreak
    variable tail
    set name [dict get $cell name]
    set vdd [dict get $setting vdd]
    set output [node [::harc::walk::output $cell]]
    set moves [dict get $walk moves]
    set span [expr {([dict get $kit slew_upper_threshold_pct_rise] \
        - [dict get $kit slew_lower_threshold_pct_rise]) / 100.0}]
    set derate [dict get $kit slew_derate_from_library]

    set lines [list "$name arc walk at $corner" \
        [::harc::spice::models [dict get $setting process]] \
        ".include $netlist" \
        ".temp [dict get $setting temp]" \
        ".option $options minbreak=$minBreak" \
        ".param vdd=$vdd slew=1e-10 load=1e-15" \
        ".param ramp={slew * $derate / $span} settle={$settle} quiet=$quiet" \
        ".param t0=1e-10"]

    # Schedule. A case after the first waits a further settle before it
    # opens, so that the slow tail of the last output edge (3 % of a delay
    # of C2N_X1 at the slow corner and 0.3 pF) is over, as it is for a
    # case that starts from its operating point.
    set index 0
    foreach move $moves next [lrange $moves 1 end] {
        set wait [expr {[dict get $move switches] ? "settle" : "quiet"}]
        if {$next ne "" && [dict get $next opens]} {
            append wait +settle
        }
        lappend lines ".param t[expr {$index + 1}]={t$index+ramp+$wait}"
        incr index
    }
    set last $index

    # sources
    set supply [supply $cell]
    set ports [ports $netlist $name]
    foreach port $ports {
        if {![dict exists $cell ports $port]} {
            error "arcdeck: $netlist gives $name the port $port, which its description lacks"
        }
        switch [dict get $cell ports $port] {
            power {lappend lines "V[node $port] [node $port] 0 {vdd}"}
            ground {lappend lines "V[node $port] [node $port] 0 0"}
        }
    }
    set first [lindex [dict get $walk path] 0 0]
    foreach input [::harc::describe::inputs $cell] level $first {
        set points [list 0 [expr {$level ? "{vdd}" : 0}]]
        set index 0
        foreach move $moves {
            if {[dict get $move pin] eq $input} {
                set from [expr {[dict get $move edge] ? 0 : "{vdd}"}]
                set to [expr {[dict get $move edge] ? "{vdd}" : 0}]
                lappend points "{t$index}" $from "{t$index+ramp}" $to
            }
            incr index
        }
        lappend lines "V[node $input] [node $input] 0 PWL([join $points])"
    }
    lappend lines "Xdut [join [lmap port $ports {node $port}]] $name" \
        "Cload $output 0 {load}" \
        ".tran 1p {t$last+$tail} 0 $maxStep"

    set lines [concat $lines [measures $moves $kit $output $supply]]
    lappend lines ".end"
    return "[join $lines \n]\n"
}

proc ::harc::arcdeck::measures {moves kit output supply} {
    set lines {}
    set index 0
    foreach move $moves {
        set next [expr {$index + 1}]
        set pin [node [dict get $move pin]]
        if {[dict get $move measured]} {
            set word [expr {[dict get $move edge] ? "rise" : "fall"}]
            set outWord [expr {[dict get $move output] ? "rise" : "fall"}]
            set way [string toupper $word]
            set outWay [string toupper $outWord]
            set input [expr {[dict get $kit input_threshold_pct_$word] / 100.0}]
            set middle [expr {[dict get $kit output_threshold_pct_$outWord] / 100.0}]
            set lower [expr {[dict get $kit slew_lower_threshold_pct_$outWord] / 100.0}]
            set upper [expr {[dict get $kit slew_upper_threshold_pct_$outWord] / 100.0}]
            set from [expr {[dict get $move output] ? $lower : $upper}]
            set to [expr {[dict get $move output] ? $upper : $lower}]
            lappend lines \
                ".meas tran delay$index TRIG v($pin) VAL={vdd*$input} TD={t$index} $way=1 TARG v($output) VAL={vdd*$middle} TD={t$index} $outWay=1" \
                ".meas tran slew$index TRIG v($output) VAL={vdd*$from} TD={t$index} $outWay=1 TARG v($output) VAL={vdd*$to} TD={t$index} $outWay=1"
        }
        lappend lines \
            ".meas tran supply$index INTEG i(v$supply) FROM={t$index} TO={t$next}" \
            ".meas tran charge$index INTEG i(v$pin) FROM={t$index} TO={t$next}" \
            ".meas tran final$index FIND v($output) AT={t$next}" \
            ".meas tran window$index PARAM='t$next-t$index'"
        incr index
    }
    lappend lines ".meas tran initial FIND v($output) AT={t0}"
    return $lines
}

# measures of one move, the first move also giving the starting level
proc ::harc::arcdeck::required {move index} {
    set names {}
    if {$index == 0} {
        lappend names initial
    }
    if {[dict get $move measured]} {
        lappend names delay$index slew$index
    }
    lappend names supply$index charge$index final$index window$index
    return $names
}

proc ::harc::arcdeck::supply {cell} {
    set supplies [dict keys [dict filter [dict get $cell ports] value power]]
    if {[llength $supplies] != 1} {
        error "arcdeck: [dict get $cell name] has [llength $supplies] power ports, and one is handled"
    }
    return [node [lindex $supplies 0]]
}

# One run holds a copy of the cell in every reachable state, each with its
# own sources. The state that the inputs do not set is held by a nodeset
# on the output and on its partner in the keeper loop.
proc ::harc::arcdeck::leakage {cell corner setting netlist} {
    set name [dict get $cell name]
    set vdd [dict get $setting vdd]
    set output [::harc::walk::output $cell]
    lassign [dict get $cell storage] storage complement
    if {$output eq $complement} {
        set inner $storage
    } elseif {$output eq $storage} {
        set inner $complement
    } else {
        error "arcdeck: $name stores on $storage and $complement, and the output is neither"
    }
    set ports [ports $netlist $name]
    set lines [list "$name leakage in every state at $corner" \
        [::harc::spice::models [dict get $setting process]] \
        ".include $netlist" \
        ".temp [dict get $setting temp]"]
    set prints {}
    set require {}
    set states [::harc::walk::states $cell]
    set number 0
    foreach state $states {
        lassign $state vector stored
        set levels [dict create $output $stored]
        foreach pin [::harc::describe::inputs $cell] level $vector {
            dict set levels $pin $level
        }
        set nodes {}
        set power {}
        set supply {}
        foreach port $ports {
            set kind [dict get [dict get $cell ports] $port]
            set net [node $port]_$number
            lappend nodes $net
            switch $kind {
                power {set volts $vdd}
                ground {set volts 0}
                input {set volts [expr {[dict get $levels $port] ? $vdd : 0}]}
                default {continue}
            }
            lappend lines "V$net $net 0 $volts"
            if {$volts != 0} {
                lappend power "$volts * i(V$net)"
            }
            if {$kind eq "power"} {
                lappend supply "$volts * i(V$net)"
            }
        }
        lappend lines "Xs$number [join $nodes] $name"
        set held [expr {(1 - $stored) * $vdd}]
        lappend lines ".nodeset v(xs$number.[node $inner])=$held v([node $output]_$number)=[expr {$stored * $vdd}]"
        lappend prints "let p$number = -([join $power { + }])" "print p$number" \
            "let s$number = -([join $supply { + }])" "print s$number" \
            "let q$number = v([node $output]_$number)" "print q$number"
        lappend require p$number s$number q$number
        incr number
    }
    lappend lines ".control" "op" {*}$prints ".endc" ".end"
    return [dict create text "[join $lines \n]\n" require $require states $states]
}
