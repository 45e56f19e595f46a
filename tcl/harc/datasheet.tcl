namespace eval ::harc::datasheet {
    namespace import ::harc::describe::vectors ::harc::describe::following
    variable nominal {slew 0.0966 load 0.0234}
}

foreach {part command} {walk ::harc::walk::control} {
    if {[info commands $command] eq ""} {
        source [file join [file dirname [info script]] $part.tcl]
    }
}

# commit

# The short hash of HEAD in root. A tree with changes, untracked files
# included, is refused unless allowed, and is then named as such.
proc ::harc::datasheet::commit {root {allowChanges 0}} {
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        error "datasheet: $root is not at a commit: $commit"
    }
    if {[catch {exec git -C $root status --porcelain} changes]} {
        error "datasheet: cannot read the state of $root: $changes"
    }
    if {$changes eq ""} {
        return $commit
    }
    if {!$allowChanges} {
        set count [llength [split $changes \n]]
        error "datasheet: $root has uncommitted changes in $count [expr {$count == 1 ? "file" : "files"}] at $commit; commit them first, or pass --uncommitted"
    }
    return "$commit with uncommitted changes"
}

# function

proc ::harc::datasheet::ports {cell kind} {
    set found {}
    dict for {port value} [dict get $cell ports] {
        if {$value eq $kind} {
            lappend found $port
        }
    }
    return $found
}

proc ::harc::datasheet::output {cell} {
    set name [lindex [dict get $cell nextstate] 0]
    if {$name eq ""} {
        error "datasheet: [dict get $cell name] has no nextstate"
    }
    if {$name ni [ports $cell output]} {
        error "datasheet: [dict get $cell name]: nextstate names $name, which is not an output"
    }
    return $name
}

# Next state for every input vector, in binary order of the inputs: 0, 1,
# or the output's name where the cell holds its value.
proc ::harc::datasheet::functionTable {cell} {
    set rows {}
    foreach vector [vectors [llength [ports $cell input]]] {
        set low [following $cell $vector 0]
        set high [following $cell $vector 1]
        if {$low == $high} {
            lappend rows [list $vector $low]
        } elseif {$low == 0} {
            lappend rows [list $vector [output $cell]]
        } else {
            error "datasheet: [dict get $cell name] toggles at [join $vector {}], which the table cannot say"
        }
    }
    return $rows
}

# The fewest cubes (levels 0, 1 or - for each input) that together hold
# exactly the given vectors, each as large as it can be.
proc ::harc::datasheet::cover {count vectors} {
    set cubes {{}}
    for {set at 0} {$at < $count} {incr at} {
        set cubes [concat {*}[lmap cube $cubes {
            list [linsert $cube end 0] [linsert $cube end 1] [linsert $cube end -]
        }]]
    }
    set inside {}
    foreach cube $cubes {
        set members [members $cube]
        if {[llength [lmap member $members {expr {$member in $vectors ? [continue] : $member}}]] == 0} {
            lappend inside [list [llength [lsearch -all -not -exact $cube -]] $cube $members]
        }
    }
    set primes {}
    foreach entry $inside {
        set larger 0
        foreach other $inside {
            if {[lindex $other 1] ne [lindex $entry 1] && [contains [lindex $other 1] [lindex $entry 1]]} {
                set larger 1
                break
            }
        }
        if {!$larger} {
            lappend primes $entry
        }
    }
    set primes [lsort -integer -index 0 $primes]
    for {set size 1} {$size <= [llength $primes]} {incr size} {
        foreach choice [choices [llength $primes] $size] {
            set covered {}
            foreach index $choice {
                lappend covered {*}[lindex $primes $index 2]
            }
            if {[llength [lsort -unique $covered]] == [llength [lsort -unique $vectors]]} {
                return [lmap index $choice {lindex $primes $index 1}]
            }
        }
    }
    return {}
}

proc ::harc::datasheet::members {cube} {
    set found {{}}
    foreach level $cube {
        set levels [expr {$level eq "-" ? {0 1} : [list $level]}]
        set found [concat {*}[lmap vector $found {lmap value $levels {linsert $vector end $value}}]]
    }
    return $found
}

proc ::harc::datasheet::contains {outer inner} {
    foreach a $outer b $inner {
        if {$a ne "-" && $a ne $b} {
            return 0
        }
    }
    return 1
}

