namespace eval ::harc::budget {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable cap 7000

    # ngspice runs of each CI stage; benches are counted from the sign-off
    # configuration. characterisation is the counted 803 runs of C2_X1 at
    # three corners and 267 of the shipped-gate reference at typ; hardening
    # keeps the plan's figure until its benches exist
    variable stages {
        unit 22
        layout 0
        extraction 0
        characterisation 1070
        block 0
        hardening 3600
    }
    variable required {unit layout extraction characterisation block benches hardening}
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

proc ::harc::budget::cornerNames {config} {
    set names {}
    foreach corner [dictValue [dict get $config arrays] corner] {
        if {![dict exists $corner name]} {
            error "budget: a corner has no name"
        }
        lappend names [dict get $corner name]
    }
    if {![llength $names]} {
        error "budget: the configuration has no corners"
    }
    return $names
}

# the corners at which a spec row runs its bench
proc ::harc::budget::rowCorners {config row} {
    set all [cornerNames $config]
    foreach key {at samples} {
        if {[dict exists $row $key]} {
            error "budget: spec row [dictValue $row name] sets $key, which this count does not cover"
        }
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

# Every bench deck is one ngspice run at each corner that one of its rows
# asks for, and a bench that no row reads runs at every corner. Each fault
# that fails a spec row runs that row's bench again at the row's corners.
proc ::harc::budget::benchRuns {config} {
    set arrays [dict get $config arrays]
    set benches [dict create]
    foreach bench [dictValue $arrays bench] {
        if {![dict exists $bench name]} {
            error "budget: a bench has no name"
        }
        dict set benches [dict get $bench name] {}
    }

    set rows [dict create]
    foreach row [dictValue $arrays spec] {
        if {![dict exists $row name] || ![dict exists $row figure]} {
            error "budget: a spec row has no name or no figure"
        }
        set name [dict get $row name]
        set corners [rowCorners $config $row]
        dict set rows $name $corners
        set bench [lindex [split [dict get $row figure] .] 0]
        if {[dict exists $benches $bench]} {
            dict set benches $bench [lsort -unique [concat [dict get $benches $bench] $corners]]
        }
    }

    set runs 0
    dict for {bench corners} $benches {
        if {![llength $corners]} {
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
            incr runs [llength [dict get $rows $row]]
        }
    }
    return $runs
}

# Adds the stage counts to the bench runs. The result is a dict of every
# stage's count and the total; a missing or garbled count, or a total above
# the cap, is an error.
proc ::harc::budget::total {config {stages ""} {cap ""}} {
    variable required
    if {$stages eq ""} {
        set stages $::harc::budget::stages
    }
    if {$cap eq ""} {
        set cap $::harc::budget::cap
    }
    if {[catch {dict size $stages}]} {
        error "budget: the stage counts are not a dict: '$stages'"
    }
    dict set stages benches [benchRuns $config]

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
