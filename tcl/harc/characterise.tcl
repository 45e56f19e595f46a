namespace eval ::harc::characterise {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]

    variable corners {
        typ_1p20V_25C {process tt vdd 1.2 temp 25}
        slow_1p08V_125C {process ss vdd 1.08 temp 125}
        fast_1p32V_m40C {process ff vdd 1.32 temp -40}
    }

    # the output must be within this share of VDD of its rail at the end
    # of every move and of the leakage run
    variable settled 0.02

    # agreement that the index is refined for, as a share of signoff's
    # 5 % or 2 ps, so that its own runs may differ a little from these
    variable tolerance {share 0.05 floor 2e-12 margin 0.5}

    # Midpoints are simulated in one interval of each axis, the last of the
    # slews and the first of the loads, the only ones where C2_X1 bent at
    # any corner; a bend found there adds the midpoint to the arc's index.
    variable checked {slew end load 0}

    # ngspice runs and core-seconds of each cell and corner in the last run
    variable spent {}
}

foreach {part command} {util ::harc::write describe ::harc::describe::load spice ::harc::spice::run
        kit ::harc::kit::conventions walk ::harc::walk::walk arcdeck ::harc::arcdeck::walk pool ::harc::pool::run} {
    if {[info commands $command] eq ""} {
        source [file join [file dirname [info script]] $part.tcl]
    }
}

# arcs of a walk

# The arcs that a walk measures, as a dict of {pin output-edge when} and
# the indices of its measured moves, one for each side state that the when
# holds. The arcs follow the order of the inputs, the rise of each input
# first, and then the walk.
proc ::harc::characterise::arcs {cell walk} {
    set found [dict create]
    foreach pin [::harc::describe::inputs $cell] {
        foreach edge {1 0} {
            set index 0
            foreach move [dict get $walk moves] {
                if {[dict get $move measured] && [dict get $move pin] eq $pin && [dict get $move edge] == $edge} {
                    dict lappend found [list $pin [dict get $move output] [dict get $move when]] $index
                }
                incr index
            }
        }
    }
    return $found
}

proc ::harc::characterise::arcName {move output} {
    set edges {0 fall 1 rise}
    return "[dict get $move pin] [dict get $edges [dict get $move edge]] to $output\
        [dict get $edges [dict get $move output]] with [dict get $move side]"
}

# measures of one run

# Every move needs its own measures, and a missing one fails the arc or
# move that it belongs to, never the point as a whole. The output must start
# and end each window within settled of the rail that the function gives,
# so that a window too short for a heavy load or a state that the cell loses
# fails here instead of giving a wrong figure. failure is ngspice's message
# for a run that it reported as failed.
proc ::harc::characterise::digest {measures walk output vdd derate {failure ""}} {
    variable settled
    set moves [dict get $walk moves]
    set path [dict get $walk path]
    set problems {}
    set index 0
    foreach move $moves {
        set missing {}
        foreach key [::harc::arcdeck::required $move $index] {
            if {![dict exists $measures $key]} {
                lappend missing $key
            } elseif {![::harc::spice::isNumber [dict get $measures $key]]} {
                lappend problems "measure $key is '[dict get $measures $key]', which is not a number"
            }
        }
        if {[llength $missing]} {
            if {[dict get $move measured]} {
                set what "arc [arcName $move $output] (move $index)"
            } else {
                set what "move $index ([dict get $move pin] to [dict get $move edge])"
            }
            lappend problems "$what has no measure [join $missing {, }]"
        }
        incr index
    }
    if {[llength $problems]} {
        if {[llength $problems] > 8} {
            set problems [linsert [lrange $problems 0 7] end "and [expr {[llength $problems] - 8}] more"]
        }
        if {$failure ne ""} {
            lappend problems $failure
        }
        error [join $problems "\n  "]
    }
    if {$failure ne ""} {
        error $failure
    }

    set expected [lindex $path 0 1]
    set initial [dict get $measures initial]
    if {abs($initial - $expected * $vdd) > $settled * $vdd} {
        error "the output starts at $initial V, not at [format %g [expr {$expected * $vdd}]] V"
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
            error "after move $index ([dict get $move pin] to [dict get $move edge])\
                the output is at $volts V, not within [format %g [expr {100 * $settled}]] % of [format %g [expr {$level * $vdd}]] V"
        }
        set item [dict create energy $energy charge $charge window $window]
        if {[dict get $move measured]} {
            set slew [expr {[dict get $measures slew$index] / $derate}]
            if {$slew <= 0} {
                error "arc [arcName $move $output] (move $index) gives a slew of $slew s"
            }
            dict set item delay [dict get $measures delay$index]
            dict set item slew $slew
        }
        lappend found $item
        incr index
    }
    return $found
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
        if {![::harc::spice::isNumber $value]} {
            error "characterise: state $state has the value '$value', which is not a number"
        }
        if {$best eq "" || $value > [lindex $best 1]} {
            set best [list $state $value]
        }
    }
    return $best
}