# index sets of the given size, in order
proc ::harc::datasheet::choices {count size} {
    if {$size == 0} {
        return {{}}
    }
    set found {}
    for {set first 0} {$first <= $count - $size} {incr first} {
        foreach rest [choices [expr {$count - $first - 1}] [expr {$size - 1}]] {
            lappend found [concat $first [lmap index $rest {expr {$index + $first + 1}}]]
        }
    }
    return $found
}

# "A and B are both 0 and SET_B is 1"
proc ::harc::datasheet::phrase {inputs cube} {
    set groups [dict create]
    foreach pin $inputs level $cube {
        if {$level ne "-"} {
            dict lappend groups $level $pin
        }
    }
    set parts {}
    dict for {level pins} $groups {
        switch [llength $pins] {
            1 {lappend parts "[lindex $pins 0] is $level"}
            2 {lappend parts "[join $pins { and }] are both $level"}
            default {lappend parts "[join [lrange $pins 0 end-1] {, }] and [lindex $pins end] are all $level"}
        }
    }
    return [join $parts " and "]
}

proc ::harc::datasheet::sentence {cell} {
    set inputs [ports $cell input]
    set output [output $cell]
    set sets {0 {} 1 {}}
    set holds 0
    foreach row [functionTable $cell] {
        lassign $row vector next
        if {$next eq $output} {
            set holds 1
        } else {
            dict lappend sets $next $vector
        }
    }
    set parts {}
    foreach level {1 0} {
        set vectors [dict get $sets $level]
        if {![llength $vectors]} continue
        set cubes [cover [llength $inputs] $vectors]
        set when [join [lmap cube $cubes {phrase $inputs $cube}] " or when "]
        lappend parts [expr {[llength $parts] ? "to $level when $when" : "$output is driven to $level when $when"}]
    }
    if {$holds} {
        lappend parts "and holds its value otherwise."
        return [join $parts ", "]
    }
    return "[join $parts {, }]."
}

# Asynchronous controls of the cell, each with the value that it forces
# on the output while it is 0. A control that does not force one value for
# every other input and stored value is an error.
proc ::harc::datasheet::forcing {cell} {
    set found {}
    foreach pin [ports $cell input] {
        set forced [::harc::walk::control $cell $pin]
        if {$forced ne ""} {
            dict set found $pin $forced
        }
    }
    return $found
}

# What the output does when the control rises, for every vector of the
# other inputs, with any other control held at 1: rows of the vector and
# the words for the move.
proc ::harc::datasheet::release {cell control} {
    set inputs [ports $cell input]
    set forced [dict get [forcing $cell] $control]
    set others [lsearch -all -inline -not -exact $inputs $control]
    set controls [dict keys $::harc::walk::controls]
    set free [lmap pin $others {expr {$pin in $controls ? [continue] : $pin}}]
    set rows {}
    foreach vector [vectors [llength $free]] {
        set levels [dict create $control 1]
        foreach pin $free level $vector {
            dict set levels $pin $level
        }
        set full [lmap pin $inputs {expr {[dict exists $levels $pin] ? [dict get $levels $pin] : 1}}]
        set after [following $cell $full $forced]
        if {$after == $forced} {
            set words "stays $forced"
        } else {
            set words [expr {$after ? "rises to 1" : "falls to 0"}]
        }
        lappend rows [list $vector $words]
    }
    return [list $free $rows]
}

# Liberty figures

