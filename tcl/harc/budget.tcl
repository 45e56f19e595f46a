namespace eval ::harc::budget {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable cap 7000

    # ngspice runs of the CI stages that are not counted from the
    # configuration; unit is the count of ngspice runs that one pass of
    # tests/all.tcl starts, batched runs counted one by one (49 before the
    # hardening study, 275 of tests/glitch.test, 10 of tests/glitchfull.test
    # and 3 of tests/charge.test), and faults the runs of the [[fault]]
    # entries that run a command, in the clean copy and the planted one
    # (glitch_width_doubled: the four C2_X1 studies at typ, at most 144
    # runs, and the 2 runs of its cross-check, twice)
    variable stages {
        unit 337
        layout 0
        extraction 0
        block 0
        faults 292
    }
    variable required {unit layout extraction characterisation block benches hardening faults}
    variable counted {characterisation benches hardening}

    # Hardening benches of CI, for every vulnerable state of every cell.
    # Widths and the frontier are in ps, charges in fC. The charge search
    # doubles from start to the first upset, then bisects until the bracket
    # is within resolution (a share of its lower end) of the least upset.
    # cross counts the direct runs of the second simulation, one step either
    # side of one critical width and of one critical height.
    variable hardening {
        corners {typ_1p20V_25C slow_1p08V_125C}
        heights 10
        widths {2 5 10 20 50 100 200}
        frontier {from 1 to 200 step 1}
        charge {start 0.5 cap 100 resolution 0.02}
        cross 4
    }
}

foreach {part command} {util ::harc::snap describe ::harc::describe::load spice ::harc::spice::run
        characterise ::harc::characterise::planned} {
    if {[info commands $command] eq ""} {
        source [file join [file dirname [info script]] $part.tcl]
    }
}

# sign-off configuration

# Reads the subset of TOML that the sign-off files use: [table], [[array]],
# and key = string, number, boolean or a one-line array of those. Anything
# else is refused with its line, so that a count is never taken from a file
# that was only partly understood. include files are read in place.
proc ::harc::budget::readConfig {path {seen {}}} {
    variable root
    if {[file pathtype $path] ne "absolute"} {
        set path [file join $root $path]
    }
    set path [file normalize $path]
    if {$path in $seen} {
        error "budget: $path includes itself"
    }
    if {[catch {open $path} channel]} {
        error "budget: configuration $path cannot be read"
    }
    set text [read $channel]
    close $channel

    set config [dict create top {} tables {} arrays {}]
    set where top
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        set line [string trim [stripComment $line]]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^\[\[\s*([A-Za-z_][A-Za-z0-9_.]*)\s*\]\]$} $line -> name]} {
            set entries [dictValue [dict get $config arrays] $name]
            dict set config arrays $name [linsert $entries end {}]
            set where [list array $name]
            continue
        }
        if {[regexp {^\[\s*([A-Za-z_][A-Za-z0-9_.]*)\s*\]$} $line -> name]} {
            dict set config tables $name {}
            set where [list table $name]
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+)$} $line -> key text]} {
            error "budget: $path line $lineNumber does not read as TOML: $line"
        }
        if {[catch {value $text} value]} {
            error "budget: $path line $lineNumber: $value"
        }
        switch -- [lindex $where 0] {
            top {
                dict set config top $key $value
            }
            table {
                dict set config tables [lindex $where 1] $key $value
            }
            array {
                set name [lindex $where 1]
                set entries [dict get $config arrays $name]
                set last [lindex $entries end]
                dict set last $key $value
                lset entries end $last
                dict set config arrays $name $entries
            }
        }
    }

    if {[dict exists $config top include]} {
        set included [readConfig [dict get $config top include] [linsert $seen end $path]]
        dict for {name table} [dict get $included tables] {
            if {[dict exists $config tables $name]} {
                error "budget: \[$name\] is set both in $path and in its include"
            }
            dict set config tables $name $table
        }
        dict for {name entries} [dict get $included arrays] {
            dict set config arrays $name [concat [dictValue [dict get $config arrays] $name] $entries]
        }
        dict for {key value} [dict get $included top] {
            if {[dict exists $config top $key] && $key ne "include"} {
                error "budget: $key is set both in $path and in its include"
            }
            dict set config top $key $value
        }
    }
    return $config
}