# the item of an arc's slowest move at one point of a walk's results
proc ::harc::characterise::slowestItem {points key indices} {
    set values {}
    foreach index $indices {
        dict set values $index [dict get [lindex [dict get $points $key] $index] delay]
    }
    set index [lindex [slowest $values] 0]
    return [list $index [lindex [dict get $points $key] $index]]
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
            if {![::harc::spice::isNumber $value]} {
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

# the grid in index units: every slew and load, and with middles also the
# checked midpoints of each axis
proc ::harc::characterise::grid {slews loads middles} {
    set points {}
    foreach slew $slews {
        foreach load $loads {
            lappend points [list $slew $load]
        }
    }
    if {$middles} {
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

# runs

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

# Runs every job, a dict with corner, cell, deck, walk, output, vdd, derate
# and runs (a list of {key parameters}), and every single run (dicts with
# corner, cell, deck and require) in one pool. The result has, for each
# job, a dict of key and the digested moves, and then the measures of each
# single run. The runs and core-seconds of each cell and corner are added
# to spent.
proc ::harc::characterise::simulate {jobs {singles {}}} {
    variable spent
    set workers [::harc::pool::workers]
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
                runs [lmap run $chunk {lindex $run 1}] require {}]
            lappend owners [list $number [lmap run $chunk {lindex $run 0}]]
        }
        incr number
    }
    set results [::harc::pool::run [concat $tasks [lmap single $singles {dict filter $single key deck require}]] \
        [folder] $workers]

    foreach owner [concat [lmap item $owners {lindex $jobs [lindex $item 0]}] $singles] \
            figures $::harc::pool::spent {
        set who [list [dict get $owner corner] [dict get $owner cell]]
        lassign [expr {[dict exists $spent $who] ? [dict get $spent $who] : {0 0.0}}] runs seconds
        dict set spent $who [list [expr {$runs + [lindex $figures 0]}] [expr {$seconds + [lindex $figures 1]}]]
    }

    set found [lrepeat [llength $jobs] {}]
    foreach owner $owners items [lrange $results 0 [llength $tasks]-1] {
        lassign $owner number keys
        set job [lindex $jobs $number]
        set points [lindex $found $number]
        foreach key $keys item $items {
            lassign $item status value partial
            if {$status eq "ok"} {
                set measures $value
                set failure ""
            } else {
                set measures $partial
                set failure $value
            }
            if {[catch {
                digest $measures [dict get $job walk] [dict get $job output] \
                    [dict get $job vdd] [dict get $job derate] $failure
            } digested]} {
                lassign $key slew load
                error "characterise: [dict get $job cell] at [dict get $job corner], slew $slew, load $load\
                    ([dict get $job deck]):\n  $digested"
            }
            dict set points $key $digested
        }
        lset found $number $points
    }
    return [list $found [lmap measures [lrange $results [llength $tasks] end] {lindex $measures 0}]]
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

# Planned ngspice runs of characterising the named cells at the given
# corners (default all three): at each corner one walk for each point of
# the kit's grid with the checked midpoints of each axis and their crossing,
# and one leakage run. The description is read, so that a cell that has no
# walk fails here.
proc ::harc::characterise::planned {names {only ""} {given {}}} {
    variable corners
    set selected [expr {$only eq "" ? [dict keys $corners] : $only}]
    set total 0
    foreach corner $selected {
        if {![dict exists $corners $corner]} {
            error "characterise: unknown corner '$corner', expected one of [join [dict keys $corners] {, }]"
        }
        set kit [::harc::kit::conventions [::harc::kit::library $corner]]
        set most [expr {([llength [dict get $kit delay slews]] + 1) * ([llength [dict get $kit delay loads]] + 1)}]
        foreach name $names {
            ::harc::walk::walk [origin $name $given cell]
            incr total [expr {$most + 1}]
        }
    }
    return $total
}

# Liberty data of every cell at every corner: a dict of corner and
# {conventions, cells}, with each cell's timing, power and leakage.
proc ::harc::characterise::run {names {only ""} {given {}}} {
    variable corners
    variable spent
    set selected [expr {$only eq "" ? [dict keys $corners] : $only}]
    set spent {}
    file delete -force [folder]
    set jobs {}
    set leakageTasks {}
    set context {}
    foreach corner $selected {
        if {![dict exists $corners $corner]} {
            error "characterise: unknown corner '$corner', expected one of [join [dict keys $corners] {, }]"
        }
        set kit [::harc::kit::conventions [::harc::kit::library $corner]]
        set setting [dict get $corners $corner]
        if {abs([dict get $kit nom_voltage] - [dict get $setting vdd]) > 1e-6
                || abs([dict get $kit nom_temperature] - [dict get $setting temp]) > 1e-6} {
            error "characterise: the kit's $corner Liberty is at [dict get $kit nom_voltage] V,\
                [dict get $kit nom_temperature] C, not at the corner's"
        }
        dict set context $corner $kit
        set timeUnit [::harc::kit::scale [dict get $kit time_unit]]
        set loadUnit [::harc::kit::scale [dict get $kit capacitive_load_unit]]
        foreach name $names {
            set cell [origin $name $given cell]
            set netlist [origin $name $given netlist]
            set walk [::harc::walk::walk $cell]
            set deck [file join [folder] decks $corner $name.cir]
            ::harc::write $deck [::harc::arcdeck::walk $cell $walk $corner $setting $kit $netlist]
            lappend jobs [dict create corner $corner cell $name deck $deck walk $walk \
                output [::harc::walk::output $cell] vdd [dict get $setting vdd] \
                derate [dict get $kit slew_derate_from_library] \
                runs [runsAt [grid [dict get $kit delay slews] [dict get $kit delay loads] 1] $timeUnit $loadUnit]]

            set deck [file join [folder] decks $corner $name-leakage.cir]
            set leakage [::harc::arcdeck::leakage $cell $corner $setting $netlist]
            ::harc::write $deck [dict get $leakage text]
            lappend leakageTasks [dict create corner $corner cell $name deck $deck \
                require [dict get $leakage require] states [dict get $leakage states]]
        }
    }

    # grid, midpoints and leakage in one pool
    lassign [simulate $jobs $leakageTasks] results leakageResults

    # bends of each arc's table, then the points they add
    set second {}
    set extras {}
    set index 0
    foreach job $jobs points $results {
        set kit [dict get $context [dict get $job corner]]
        set slews [dict get $kit delay slews]
        set loads [dict get $kit delay loads]
        set added {}
        set moreSlews {}
        set moreLoads {}
        dict for {arc indices} [arcs [origin [dict get $job cell] $given cell] [dict get $job walk]] {
            set arcPoints [dict map {key items} $points {lindex [slowestItem $points $key $indices] 1}]
            set bent [bends $arcPoints $slews $loads]
            dict set added $arc $bent
            lappend moreSlews {*}[lindex $bent 0]
            lappend moreLoads {*}[lindex $bent 1]
        }
        lappend extras $added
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
            dict set job runs [runsAt $wanted [::harc::kit::scale [dict get $kit time_unit]] \
                [::harc::kit::scale [dict get $kit capacitive_load_unit]]]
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
        dict set data $corner conventions [dict get $context $corner]
    }
    foreach job $jobs points $results added $extras {
        set corner [dict get $job corner]
        set name [dict get $job cell]
        foreach task $leakageTasks measures $leakageResults {
            if {[dict get $task corner] eq $corner && [dict get $task cell] eq $name} {
                set leakage [leakagePower $task $measures]
            }
        }
        dict set data $corner cells $name [describeCell [origin $name $given cell] $job $points $added \
            $leakage [dict get $context $corner]]
    }
    return $data
}

# Liberty assembly

# The cell's Liberty data from the digested runs of its walk at one corner;
# added holds the slews and loads that the bends of each arc added.
proc ::harc::characterise::describeCell {cell job points added leakage kit} {
    set walk [dict get $job walk]
    set moves [dict get $walk moves]
    set path [dict get $walk path]
    set output [dict get $job output]
    set vdd [dict get $job vdd]
    set slews [dict get $kit delay slews]
    set loads [dict get $kit delay loads]
    set timeUnit [::harc::kit::scale [dict get $kit time_unit]]
    set loadUnit [::harc::kit::scale [dict get $kit capacitive_load_unit]]
    set energyUnit [::harc::kit::energyUnit $kit]
    set first [key [lindex $slews 0] [lindex $loads 0]]

    # arcs: each related pin, output edge and when, from its slowest side state
    set arcs {}
    dict for {arc indices} [arcs $cell $walk] {
        lassign $arc pin edge when
        lassign [dict get $added $arc] extraSlews extraLoads
        set arcSlews [merge $slews $extraSlews]
        set arcLoads [merge $loads $extraLoads]
        set delays {}
        set transitions {}
        set energies {}
        foreach slew $arcSlews {
            foreach load $arcLoads {
                set key [key $slew $load]
                if {![dict exists $points $key]} {
                    error "characterise: [dict get $cell name] $pin to $output has no run at slew $slew, load $load"
                }
                lassign [slowestItem $points $key $indices] index item
                dict set delays $key [dict get $item delay]
                dict set transitions $key [dict get $item slew]
                set energy [internal $item [lindex $path $index+1] $leakage]

                # a rising output takes the load's C V2 from the supply
                if {$edge} {
                    set energy [expr {$energy - $load * $loadUnit * $vdd ** 2}]
                }
                dict set energies $key $energy
            }
        }
        set move [lindex $moves [lindex $indices 0]]
        set kind [::harc::walk::arcKind $cell $pin [dict get $move edge]]
        lappend arcs [dict create pin $pin edge $edge when $when \
            sense [dict get $kind sense] type [dict get $kind type] \
            slews $arcSlews loads $arcLoads \
            delay [scaled [table $delays $arcSlews $arcLoads "$pin to $output delay"] $timeUnit] \
            slew [scaled [table $transitions $arcSlews $arcLoads "$pin to $output slew"] $timeUnit] \
            energy [scaled [table $energies $slews $loads "$pin to $output energy"] $energyUnit]]
    }

    # Input pins: capacitance from every edge at the first grid point, and
    # the energy of the edges that leave the output alone. Moves that only
    # join one case to the next are left out, so that the groups are those
    # of the cases.
    set pins {}
    foreach pin [::harc::describe::inputs $cell] {
        set charges {0 {} 1 {}}
        set quiet {}
        set index 0
        foreach move $moves {
            if {[dict get $move pin] eq $pin && [dict get $move case] ne ""} {
                set item [lindex [dict get $points $first] $index]
                dict lappend charges [dict get $move edge] [expr {abs([dict get $item charge]) / $vdd}]
                if {![dict get $move switches]} {
                    set group [list [dict get $move edge] [dict get $move side]]
                    foreach slew $slews {
                        set item [lindex [dict get $points [key $slew [lindex $loads 0]]] $index]
                        dict lappend quiet $group $slew [internal $item [lindex $path $index+1] $leakage]
                    }
                }
            }
            incr index
        }
        if {![llength [dict get $charges 0]] || ![llength [dict get $charges 1]]} {
            error "characterise: [dict get $cell name] $pin never rises and falls in the walk"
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
                lappend values [expr {[mean $found] / $energyUnit}]
            }
            lappend hidden [dict create edge [lindex $group 0] when [lindex $group 1] values $values]
        }
        dict set pins $pin [dict create rise $rise fall $fall \
            capacitance [expr {($rise + $fall) / 2.0}] hidden $hidden]
    }

    return [dict create name [dict get $cell name] output $output inputs [::harc::describe::inputs $cell] \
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

# statetable rows: L or H where the inputs set the state, N where it holds
proc ::harc::characterise::statetable {cell} {
    set rows {}
    foreach vector [::harc::describe::vectors [llength [::harc::describe::inputs $cell]]] {
        set low [::harc::walk::following $cell $vector 0]
        set high [::harc::walk::following $cell $vector 1]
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