# figures of one cell of a library at the nominal slew and load; arcs
# holds the timing type and sense of each related pin and output edge
proc ::harc::datasheet::figures {library name} {
    variable nominal
    set cells [::harc::liberty::children $library cell [list $name]]
    if {[llength $cells] != 1} {
        error "datasheet: the Liberty holds [llength $cells] cells named $name"
    }
    set cell [lindex $cells 0]
    set result [dict create area [::harc::liberty::attribute $cell area] \
        leakage [::harc::liberty::attribute $cell cell_leakage_power] \
        capacitance {} delay {} slew {} energy {} arcs {}]
    foreach pin [::harc::liberty::children $cell pin] {
        set pin_name [lindex [dict get $pin names] 0]
        set direction [::harc::liberty::attribute $pin direction]
        if {$direction eq "input"} {
            dict set result capacitance $pin_name [::harc::liberty::attribute $pin capacitance]
            continue
        }
        if {$direction ne "output"} continue
        foreach timing [::harc::liberty::children $pin timing] {
            set related [::harc::liberty::attribute $timing related_pin]
            set type [::harc::liberty::attribute $timing timing_type combinational]
            set sense [::harc::liberty::attribute $timing timing_sense non_unate]
            foreach {kind figure edge} {cell_rise delay rise cell_fall delay fall \
                    rise_transition slew rise fall_transition slew fall} {
                foreach group [::harc::liberty::children $timing $kind] {
                    set key [list $related $edge]
                    set arc [dict create type $type sense $sense]
                    if {[dict exists $result arcs $key] && [dict get $result arcs $key] ne $arc} {
                        error "datasheet: $name has $related to $pin_name $edge arcs of two kinds,\
                            [dict values [dict get $result arcs $key]] and [dict values $arc]"
                    }
                    dict set result arcs $key $arc
                    set value [::harc::liberty::interpolate [::harc::liberty::readTable $library $group] \
                        [dict get $nominal slew] [dict get $nominal load]]
                    dict set result $figure $key [worse $result $figure $key $value]
                }
            }
        }
        foreach power [::harc::liberty::children $pin internal_power] {
            set related [::harc::liberty::attribute $power related_pin]
            foreach {kind edge} {rise_power rise fall_power fall} {
                foreach group [::harc::liberty::children $power $kind] {
                    set value [::harc::liberty::interpolate [::harc::liberty::readTable $library $group] \
                        [dict get $nominal slew] [dict get $nominal load]]
                    dict set result energy [list $related $edge] [worse $result energy \
                        [list $related $edge] $value]
                }
            }
        }
    }
    foreach figure {capacitance delay slew} {
        if {![dict size [dict get $result $figure]]} {
            error "datasheet: $name has no $figure in the Liberty"
        }
    }
    return $result
}

# several when conditions of one arc: the slower or costlier one is shown
proc ::harc::datasheet::worse {result figure key value} {
    if {[dict exists $result $figure $key] && [dict get $result $figure $key] > $value} {
        return [dict get $result $figure $key]
    }
    return $value
}

# keys {pin edge} of a figure in the order of the cell's inputs, rise first
proc ::harc::datasheet::arcKeys {cell figures figure} {
    set found {}
    foreach pin [ports $cell input] {
        foreach edge {rise fall} {
            if {[dict exists $figures $figure [list $pin $edge]]} {
                lappend found [list $pin $edge]
            }
        }
    }
    set stray [lmap key [dict keys [dict get $figures $figure]] {expr {$key in $found ? [continue] : $key}}]
    if {[llength $stray]} {
        error "datasheet: [dict get $cell name] has $figure arcs from [join [lsort -unique [lmap key $stray {lindex $key 0}]] {, }], which are not inputs"
    }
    return $found
}

# "A rise to Q fall delay, clear (ps)": the input edge follows the timing
# sense, and the timing type is named where it is not combinational
proc ::harc::datasheet::arcName {cell figures key figure unit} {
    lassign $key pin edge
    set output [output $cell]
    set arc [dict get $figures arcs $key]
    set other [expr {$edge eq "rise" ? "fall" : "rise"}]
    switch [dict get $arc sense] {
        positive_unate {set from "$pin $edge"}
        negative_unate {set from "$pin $other"}
        default {set from $pin}
    }
    set name "$from to $output $edge $figure"
    if {[dict get $arc type] ne "combinational"} {
        append name ", [dict get $arc type]"
    }
    return "$name ($unit)"
}

proc ::harc::datasheet::ps {value} {
    return [format %.1f [expr {$value * 1000.0}]]
}

proc ::harc::datasheet::ff {value} {
    return [format %.2f [expr {$value * 1000.0}]]
}

proc ::harc::datasheet::fj {value} {
    return [format %.2f [expr {$value * 1000.0}]]
}

proc ::harc::datasheet::nw {value} {
    return [format %.3f [expr {$value / 1000.0}]]
}

# sign-off values