proc ::harc::budget::dictValue {dictionary key} {
    if {[dict exists $dictionary $key]} {
        return [dict get $dictionary $key]
    }
    return {}
}

proc ::harc::budget::stripComment {line} {
    set quoted 0
    set index 0
    foreach character [split $line ""] {
        if {$character eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {$character eq "#" && !$quoted} {
            return [string range $line 0 $index-1]
        }
        incr index
    }
    return $line
}

proc ::harc::budget::value {text} {
    set text [string trim $text]
    if {[regexp {^"([^"\\]*)"$} $text -> string]} {
        return $string
    }
    if {$text in {true false}} {
        return $text
    }
    if {[regexp {^[-+]?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $text]} {
        return $text
    }
    if {[regexp {^\[(.*)\]$} $text -> body]} {
        set items {}
        set body [string trim $body]
        if {$body eq ""} {
            return $items
        }
        set item ""
        set quoted 0
        foreach character [split [string trimright $body ", "] ""] {
            if {$character eq "," && !$quoted} {
                lappend items [arrayItem $item $text]
                set item ""
                continue
            }
            if {$character eq "\""} {
                set quoted [expr {!$quoted}]
            }
            append item $character
        }
        lappend items [arrayItem $item $text]
        return $items
    }
    error "value '$text' is not a string, number, boolean or one-line array"
}

proc ::harc::budget::arrayItem {item text} {
    if {[string trim $item] eq ""} {
        error "empty item in array '$text'"
    }
    if {[string match {*\[*} $item]} {
        error "nested array in '$text'"
    }
    return [value $item]
}

# run counts

# a corner may be set in the configuration and again in its include, as
# the Liberty corners are, and is one corner
proc ::harc::budget::cornerNames {config} {
    set names {}
    foreach corner [dictValue [dict get $config arrays] corner] {
        if {![dict exists $corner name]} {
            error "budget: a corner has no name"
        }
        set name [dict get $corner name]
        if {$name ni $names} {
            lappend names $name
        }
    }
    if {![llength $names]} {
        error "budget: the configuration has no corners"
    }
    return $names
}

# the corners at which a spec row runs its bench
proc ::harc::budget::rowCorners {config row} {
    set all [cornerNames $config]
    if {[dict exists $row at]} {
        error "budget: spec row [dictValue $row name] sets at, which this count does not cover"
    }
    if {![dict exists $row corners]} {
        return $all
    }
    foreach corner [dict get $row corners] {
        if {$corner ni $all} {
            error "budget: spec row [dictValue $row name] names corner '$corner', which is not configured"
        }
    }
    return [dict get $row corners]
}

# mismatch samples of a spec row, or 0 for a row without samples
proc ::harc::budget::rowSamples {row} {
    if {![dict exists $row samples]} {
        return 0
    }
    set samples [dict get $row samples]
    if {![string is digit -strict $samples] || [scan $samples %d] < 1} {
        error "budget: spec row [dictValue $row name] has samples = '$samples', which is not a positive whole number"
    }
    return [scan $samples %d]
}

# Every bench deck is one ngspice run at each corner that one of its rows
# without samples asks for, and a bench that no row reads runs at every
# corner. A row with samples runs each sample at each of its corners on its
# own. Each fault that fails a spec row runs that row again.
proc ::harc::budget::benchRuns {config} {
    set arrays [dict get $config arrays]
    set benches [dict create]
    set read {}
    foreach bench [dictValue $arrays bench] {
        if {![dict exists $bench name]} {
            error "budget: a bench has no name"
        }
        dict set benches [dict get $bench name] {}
    }

    set rows [dict create]
    set sampled 0
    foreach row [dictValue $arrays spec] {
        if {![dict exists $row name] || ![dict exists $row figure]} {
            error "budget: a spec row has no name or no figure"
        }
        set name [dict get $row name]
        set corners [rowCorners $config $row]
        set samples [rowSamples $row]
        set bench [lindex [split [dict get $row figure] .] 0]
        lappend read $bench
        if {$samples} {
            set runs [expr {$samples * [llength $corners]}]
            incr sampled $runs
        } else {
            set runs [llength $corners]
            if {[dict exists $benches $bench]} {
                dict set benches $bench [lsort -unique [concat [dict get $benches $bench] $corners]]
            }
        }
        dict set rows $name $runs
    }

    set runs $sampled
    dict for {bench corners} $benches {
        if {$bench ni $read} {
            set corners [cornerNames $config]
        }
        incr runs [llength $corners]
    }

    foreach fault [dictValue $arrays fault] {
        if {![dict exists $fault fails]} {
            continue
        }
        if {[regexp {^spec:(.+)$} [dict get $fault fails] -> row]} {
            if {![dict exists $rows $row]} {
                error "budget: fault [dictValue $fault name] fails spec row '$row', which does not exist"
            }
            incr runs [dict get $rows $row]
        }
    }
    return $runs
}

# hardening

proc ::harc::budget::cellInputs {cell} {
    set found [::harc::describe::inputs $cell]
    if {![llength $found]} {
        error "budget: [dict get $cell name] has no input"
    }
    return $found
}

# runs of a bisection for the first of count ordered points that upsets,
# where none upsetting is also an outcome
proc ::harc::budget::searchRuns {count} {
    set runs 0
    while {2 ** $runs < $count + 1} {
        incr runs
    }
    return $runs
}

# Most runs of the charge search on one node: doubling from start up to
# the cap, then a bisection of the bracket. An upset at start is reported
# as at most start, and no upset at the cap as none up to the cap, so
# neither needs a bisection.
proc ::harc::budget::chargeRuns {charge} {
    dict with charge {}
    set steps {}
    for {set value $start} {$value < $cap} {set value [expr {$value * 2.0}]} {
        lappend steps $value
    }
    lappend steps $cap
    set most [llength $steps]
    for {set at 1} {$at < [llength $steps]} {incr at} {
        set low [lindex $steps $at-1]
        set width [expr {[lindex $steps $at] - $low}]
        set runs [expr {$at + 1}]
        while {$width > $resolution * $low} {
            set width [expr {$width / 2.0}]
            incr runs
        }
        set most [expr {max($most, $runs)}]
    }
    return $most
}

proc ::harc::budget::checkHardening {config parameters} {
    foreach key {corners heights widths frontier charge cross} {
        if {![dict exists $parameters $key]} {
            error "budget: the hardening parameters have no $key"
        }
    }
    set all [cornerNames $config]
    if {![llength [dict get $parameters corners]]} {
        error "budget: the hardening parameters name no corner"
    }
    foreach corner [dict get $parameters corners] {
        if {$corner ni $all} {
            error "budget: hardening corner '$corner' is not configured"
        }
    }
    set heights [dict get $parameters heights]
    if {![string is digit -strict $heights] || [scan $heights %d] < 1} {
        error "budget: hardening heights '$heights' is not a positive whole number"
    }
    if {![llength [dict get $parameters widths]]} {
        error "budget: the hardening parameters have no width"
    }
    foreach width [dict get $parameters widths] {
        positive "hardening width" $width
    }
    foreach {part keys} {frontier {from to step} charge {start cap resolution}} {
        foreach key $keys {
            if {![dict exists $parameters $part $key]} {
                error "budget: the hardening $part has no $key"
            }
            positive "hardening $part $key" [dict get $parameters $part $key]
        }
    }
    dict with parameters frontier {
        if {$from >= $to} {
            error "budget: the hardening frontier runs from $from to $to ps"
        }
    }
    dict with parameters charge {
        if {$start >= $cap || $resolution >= 1} {
            error "budget: the charge search from $start to $cap fC at a resolution of $resolution cannot run"
        }
    }
}

proc ::harc::budget::positive {what value} {
    if {![string is double -strict $value] || $value <= 0} {
        error "budget: $what '$value' is not a positive number"
    }
}

# Glitch and charge runs of every cell in [library] cells, read from its
# description in the folder. Each glitch input of each vulnerable state
# takes the coarse grid, a bisection over the heights at each width, and a
# bisection of the width at full height; each vulnerable state takes the
# charge search on the storage node and on its complement.
proc ::harc::budget::hardeningRuns {config {descriptions ""} {parameters ""}} {
    variable root
    if {$descriptions eq ""} {
        set descriptions [file join $root cells]
    }
    if {$parameters eq ""} {
        set parameters $::harc::budget::hardening
    }
    checkHardening $config $parameters
    if {![dict exists $config tables library cells]} {
        error "budget: the configuration has no \[library\] cells"
    }
    set names [dict get $config tables library cells]
    if {![llength $names]} {
        error "budget: \[library\] cells is empty"
    }

    set frontier [dict get $parameters frontier]
    set points [expr {int(round(([dict get $frontier to] - [dict get $frontier from]) / double([dict get $frontier step]))) + 1}]
    set glitch [expr {[llength [dict get $parameters widths]] * [searchRuns [dict get $parameters heights]] \
        + [searchRuns $points]}]
    set charge [chargeRuns [dict get $parameters charge]]

    set runs 0
    foreach name $names {
        set cell [::harc::describe::load [file join $descriptions $name.tcl]]
        set states [::harc::describe::vulnerable $cell]
        if {![llength $states]} {
            error "budget: $name has no vulnerable state, so nothing of it would be hardened"
        }
        foreach state $states {
            incr runs [expr {[llength [::harc::describe::glitches $cell $state]] * $glitch + 2 * $charge}]
        }
    }
    set cross [dict get $parameters cross]
    if {![string is digit -strict $cross]} {
        error "budget: hardening cross '$cross' is not a whole number"
    }
    return [expr {$runs * [llength [dict get $parameters corners]] + $cross}]
}

# characterisation of every library cell at the characteriser's corners
proc ::harc::budget::characterisationRuns {config {descriptions ""}} {
    variable root
    if {$descriptions eq ""} {
        set descriptions [file join $root cells]
    }
    if {![dict exists $config tables library cells]} {
        error "budget: the configuration has no \[library\] cells"
    }
    set names [dict get $config tables library cells]
    set given {}
    foreach name $names {
        dict set given $name [dict create cell [::harc::describe::load [file join $descriptions $name.tcl]] netlist ""]
    }
    return [::harc::characterise::planned $names "" $given]
}

# run totals

# Adds the stage counts to the runs counted from the configuration, the
# benches and the hardening. The result is a dict of every stage's count
# and the total; a missing or garbled count, or a total above the cap, is
# an error. Options: -stages, -cap, -descriptions (the folder of the cell
# descriptions) and -hardening (the hardening parameters).
proc ::harc::budget::total {config args} {
    variable required
    variable counted
    set defaults [dict create -stages $::harc::budget::stages -cap $::harc::budget::cap \
        -descriptions "" -hardening ""]
    set options [::harc::spice::readOptions "budget total" $args $defaults]
    set stages [dict get $options -stages]
    set cap [dict get $options -cap]
    if {[catch {dict size $stages}]} {
        error "budget: the stage counts are not a dict: '$stages'"
    }
    foreach stage $counted {
        if {[dict exists $stages $stage]} {
            error "budget: stage $stage is counted from the configuration and cannot be given"
        }
    }
    dict set stages characterisation [characterisationRuns $config [dict get $options -descriptions]]
    dict set stages benches [benchRuns $config]
    dict set stages hardening [hardeningRuns $config [dict get $options -descriptions] [dict get $options -hardening]]

    set counts [dict create]
    set sum 0
    foreach stage $required {
        if {![dict exists $stages $stage]} {
            error "budget: stage $stage has no run count"
        }
        set count [dict get $stages $stage]
        if {![string is digit -strict $count]} {
            error "budget: stage $stage has the run count '$count', which is not a whole number"
        }
        dict set counts $stage $count
        incr sum $count
    }
    foreach stage [dict keys $stages] {
        if {$stage ni $required} {
            error "budget: stage '$stage' is not a CI stage"
        }
    }
    dict set counts total $sum
    if {$sum > $cap} {
        error "budget: the CI stages plan $sum ngspice runs, above the cap of $cap"
    }
    return $counts
}
