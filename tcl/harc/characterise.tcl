namespace eval ::harc::characterise {
    namespace import ::harc::describe::inputs ::harc::describe::vectors
    variable root [file normalize [file join [file dirname [info script]] .. ..]]

    variable corners {
        typ_1p20V_25C {process tt vdd 1.2 temp 25}
        slow_1p08V_125C {process ss vdd 1.08 temp 125}
        fast_1p32V_m40C {process ff vdd 1.32 temp -40}
    }

    # the kit cell whose tables give the index of every table here
    variable reference sg13g2_inv_1

    # time after an edge that leaves the output alone, as signoff's arcs
    # check waits at least this long between the steps of a path
    variable quiet 2e-9

    # time after the ramp of an edge that switches the output; the output
    # must be within settled of its rail when the next edge starts
    variable settle {1e-9 + load * 2.5e4}
    variable settled 0.02

    # the step bound keeps the 20 to 80 % time of the fastest output edges
    # within about 1 % of a run with ten times finer steps
    variable options "method=gear reltol=1e-3 trtol=0.15"
    variable maxStep 10e-12

    # agreement that the index is refined for, as a share of signoff's
    # 5 % or 2 ps, so that its own runs may differ a little from these
    variable tolerance {share 0.05 floor 2e-12 margin 0.5}

    # Midpoints are simulated in one interval of each axis, the last of the
    # slews and the first of the loads, the only ones where C2_X1 bent at
    # any corner; a bend found there adds the midpoint to the arc's index.
    variable checked {slew end load 0}

    # active-low controls and the output value their low level forces
    variable controls {RESET_B 0 SET_B 1}

    variable mostWorkers 8
    variable runs 0
    variable busy 0.0
}

# kit conventions

proc ::harc::characterise::kitLibrary {corner} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "characterise: PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib \
        sg13g2_stdcell_$corner.lib]
}

proc ::harc::characterise::numbers {text what} {
    set values [split [string map {" " ""} $text] ,]
    foreach value $values {
        if {![string is double -strict $value]} {
            error "characterise: $what holds '$value', which is not a number"
        }
    }
    return $values
}