# spec rows of the sign-off run, one value for each row and place
proc ::harc::datasheet::spec_values {path} {
    if {[catch {open $path} channel]} {
        error "datasheet: cannot read sign-off values $path; run signoff first"
    }
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "datasheet: $path does not start with the sign-off values header"
    }
    set values {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]} {
            error "datasheet: $path: cannot read '$line'"
        }
        dict set values [lindex $fields 0] [lindex $fields 1] [lindex $fields 2]
    }
    return $values
}

# The spec rows that name the cell, each with its limit and its values by
# corner. Mismatch samples at a corner are shown by the worst of them
# against the row's limit.
proc ::harc::datasheet::specRows {config values name} {
    set rows {}
    foreach row [expr {[dict exists $config arrays spec] ? [dict get $config arrays spec] : {}}] {
        if {![dict exists $row cell] || [dict get $row cell] ne $name} continue
        set row_name [dict get $row name]
        if {![dict exists $values $row_name]} {
            error "datasheet: the sign-off values hold nothing for spec row $row_name"
        }
        set limit {}
        foreach key {min max} words {{at least} {at most}} {
            if {[dict exists $row $key]} {
                lappend limit "$words [dict get $row $key]"
            }
        }
        if {![llength $limit]} {
            error "datasheet: spec row $row_name has no limit"
        }
        set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
        set least [dict exists $row min]
        set places {}
        dict for {where value} [dict get $values $row_name] {
            if {[regexp {^(\S+) sample [0-9]+$} $where -> corner]} {
                dict lappend places $corner $value
            } else {
                dict lappend places $where $value
            }
        }
        set lines {}
        dict for {corner list} $places {
            if {[llength $list] == 1} {
                lappend lines [list $corner [lindex $list 0]]
            } else {
                set words [expr {$least ? "least" : "greatest"}]
                lappend lines [list "$corner, $words of [llength $list] samples" [worst $list $least]]
            }
        }
        lappend rows [dict create name $row_name about [dict get $row about] \
            limit "[join $limit { and }][expr {$unit ne "" ? " $unit" : ""}]" unit $unit lines $lines]
    }
    return $rows
}

proc ::harc::datasheet::worst {values least} {
    set found [lindex $values 0]
    foreach value $values {
        if {$least ? $value < $found : $value > $found} {
            set found $value
        }
    }
    return $found
}

# text

proc ::harc::datasheet::table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    return $lines
}

proc ::harc::datasheet::text {cell corners libraries baseline equivalent spec sources {hardening {}}} {
    set name [dict get $cell name]
    set output [output $cell]
    set inputs [ports $cell input]
    set typical [lindex $corners 0]
    set main [dict get $libraries $typical]
    set lines [list "# $name" "" \
        "<!-- generated by [dict get $sources datasheet]; do not edit -->" "" \
        "[dict get $cell about]. [sentence $cell]" ""]

    # function
    lappend lines "## Function" "" \
        "The table gives $output after each input vector, where $output stands for the value that the cell holds." ""
    lappend lines {*}[table [concat $inputs "$output+"] [lmap row [functionTable $cell] {
        concat [lindex $row 0] [lindex $row 1]
    }]]
    dict for {control forced} [forcing $cell] {
        lassign [release $cell $control] free rows
        lappend lines "" "## Release of $control" "" \
            "$control at 0 forces $output to $forced whatever the other inputs are. The table gives what $output does when $control rises with [join $free { and }] held." ""
        lappend lines {*}[table [linsert $free end "$output after $control rises"] [lmap row $rows {
            concat [lindex $row 0] [list [lindex $row 1]]
        }]]
    }

    lappend lines "" "## Ports" ""
    set rows {}
    dict for {port kind} [dict get $cell ports] {
        lappend rows [list $port $kind]
    }
    lappend lines {*}[table {Port Direction} $rows]

    # figures at three corners
    set width [expr {[dict get $main area] / $::harc::rules::row_height}]
    lappend lines "" "## Figures" "" \
        "Area is [format %.2f [dict get $main area]] um2 ([format %.2f $width] um,\
        [expr {round($width / $::harc::rules::site_width)}] sites). Delays, slews and\
        energies are read from the Liberty tables at an input slew of 0.0966 ns and a load\
        of 0.0234 pF, from [dict get $sources lib]." ""
    set delays [arcKeys $cell $main delay]
    set energies [arcKeys $cell $main energy]
    foreach corner $corners {
        set figures [dict get $libraries $corner]
        foreach figure {delay energy} keys [list $delays $energies] {
            if {[arcKeys $cell $figures $figure] ne $keys} {
                error "datasheet: $name has the $figure arcs [arcKeys $cell $figures $figure] at $corner and $keys at $typical"
            }
        }
    }
    set rows {}
    foreach pin $inputs {
        set row [list "$pin capacitance (fF)"]
        foreach corner $corners {
            if {![dict exists $libraries $corner capacitance $pin]} {
                error "datasheet: the $corner Liberty has no capacitance of $name pin $pin"
            }
            lappend row [ff [dict get $libraries $corner capacitance $pin]]
        }
        lappend rows $row
    }
    foreach figure {delay slew} {
        foreach key $delays {
            set row [list [arcName $cell $main $key $figure ps]]
            foreach corner $corners {
                lappend row [ps [dict get $libraries $corner $figure $key]]
            }
            lappend rows $row
        }
    }
    foreach key $energies {
        set row [list "internal energy, [lindex $key 0] to $output [lindex $key 1] (fJ)"]
        foreach corner $corners {
            lappend row [fj [dict get $libraries $corner energy $key]]
        }
        lappend rows $row
    }
    set row [list "leakage, mean of states (nW)"]
    foreach corner $corners {
        lappend row [nw [dict get $libraries $corner leakage]]
    }
    lappend rows $row
    lappend lines {*}[table [concat Figure $corners] $rows]

    # sign-off benches
    lappend lines "" "## Benches" ""
    if {![llength $spec]} {
        lappend lines "No spec row of the sign-off configuration names $name yet."
    } else {
        lappend lines "Values of the spec rows that name $name, from [dict get $sources spec]. Every limit is the specification's." ""
        set rows {}
        foreach row $spec {
            foreach line [dict get $row lines] {
                lassign $line where value
                lappend rows [list [dict get $row name] $where "[format %.6g $value][expr {[dict get $row unit] ne "" ? " [dict get $row unit]" : ""}]" [dict get $row limit]]
            }
        }
        lappend lines {*}[table {{Spec row} Where Value Limit} $rows] ""
        lappend lines {*}[table {{Spec row} Measures} [lmap row $spec {list [dict get $row name] [dict get $row about]}]]
    }

    # shipped-gate equivalent
    lappend lines "" "## Beside shipped gates" "" \
        "The equivalent ${name}_BASE is [dict get $equivalent function], built from [dict get $equivalent gates] with the same ports and next-state function. It is characterised at $typical on the kit's schematic netlists (no wiring capacitance), and its figures are read from [dict get $sources baseline]. $name is characterised on its extracted netlist." ""
    set rows [list [list "area (um2)" [format %.2f [dict get $main area]] [format %.2f [dict get $baseline area]]]]
    foreach key $delays {
        if {![dict exists $baseline delay $key]} {
            error "datasheet: ${name}_BASE has no arc [lindex $key 0] to $output [lindex $key 1]"
        }
        lappend rows [list [arcName $cell $main $key delay ps] [ps [dict get $main delay $key]] \
            [ps [dict get $baseline delay $key]]]
    }
    foreach key $energies {
        if {![dict exists $baseline energy $key]} {
            error "datasheet: ${name}_BASE has no internal energy from [lindex $key 0] to $output [lindex $key 1]"
        }
        lappend rows [list "internal energy, [lindex $key 0] to $output [lindex $key 1] (fJ)" \
            [fj [dict get $main energy $key]] [fj [dict get $baseline energy $key]]]
    }
    foreach pin $inputs {
        if {![dict exists $baseline capacitance $pin]} {
            error "datasheet: ${name}_BASE has no capacitance of pin $pin"
        }
        lappend rows [list "$pin capacitance (fF)" [ff [dict get $main capacitance $pin]] \
            [ff [dict get $baseline capacitance $pin]]]
    }
    lappend rows [list "leakage, mean of states (nW)" [nw [dict get $main leakage]] [nw [dict get $baseline leakage]]]
    lappend lines {*}[table [list Figure $name "shipped gates"] $rows]
    if {[llength $hardening]} {
        lappend lines "" {*}[lrange $hardening 0 end-1]
    }
    return "[join $lines \n]\n"
}