# Units, thresholds and slew derate are read from the library head and the
# index from the reference cell's delay and power tables.
proc ::harc::characterise::conventions {path} {
    variable reference
    if {[catch {open $path} channel]} {
        error "characterise: cannot read the kit's Liberty $path"
    }
    set text [read $channel]
    close $channel
    set head [string range $text 0 [string first "cell (" $text]]
    set found [dict create]

    foreach key {time_unit voltage_unit current_unit leakage_power_unit pulling_resistance_unit} {
        if {![regexp -line "^\\s*$key\\s*:\\s*\"(\[^\"\]+)\"\\s*;" $head -> value]} {
            error "characterise: $path has no $key"
        }
        dict set found $key $value
    }
    if {![regexp -line {^\s*capacitive_load_unit\s*\(\s*([0-9.]+)\s*,\s*(\w+)\s*\)\s*;} $head -> size name]} {
        error "characterise: $path has no capacitive_load_unit"
    }
    dict set found capacitive_load_unit [list $size $name]

    foreach key {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library nom_process nom_temperature nom_voltage
    } {
        if {![regexp -line "^\\s*$key\\s*:\\s*(\[-+0-9.eE\]+)\\s*;" $head -> value]} {
            error "characterise: $path has no $key"
        }
        dict set found $key $value
    }

    set start [string first "cell ($reference)" $text]
    if {$start < 0} {
        error "characterise: $path has no cell $reference"
    }
    set body [string range $text $start [expr {$start + 20000}]]
    foreach {group key} {cell_rise delay rise_power power} {
        set pattern [string map [list GROUP $group] \
            {GROUP\s*\((\w+)\)\s*\{\s*index_1\s*\("([^"]+)"\);\s*index_2\s*\("([^"]+)"\);}]
        if {![regexp $pattern $body -> template first second]} {
            error "characterise: $reference in $path has no $group table"
        }
        dict set found $key [dict create template $template \
            slews [numbers $first "index_1 of $reference $group"] \
            loads [numbers $second "index_2 of $reference $group"]]
    }
    if {![regexp {power_lut_template\s*\((\w+)\)\s*\{\s*variable_1\s*:\s*input_transition_time\s*;\s*index_1\s*\("([^"]+)"\)} $head -> name slews]} {
        error "characterise: $path has no one-axis power template"
    }
    dict set found passive [dict create template $name \
        slews [numbers $slews "index_1 of $name"]]
    if {[dict get $found delay slews] ne [dict get $found passive slews]} {
        error "characterise: $path: the slews of $name differ from the delay tables'"
    }
    return $found
}

# a unit such as "1ns", "1pW" or {1 pf} in seconds, watts or farads
proc ::harc::characterise::scale {unit} {
    set unit [string tolower [join $unit ""]]
    if {![regexp {^([0-9.]+)([munpf]?)(s|v|a|w|f|ohm)$} $unit -> size prefix kind]} {
        error "characterise: unit '$unit' cannot be read"
    }
    set factor [dict get {"" 1 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} $prefix]
    return [expr {$size * $factor}]
}

# arcs and paths

proc ::harc::characterise::output {cell} {
    set outputs {}
    dict for {port kind} [dict get $cell ports] {
        if {$kind eq "output"} {lappend outputs $port}
    }
    if {[llength $outputs] != 1} {
        error "characterise: [dict get $cell name] has [llength $outputs] outputs, and one is handled"
    }
    set stated [lindex [dict get $cell nextstate] 0]
    if {$stated ne [lindex $outputs 0]} {
        error "characterise: [dict get $cell name]: nextstate names $stated, not the output [lindex $outputs 0]"
    }
    return $stated
}

# next value of the output from a vector (a list in input order) and the
# stored value, which may be empty where it is not known
proc ::harc::characterise::following {cell vector stored} {
    output $cell
    set found [lmap guess [expr {$stored eq "" ? {0 1} : [list $stored]}] {
        ::harc::describe::following $cell $vector $guess
    }]
    return [expr {[lindex $found 0] == [lindex $found end] ? [lindex $found 0] : ""}]
}


# every state (vector and stored value) that a path from power-up reaches;
# power-up is a vector that sets the output by itself
proc ::harc::characterise::states {cell} {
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
proc ::harc::characterise::route {cell start goal} {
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
    error "characterise: [dict get $cell name]: no path reaches $goal"
}

# every reachable state in which the pin moving to edge moves the output,
# as {vector before, in input order} and the output after
proc ::harc::characterise::flips {cell pin edge} {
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
proc ::harc::characterise::sides {cell pin edge} {
    return [lsort -unique [lmap flip [flips $cell $pin $edge] {lindex $flip 0}]]
}

# the output edge that the pin moving to edge gives; empty where it never
# moves the output, and an error where it moves it both ways
proc ::harc::characterise::outputEdge {cell pin edge} {
    set found [lsort -unique [lmap flip [flips $cell $pin $edge] {lindex $flip 1}]]
    if {[llength $found] > 1} {
        error "characterise: [dict get $cell name]: $pin moving to $edge moves the output both ways, and non-unate pins are not handled"
    }
    return [lindex $found 0]
}

# Control pins follow the kit's names: RESET_B low must force the output
# to 0 and SET_B low to 1, whatever the other inputs and the stored value.
# Their forcing edge is a clear or preset arc, the other edge a release.
proc ::harc::characterise::control {cell pin} {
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
                error "characterise: [dict get $cell name]: $pin low does not force the output to $forced at [join $vector {}] with $stored stored"
            }
        }
    }
    return $forced
}

# timing type and sense of the arc from pin moving to edge
proc ::harc::characterise::arcKind {cell pin edge} {
    set output [outputEdge $cell $pin $edge]
    if {$output eq ""} {
        error "characterise: [dict get $cell name]: $pin moving to $edge never moves the output"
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
proc ::harc::characterise::condition {cell pin vectors} {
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

# One case for each pin and side state: power-up, the moves to the side
# state of the pin's rise, its rise, the moves to the side state of its fall
# and its fall. A pin with several side states for an edge gets a case for
# each; the first is the pin's main case and the table of an arc takes the
# slowest of its cases. A pin that only one edge of moves the output is
# moved back at the end, so that both of its edges give a capacitance.
proc ::harc::characterise::cases {cell} {
    set names [inputs $cell]
    set found {}
    foreach pin $names {
        set at [lsearch -exact $names $pin]
        set rises [sides $cell $pin 1]
        set falls [sides $cell $pin 0]
        set count [expr {max([llength $rises], [llength $falls])}]
        if {!$count} {
            error "characterise: [dict get $cell name]: $pin never moves the output"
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
proc ::harc::characterise::moves {cell path measured} {
    set names [inputs $cell]
    set found {}
    set index 0
    foreach before [lrange $path 0 end-1] after [lrange $path 1 end] {
        lassign $before old stored
        lassign $after new next
        set changed [lmap name $names a $old b $new {expr {$a != $b ? $name : [continue]}}]
        if {[llength $changed] != 1} {
            error "characterise: [dict get $cell name]: step $index of the path moves [llength $changed] inputs"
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

# decks

proc ::harc::characterise::ports {netlist name} {
    if {[catch {open $netlist} channel]} {
        error "characterise: cannot read the extracted netlist $netlist"
    }
    set text [read $channel]
    close $channel
    if {![regexp -nocase -line "^\\.subckt\\s+$name\\s+(.*)\$" $text -> ports]} {
        error "characterise: $netlist has no .subckt $name"
    }
    return [string trim $ports]
}

proc ::harc::characterise::node {port} {
    return [string tolower $port]
}

proc ::harc::characterise::deck {cell case corner kit netlist} {
    variable corners
    variable quiet
    variable settle
    variable options
    variable maxStep
    set name [dict get $cell name]
    set setting [dict get $corners $corner]
    set vdd [dict get $setting vdd]
    set output [node [output $cell]]
    set pin [dict get $case pin]
    set moves [dict get $case moves]
    set span [expr {([dict get $kit slew_upper_threshold_pct_rise] \
        - [dict get $kit slew_lower_threshold_pct_rise]) / 100.0}]
    set derate [dict get $kit slew_derate_from_library]

    set lines [list "$name arcs of $pin at $corner" \
        [::harc::spice::models [dict get $setting process]] \
        ".include $netlist" \
        ".temp [dict get $setting temp]" \
        ".option $options" \
        ".param vdd=$vdd slew=1e-10 load=1e-15" \
        ".param ramp={slew * $derate / $span} settle={$settle} quiet=$quiet" \
        ".param t0=1e-10"]

    # schedule
    set index 0
    foreach move $moves {
        set wait [expr {[dict get $move switches] ? "settle" : "quiet"}]
        lappend lines ".param t[expr {$index + 1}]={t$index+ramp+$wait}"
        incr index
    }
    set last $index

    # sources
    set ports [ports $netlist $name]
    set supplies {}
    foreach port $ports {
        set kind [dict get [dict get $cell ports] $port]
        if {$kind eq "power"} {
            lappend lines "V[node $port] [node $port] 0 {vdd}"
            lappend supplies $port
        } elseif {$kind eq "ground"} {
            lappend lines "V[node $port] [node $port] 0 0"
        }
    }
    if {[llength $supplies] != 1} {
        error "characterise: $name has [llength $supplies] power ports, and one is handled"
    }
    set supply [node [lindex $supplies 0]]
    set first [lindex [dict get $case path] 0 0]
    foreach input [inputs $cell] level $first {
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
        ".tran 1p {t$last+10p} 0 $maxStep"

    # measures
    set lines [concat $lines [measures $moves $kit $output $supply]]
    lappend lines ".end"
    return "[join $lines \n]\n"
}

proc ::harc::characterise::measures {moves kit output supply} {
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

proc ::harc::characterise::required {moves} {
    set names initial
    set index 0
    foreach move $moves {
        if {[dict get $move measured]} {
            lappend names delay$index slew$index
        }
        lappend names supply$index charge$index final$index window$index
        incr index
    }
    return $names
}

# measures of one run, as a list with a dict for each move

# The output must start and end each window within settled of the rail
# that the function gives, so that a window too short for a heavy load or a
# state that the cell loses fails here instead of giving a wrong figure.
proc ::harc::characterise::digest {measures moves path vdd derate} {
    variable settled
    foreach key [required $moves] {
        if {![dict exists $measures $key]} {
            error "characterise: measure $key is missing"
        }
        set value [dict get $measures $key]
        if {![string is double -strict $value]} {
            error "characterise: measure $key is '$value', which is not a number"
        }
    }
    set expected [lindex $path 0 1]
    set initial [dict get $measures initial]
    if {abs($initial - $expected * $vdd) > $settled * $vdd} {
        error "characterise: the output starts at $initial V, not at [format %g [expr {$expected * $vdd}]] V"
    }
    set found {}
    set index 0
    foreach move $moves {
        set window [dict get $measures window$index]
        set energy [expr {-$vdd * [dict get $measures supply$index]}]
        set charge [expr {-[dict get $measures charge$index]}]
        set level [lindex $path [expr {$index + 1}] 1]
        set volts [dict get $measures final$index]
        if {abs($volts - $level * $vdd) > $settled * $vdd} {
            error "characterise: after move $index ([dict get $move pin] to [dict get $move edge])\
                the output is at $volts V, not within [format %g [expr {100 * $settled}]] % of [format %g [expr {$level * $vdd}]] V"
        }
        set item [dict create energy $energy charge $charge window $window]
        if {[dict get $move measured]} {
            set slew [expr {[dict get $measures slew$index] / $derate}]
            if {$slew <= 0} {
                error "characterise: move $index gives a slew of $slew s"
            }
            dict set item delay [dict get $measures delay$index]
            dict set item slew $slew
        }
        lappend found $item
        incr index
    }
    return $found
}

# pool

proc ::harc::characterise::workers {} {
    variable mostWorkers
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        set count 1
    }
    return [expr {min($count, $mostWorkers)}]
}

# Each task is a dict with deck, runs and require (batched, with alterparam
# and reset), deck and require alone (one run), or call and source (a
# command run after sourcing the files, given -dir and returning a dict
# that counts its ngspice runs in runs). Tasks go to a bounded
# pool of child tclsh processes, each with its own run folder and one
# ngspice process at a time. The result holds, for each task, its runs'
# measures; any failed run fails the whole call.
proc ::harc::characterise::pool {tasks folder {count ""}} {
    variable root
    variable runs
    variable busy
    if {$count eq ""} {
        set count [workers]
    }
    ::harc::spice::checkEnvironment
    set state [namespace current]::poolState
    upvar #0 $state pool
    array unset pool
    array set pool [list next 0 running 0 done 0 failures {} freed {} event 0]
    set results [lrepeat [llength $tasks] {}]
    set free {}
    for {set slot 1} {$slot <= $count} {incr slot} {
        lappend free $slot
    }

    set spice [file join $root tcl harc spice.tcl]
    while {$pool(done) < [llength $tasks]} {
        while {$pool(next) < [llength $tasks] && [llength $free] && ![llength $pool(failures)]} {
            set free [lassign $free slot]
            set index $pool(next)
            incr pool(next)
            set task [lindex $tasks $index]
            set dir [file join $folder worker-$slot]
            set script [list source $spice]
            if {[dict exists $task call]} {
                foreach part [dict get $task source] {
                    append script \n [list source $part]
                }
                append script \n [list set work [concat [dict get $task call] [list -dir $dir]]]
            } elseif {[dict exists $task runs]} {
                append script \n [list set work [list ::harc::spice::batch [dict get $task deck] \
                    [dict get $task runs] -dir $dir -require [dict get $task require]]]
            } else {
                append script \n [list set work [list ::harc::spice::run [dict get $task deck] \
                    -dir $dir -require [dict get $task require]]]
            }
            append script \n {
                set started [clock milliseconds]
                if {[catch $work result]} {
                    puts [list failed $result]
                    exit 1
                }
                puts [list done [expr {[clock milliseconds] - $started}] $result]
            }
            set channel [open |[list [info nameofexecutable] << $script 2>@1] r]
            set pool(output,$channel) ""
            fconfigure $channel -blocking 0
            fileevent $channel readable [list [namespace current]::collect $channel $index $slot]
            incr pool(running)
        }
        if {$pool(running) == 0} break
        vwait ${state}(event)
        foreach slot $pool(freed) {
            lappend free $slot
        }
        set pool(freed) {}
    }

    if {[llength $pool(failures)]} {
        set messages [lrange $pool(failures) 0 5]
        error "characterise: [llength $pool(failures)] ngspice tasks failed:\n[join $messages \n]"
    }
    for {set index 0} {$index < [llength $tasks]} {incr index} {
        lassign $pool(result,$index) elapsed outcome
        set busy [expr {$busy + $elapsed / 1000.0}]
        set task [lindex $tasks $index]
        if {[dict exists $task call]} {
            incr runs [dict get $outcome runs]
            lset results $index $outcome
        } elseif {[dict exists $task runs]} {
            incr runs [llength [dict get $task runs]]
            set number 0
            set measures {}
            foreach item $outcome {
                incr number
                lassign $item status value
                if {$status ne "ok"} {
                    error "characterise: run $number of [dict get $task deck] failed: $value"
                }
                lappend measures $value
            }
            lset results $index $measures
        } else {
            incr runs
            lset results $index [list $outcome]
        }
    }
    array unset pool
    return $results
}

proc ::harc::characterise::collect {channel index slot} {
    upvar #0 [namespace current]::poolState pool
    append pool(output,$channel) [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set failed [catch {close $channel} message]
    set text [string trim $pool(output,$channel)]
    unset pool(output,$channel)
    if {!$failed && [string is list $text] && [llength $text] == 3 && [lindex $text 0] eq "done"} {
        set pool(result,$index) [lrange $text 1 2]
    } else {
        lappend pool(failures) "task $index: $text"
    }
    incr pool(running) -1
    incr pool(done)
    lappend pool(freed) $slot
    set pool(event) 1
}

# tables

proc ::harc::characterise::key {slew load} {
    return [list [format %.6g $slew] [format %.6g $load]]
}

proc ::harc::characterise::middles {index} {
    set found {}
    foreach a [lrange $index 0 end-1] b [lrange $index 1 end] {
        lappend found [format %.6g [expr {($a + $b) / 2.0}]]
    }
    return $found
}

# The state whose value is the largest, as {state value}. values is a dict
# of state and value; ties keep the first.
proc ::harc::characterise::slowest {values} {
    if {![dict size $values]} {
        error "characterise: no state to choose from"
    }
    set best ""
    dict for {state value} $values {
        if {![string is double -strict $value]} {
            error "characterise: state $state has the value '$value', which is not a number"
        }
        if {$best eq "" || $value > [lindex $best 1]} {
            set best [list $state $value]
        }
    }
    return $best
}

# A table from points, a dict of {slew load} and value, over the index;
# each row is one slew. A point missing from the index fails.
proc ::harc::characterise::table {points slews loads what} {
    set rows {}
    foreach slew $slews {
        set row {}
        foreach load $loads {
            set key [key $slew $load]
            if {![dict exists $points $key]} {
                error "characterise: $what has no value at slew $slew, load $load"
            }
            set value [dict get $points $key]
            if {![string is double -strict $value]} {
                error "characterise: $what at slew $slew, load $load is '$value', which is not a number"
            }
            lappend row $value
        }
        lappend rows $row
    }
    return $rows
}

proc ::harc::characterise::missed {simulated interpolated} {
    variable tolerance
    set allowed [expr {[dict get $tolerance margin] * max([dict get $tolerance share] * abs($simulated), [dict get $tolerance floor])}]
    return [expr {abs($simulated - $interpolated) > $allowed}]
}

# the middle of the checked interval of an index
proc ::harc::characterise::checkedMiddle {index which} {
    variable checked
    set at [dict get $checked $which]
    if {$at eq "end"} {
        set at [expr {[llength $index] - 2}]
    }
    if {$at < 0 || $at > [llength $index] - 2} {
        error "characterise: the $which index [list $index] has no interval $at"
    }
    return [lindex [middles $index] $at]
}

# The middle of the checked slew interval (at each load) and of the checked
# load interval (at each slew), where the straight line between the two
# grid points misses the simulated delay or slew by more than the
# tolerance; each is added to the index.
proc ::harc::characterise::bends {points slews loads} {
    set middle [checkedMiddle $slews slew]
    set at [lsearch -exact [middles $slews] $middle]
    set a [lindex $slews $at]
    set b [lindex $slews $at+1]
    set extraSlews {}
    foreach load $loads {
        foreach quantity {delay slew} {
            set low [dict get $points [key $a $load] $quantity]
            set high [dict get $points [key $b $load] $quantity]
            set value [dict get $points [key $middle $load] $quantity]
            if {[missed $value [expr {($low + $high) / 2.0}]]} {
                lappend extraSlews $middle
            }
        }
    }
    set middle [checkedMiddle $loads load]
    set at [lsearch -exact [middles $loads] $middle]
    set a [lindex $loads $at]
    set b [lindex $loads $at+1]
    set extraLoads {}
    foreach slew $slews {
        foreach quantity {delay slew} {
            set low [dict get $points [key $slew $a] $quantity]
            set high [dict get $points [key $slew $b] $quantity]
            set value [dict get $points [key $slew $middle] $quantity]
            if {[missed $value [expr {($low + $high) / 2.0}]]} {
                lappend extraLoads $middle
            }
        }
    }
    return [list [lsort -real -unique $extraSlews] [lsort -real -unique $extraLoads]]
}

proc ::harc::characterise::merge {index extra} {
    return [lsort -real -unique [concat $index $extra]]
}

# characterisation

# each characterising process has its own folder, so that two of them
# (make -j runs lib and baseline together) never share a worker folder
proc ::harc::characterise::folder {} {
    variable root
    return [file join $root build characterise run-[pid]]
}

# Runs are spread into chunks, each one ngspice process. Taking every
# n-th run mixes light and heavy loads in every chunk.
proc ::harc::characterise::chunks {runs count} {
    set parts [expr {max(1, min($count, [llength $runs]))}]
    set found {}
    for {set part 0} {$part < $parts} {incr part} {
        set chunk {}
        for {set at $part} {$at < [llength $runs]} {incr at $parts} {
            lappend chunk [lindex $runs $at]
        }
        lappend found $chunk
    }
    return $found
}

proc ::harc::characterise::write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Runs every job, a list of dicts with deck, moves, path, vdd, derate and
# runs (a list of {key parameters}), and every single run (dicts with deck
# and require) in one pool. The result has, for each job, a dict of key and
# the digested moves, and then the measures of each single run.
proc ::harc::characterise::simulate {jobs {singles {}}} {
    set workers [workers]
    set total 0
    foreach job $jobs {
        incr total [llength [dict get $job runs]]
    }
    set size [expr {max(8, ($total + 3 * $workers - 1) / (3 * $workers))}]
    set tasks {}
    set owners {}
    set number 0
    foreach job $jobs {
        set count [expr {([llength [dict get $job runs]] + $size - 1) / $size}]
        foreach chunk [chunks [dict get $job runs] $count] {
            lappend tasks [dict create deck [dict get $job deck] \
                runs [lmap run $chunk {lindex $run 1}] \
                require [required [dict get $job moves]]]
            lappend owners [list $number [lmap run $chunk {lindex $run 0}]]
        }
        incr number
    }
    set results [pool [concat $tasks $singles] [folder] $workers]
    set alone [lrange $results [llength $tasks] end]

    set found [lrepeat [llength $jobs] {}]
    foreach owner $owners measures [lrange $results 0 [llength $tasks]-1] {
        lassign $owner number keys
        set job [lindex $jobs $number]
        set points [lindex $found $number]
        foreach key $keys item $measures {
            if {[catch {
                digest $item [dict get $job moves] [dict get $job path] \
                    [dict get $job vdd] [dict get $job derate]
            } digested]} {
                error "characterise: [dict get $job deck] at slew and load $key: $digested"
            }
            dict set points $key $digested
        }
        lset found $number $points
    }
    return [list $found [lmap measures $alone {lindex $measures 0}]]
}

# a cell's description and extracted netlist, or those given for a
# reference circuit that is not one of the library's cells
proc ::harc::characterise::origin {name given what} {
    variable root
    if {[dict exists $given $name]} {
        return [dict get $given $name $what]
    }
    if {$what eq "cell"} {
        return [::harc::describe::load [file join $root cells $name.tcl]]
    }
    return [file join $root build extracted $name.spice]
}

# the grid of a case in index units: every slew and load, and for a main
# case also the checked midpoints of each axis
proc ::harc::characterise::grid {slews loads main} {
    set points {}
    foreach slew $slews {
        foreach load $loads {
            lappend points [list $slew $load]
        }
    }
    if {$main} {
        set middle [checkedMiddle $slews slew]
        foreach load $loads {
            lappend points [list $middle $load]
        }
        set middle [checkedMiddle $loads load]
        foreach slew $slews {
            lappend points [list $slew $middle]
        }
    }
    return $points
}

proc ::harc::characterise::runsAt {points timeUnit loadUnit} {
    return [lmap point $points {
        lassign $point slew load
        list [key $slew $load] [dict create \
            slew [format %.6g [expr {$slew * $timeUnit}]] \
            load [format %.6g [expr {$load * $loadUnit}]]]
    }]
}

# Planned ngspice runs of characterising the named cells at the given
# corners (default all three), from their cases and the kit's index: each
# case at most its grid and the points that the bends of its arcs can add
# (one midpoint of each axis), and one leakage run for each cell.
proc ::harc::characterise::planned {names {only ""} {given {}}} {
    variable corners
    set selected [expr {$only eq "" ? [dict keys $corners] : $only}]
    set total 0
    foreach corner $selected {
        if {![dict exists $corners $corner]} {
            error "characterise: unknown corner '$corner', expected one of [join [dict keys $corners] {, }]"
        }
        set kit [conventions [kitLibrary $corner]]
        set slews [dict get $kit delay slews]
        set loads [dict get $kit delay loads]
        set most [expr {([llength $slews] + 1) * ([llength $loads] + 1)}]
        foreach name $names {
            set cell [origin $name $given cell]
            incr total [expr {[llength [cases $cell]] * $most + 1}]
        }
    }
    return $total
}

# Liberty data of every cell at every corner: a dict of corner and
# {conventions, cells}, with each cell's timing, power and leakage.
proc ::harc::characterise::run {names {only ""} {given {}}} {
    variable corners
    variable root
    set selected [expr {$only eq "" ? [dict keys $corners] : $only}]
    file delete -force [folder]
    set jobs {}
    set leakageTasks {}
    set context {}
    foreach corner $selected {
        if {![dict exists $corners $corner]} {
            error "characterise: unknown corner '$corner', expected one of [join [dict keys $corners] {, }]"
        }
        set kit [conventions [kitLibrary $corner]]
        set setting [dict get $corners $corner]
        if {abs([dict get $kit nom_voltage] - [dict get $setting vdd]) > 1e-6
                || abs([dict get $kit nom_temperature] - [dict get $setting temp]) > 1e-6} {
            error "characterise: the kit's $corner Liberty is at [dict get $kit nom_voltage] V,\
                [dict get $kit nom_temperature] C, not at the corner's"
        }
        dict set context $corner kit $kit
        set timeUnit [scale [dict get $kit time_unit]]
        set loadUnit [scale [dict get $kit capacitive_load_unit]]
        set slews [dict get $kit delay slews]
        set loads [dict get $kit delay loads]
        foreach name $names {
            set cell [origin $name $given cell]
            set netlist [origin $name $given netlist]
            set number 0
            foreach case [cases $cell] {
                set deck [file join [folder] decks $corner $name-[dict get $case pin]-[incr number].cir]
                write $deck [deck $cell $case $corner $kit $netlist]
                lappend jobs [dict create corner $corner cell $name case $case deck $deck \
                    moves [dict get $case moves] path [dict get $case path] \
                    vdd [dict get $setting vdd] derate [dict get $kit slew_derate_from_library] \
                    runs [runsAt [grid $slews $loads [dict get $case main]] $timeUnit $loadUnit]]
            }
            set deck [file join [folder] decks $corner $name-leakage.cir]
            set leakage [leakageDeck $cell $corner $netlist]
            write $deck [dict get $leakage text]
            lappend leakageTasks [dict create corner $corner cell $name deck $deck \
                require [dict get $leakage require] states [dict get $leakage states]]
        }
    }

    # grid, midpoints and leakage in one pool
    lassign [simulate $jobs [lmap task $leakageTasks {dict filter $task key deck require}]] \
        results leakageResults

    # bends of each arc, from the midpoints of its main case
    set extra {}
    foreach job $jobs points $results {
        if {![dict get $job case main]} continue
        set kit [dict get $context [dict get $job corner] kit]
        foreach edge {1 0} {
            set move [measuredMove [dict get $job moves] $edge]
            if {$move eq ""} continue
            set edgePoints [dict map {key moves} $points {lindex $moves $move}]
            set arc [list [dict get $job corner] [dict get $job cell] [dict get $job case pin] \
                [dict get [lindex [dict get $job moves] $move] output]]
            dict set extra $arc [bends $edgePoints [dict get $kit delay slews] [dict get $kit delay loads]]
        }
    }

    # every case of an arc runs at the points its bends added
    set second {}
    set index 0
    foreach job $jobs points $results {
        set kit [dict get $context [dict get $job corner] kit]
        set slews [dict get $kit delay slews]
        set loads [dict get $kit delay loads]
        set moreSlews {}
        set moreLoads {}
        foreach arc [arcsOf $job] {
            lassign [dict get $extra $arc] arcSlews arcLoads
            lappend moreSlews {*}$arcSlews
            lappend moreLoads {*}$arcLoads
        }
        set wanted {}
        foreach point [concat \
                [grid [lsort -real -unique $moreSlews] [merge $loads $moreLoads] 0] \
                [grid [merge $slews $moreSlews] [lsort -real -unique $moreLoads] 0]] {
            if {![dict exists $points [key {*}$point]] && $point ni $wanted} {
                lappend wanted $point
            }
        }
        if {[llength $wanted]} {
            lappend second $index
            dict set job runs [runsAt $wanted [scale [dict get $kit time_unit]] \
                [scale [dict get $kit capacitive_load_unit]]]
            lset jobs $index $job
        }
        incr index
    }
    if {[llength $second]} {
        set more [lindex [simulate [lmap index $second {lindex $jobs $index}]] 0]
        foreach index $second points $more {
            lset results $index [dict merge [lindex $results $index] $points]
        }
    }

    # per corner and cell
    set data [dict create]
    foreach corner $selected {
        dict set data $corner conventions [dict get $context $corner kit]
        foreach name $names {
            set cell [origin $name $given cell]
            set owned {}
            set extras {}
            foreach job $jobs points $results {
                if {[dict get $job corner] eq $corner && [dict get $job cell] eq $name} {
                    lappend owned [list $job $points]
                    foreach arc [arcsOf $job] {
                        dict set extras [lrange $arc 2 3] [dict get $extra $arc]
                    }
                }
            }
            foreach task $leakageTasks measures $leakageResults {
                if {[dict get $task corner] eq $corner && [dict get $task cell] eq $name} {
                    set leakage [leakagePower $task $measures]
                }
            }
            dict set data $corner cells $name [describeCell $cell $owned $extras $leakage \
                [dict get $context $corner kit]]
        }
    }
    return $data
}

# arcs that a job measures, each as {corner cell pin output-edge}
proc ::harc::characterise::arcsOf {job} {
    set found {}
    foreach edge {1 0} {
        set move [measuredMove [dict get $job moves] $edge]
        if {$move eq ""} continue
        lappend found [list [dict get $job corner] [dict get $job cell] [dict get $job case pin] \
            [dict get [lindex [dict get $job moves] $move] output]]
    }
    return $found
}

proc ::harc::characterise::measuredMove {moves edge} {
    set index 0
    foreach move $moves {
        if {[dict get $move measured] && [dict get $move edge] == $edge} {
            return $index
        }
        incr index
    }
    return ""
}

# the cell's Liberty data from its digested runs at one corner; extras
# holds the added slews and loads of each arc, keyed by pin and output edge

proc ::harc::characterise::describeCell {cell owned extras leakage kit} {
    set output [output $cell]
    set slews [dict get $kit delay slews]
    set loads [dict get $kit delay loads]
    set vdd [dict get [lindex $owned 0 0] vdd]
    set timeUnit [scale [dict get $kit time_unit]]
    set loadUnit [scale [dict get $kit capacitive_load_unit]]
    set first [key [lindex $slews 0] [lindex $loads 0]]

    # arcs: each related pin and output edge, from the slowest of its cases
    set arcs {}
    set byArc {}
    foreach entry $owned {
        lassign $entry job points
        set case [dict get $job case]
        set pin [dict get $case pin]
        foreach edge {1 0} {
            set move [measuredMove [dict get $job moves] $edge]
            if {$move eq ""} continue
            set out [dict get [lindex [dict get $job moves] $move] output]
            dict lappend byArc [list $pin $out] [dict create \
                when [dict get $case when $edge] move $move points $points \
                kind [arcKind $cell $pin $edge] after [lindex [dict get $job path] $move+1]]
        }
    }
    dict for {arc candidates} $byArc {
        lassign $arc pin edge
        lassign [dict get $extras $arc] extraSlews extraLoads
        set arcSlews [merge $slews $extraSlews]
        set arcLoads [merge $loads $extraLoads]
        set delays {}
        set transitions {}
        set energies {}
        foreach slew $arcSlews {
            foreach load $arcLoads {
                set key [key $slew $load]
                set values {}
                set number 0
                foreach candidate $candidates {
                    set points [dict get $candidate points]
                    if {![dict exists $points $key]} {
                        error "characterise: [dict get $cell name] $pin to $output has no run at slew $slew, load $load"
                    }
                    dict set values $number [dict get [lindex [dict get $points $key] [dict get $candidate move]] delay]
                    incr number
                }
                set candidate [lindex $candidates [lindex [slowest $values] 0]]
                set item [lindex [dict get $candidate points $key] [dict get $candidate move]]
                dict set delays $key [dict get $item delay]
                dict set transitions $key [dict get $item slew]
                set energy [internal $item [dict get $candidate after] $leakage]

                # a rising output takes the load's C V2 from the supply
                if {$edge} {
                    set energy [expr {$energy - $load * $loadUnit * $vdd ** 2}]
                }
                dict set energies $key $energy
            }
        }
        set kind [dict get [lindex $candidates 0] kind]
        lappend arcs [dict create pin $pin edge $edge when [dict get [lindex $candidates 0] when] \
            sense [dict get $kind sense] type [dict get $kind type] \
            slews $arcSlews loads $arcLoads \
            delay [scaled [table $delays $arcSlews $arcLoads "$pin to $output delay"] $timeUnit] \
            slew [scaled [table $transitions $arcSlews $arcLoads "$pin to $output slew"] $timeUnit] \
            energy [scaled [table $energies $slews $loads "$pin to $output energy"] [energyUnit $kit]]]
    }

    # input pins: capacitance from every edge at the first grid point, and
    # the energy of the edges that leave the output alone
    set pins {}
    foreach pin [inputs $cell] {
        set charges {0 {} 1 {}}
        set quiet {}
        foreach entry $owned {
            lassign $entry job points
            set index 0
            foreach move [dict get $job moves] {
                if {[dict get $move pin] eq $pin} {
                    set item [lindex [dict get $points $first] $index]
                    dict lappend charges [dict get $move edge] [expr {abs([dict get $item charge]) / $vdd}]
                    if {![dict get $move switches]} {
                        set group [list [dict get $move edge] [dict get $move side]]
                        foreach slew $slews {
                            set item [lindex [dict get $points [key $slew [lindex $loads 0]]] $index]
                            dict lappend quiet $group $slew \
                                [internal $item [lindex [dict get $job path] $index+1] $leakage]
                        }
                    }
                }
                incr index
            }
        }
        if {![llength [dict get $charges 0]] || ![llength [dict get $charges 1]]} {
            error "characterise: [dict get $cell name] $pin never rises and falls in the runs"
        }
        set rise [expr {[mean [dict get $charges 1]] / $loadUnit}]
        set fall [expr {[mean [dict get $charges 0]] / $loadUnit}]
        set hidden {}
        dict for {group list} $quiet {
            set values {}
            foreach slew $slews {
                set found {}
                foreach {at energy} $list {
                    if {$at eq $slew} {lappend found $energy}
                }
                lappend values [expr {[mean $found] / [energyUnit $kit]}]
            }
            lappend hidden [dict create edge [lindex $group 0] when [lindex $group 1] values $values]
        }
        dict set pins $pin [dict create rise $rise fall $fall \
            capacitance [expr {($rise + $fall) / 2.0}] hidden $hidden]
    }

    return [dict create name [dict get $cell name] output $output inputs [inputs $cell] \
        statetable [statetable $cell] arcs $arcs pins $pins leakage $leakage]
}

# energy from the supply over a move's window, less the leakage of the
# state that the move leaves
proc ::harc::characterise::internal {item state leakage} {
    foreach entry $leakage {
        lassign $entry vector stored total supply
        if {[list $vector $stored] eq $state} {
            return [expr {[dict get $item energy] - $supply * [dict get $item window]}]
        }
    }
    error "characterise: no leakage figure for the state $state"
}

proc ::harc::characterise::mean {values} {
    if {![llength $values]} {
        error "characterise: no values to average"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc ::harc::characterise::scaled {rows unit} {
    return [lmap row $rows {lmap value $row {expr {$value / $unit}}}]
}

proc ::harc::characterise::energyUnit {kit} {
    return [expr {[scale [dict get $kit capacitive_load_unit]] * [scale [dict get $kit voltage_unit]] ** 2}]
}

# statetable rows: L or H where the inputs set the state, N where it holds
proc ::harc::characterise::statetable {cell} {
    set rows {}
    foreach vector [vectors [llength [inputs $cell]]] {
        set low [following $cell $vector 0]
        set high [following $cell $vector 1]
        if {$low == $high} {
            set next [expr {$low ? "H" : "L"}]
        } elseif {$low == 0 && $high == 1} {
            set next N
        } else {
            error "characterise: [dict get $cell name] toggles its state at [join $vector {}], which a statetable row here cannot say"
        }
        lappend rows [list [lmap level $vector {expr {$level ? "H" : "L"}}] $next]
    }
    return $rows
}

# leakage

# One run holds a copy of the cell in every reachable state, each with its
# own sources. The state that the inputs do not set is held by a nodeset
# on the output and on its partner in the keeper loop.
proc ::harc::characterise::leakageDeck {cell corner netlist} {
    variable corners
    set name [dict get $cell name]
    set setting [dict get $corners $corner]
    set vdd [dict get $setting vdd]
    set output [output $cell]
    lassign [dict get $cell storage] storage complement
    if {$output eq $complement} {
        set inner $storage
    } elseif {$output eq $storage} {
        set inner $complement
    } else {
        error "characterise: $name stores on $storage and $complement, and the output is neither"
    }
    set ports [ports $netlist $name]
    set lines [list "$name leakage in every state at $corner" \
        [::harc::spice::models [dict get $setting process]] \
        ".include $netlist" \
        ".temp [dict get $setting temp]"]
    set prints {}
    set require {}
    set states [states $cell]
    set number 0
    foreach state $states {
        lassign $state vector stored
        set levels [dict create $output $stored]
        foreach pin [inputs $cell] level $vector {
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

proc ::harc::characterise::leakagePower {task measures} {
    variable settled
    variable corners
    set vdd [dict get $corners [dict get $task corner] vdd]
    set found {}
    set number 0
    foreach state [dict get $task states] {
        lassign $state vector stored
        foreach key [list p$number s$number q$number] {
            if {![dict exists $measures $key]} {
                error "characterise: leakage measure $key is missing"
            }
        }
        set volts [dict get $measures q$number]
        if {abs($volts - $stored * $vdd) > $settled * $vdd} {
            error "characterise: in the leakage run the output of state [join $vector {}] is at $volts V, not at [format %g [expr {$stored * $vdd}]] V"
        }
        lappend found [list $vector $stored [dict get $measures p$number] [dict get $measures s$number]]
        incr number
    }
    return $found
}

# worker count and figures of the last characterisation
proc ::harc::characterise::figures {} {
    variable runs
    variable busy
    return [dict create runs $runs core_seconds [format %.1f $busy]]
}
