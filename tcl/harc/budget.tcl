namespace eval ::harc::budget {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable cap 7000

    # ngspice runs of the CI stages that are not counted from the
    # configuration; unit is the count of ngspice runs that one pass of
    # tests/all.tcl starts, batched runs counted one by one and each session
    # transient as one (48 before the hardening study, 413 of
    # tests/glitch.test, 10 of tests/glitchfull.test and 18 of
    # tests/charge.test), and faults the runs of the [[fault]]
    # entries that run a command, in the clean copy and the planted one:
    # glitch_width_doubled searches the four C2_X1 studies at typ again, 16
    # staircase runs and 8 of the width bisection each, and runs the 2 of
    # its cross-check, (96 + 2) x 2; keeper_wide_hardening runs the 8
    # committed charges of C2_X1 at typ either side, 16 x 2
    variable stages {
        unit 489
        layout 0
        extraction 0
        block 0
        faults 228
    }
    variable required {unit layout extraction characterisation block benches hardening faults}
    variable counted {characterisation benches hardening}

    # Hardening in CI, for every vulnerable state of every cell at each
    # corner. The coarse frontier of each glitch input is walked as a
    # staircase from full height and the narrowest width, one width wider
    # after a held run and one height lower after an upset, so it ends
    # within heights + widths - 1 runs. The committed critical width of the
    # glitch input and the committed critical charge of the storage node
    # and of its complement are each run once either side. cross counts the
    # direct runs of the second simulation, one step either side of one
    # critical width and of one critical height.
    #
    # frontier and charge are the searches of make hardening-update, outside
    # CI, and count nothing here. Widths and the frontier are in ps, charges
    # in fC. The charge search doubles from start to the first upset, then
    # bisects until the bracket is within resolution (a share of its lower
    # end) of the least upset.
    variable hardening {
        corners {typ_1p20V_25C slow_1p08V_125C}
        heights 10
        widths {2 5 10 20 50 100 200}
        frontier {from 1 to 200 step 1}
        charge {start 0.5 cap 100 resolution 0.02}
        cross 4
    }

    # models of the kit's cell netlist and the transistors of one instance
    variable devices {
        sg13_lv_nmos 1
        sg13_lv_pmos 1
        sg13_hv_nmos 1
        sg13_hv_pmos 1
        dantenna 0
        dpantenna 0
    }

    # SPICE elements without a transistor; j, n, q and z are refused
    variable uncounted {a b c d e f g h i k l o p r s t u v w y}
}

foreach {part command} {util ::harc::snap describe ::harc::describe::load spice ::harc::spice::run
        characterise ::harc::characterise::planned dims ::harc::dims::style forks ::harc::forks::read_modules} {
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

# weighted decks

proc ::harc::budget::resolve {path} {
    variable root
    if {[file pathtype $path] ne "absolute"} {
        return [file join $root $path]
    }
    return $path
}

proc ::harc::budget::kitNetlist {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "budget: PDK_ROOT is not set, so the kit's cells cannot be counted"
    }
    return [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
}

# Where the instances of a deck are counted: cell descriptions (folders of
# NAME.tcl), subcircuits of SPICE netlists and modules of structural
# Verilog. -descriptions, -netlists and -verilog replace the project's own,
# which are cells, the kit's cell netlist and block/*.v.
proc ::harc::budget::parts {args} {
    variable root
    set options [::harc::spice::readOptions "budget parts" $args [dict create -descriptions "" -netlists "" -verilog ""]]
    set descriptions [dict get $options -descriptions]
    if {$descriptions eq ""} {
        set descriptions [list [file join $root cells]]
    }
    set netlists [dict get $options -netlists]
    if {$netlists eq ""} {
        set netlists [list [kitNetlist]]
    }
    set verilog [dict get $options -verilog]
    if {$verilog eq ""} {
        set verilog [lsort [glob -nocomplain -directory [file join $root block] *.v]]
        if {![llength $verilog]} {
            error "budget: block holds no structural Verilog"
        }
    }

    set subcircuits [dict create]
    foreach path $netlists {
        dict for {key circuit} [::harc::spice::subcircuits [resolve $path]] {
            if {[dict exists $subcircuits $key]} {
                error "budget: subcircuit [dict get $circuit name] is in both [dict get $subcircuits $key path] and $path"
            }
            dict set subcircuits $key [dict replace $circuit path $path]
        }
    }
    if {[catch {::harc::forks::read_modules [lmap path $verilog {resolve $path}]} modules]} {
        error "budget: $modules"
    }
    return [dict create descriptions [lmap folder $descriptions {resolve $folder}] \
        subcircuits $subcircuits modules $modules]
}

# {description PATH}, {subcircuit KEY} or {module NAME}, or nothing; SPICE
# names are matched without case
proc ::harc::budget::find {parts name} {
    foreach folder [dict get $parts descriptions] {
        foreach candidate [lsort -unique [list $name [string toupper $name]]] {
            set path [file join $folder $candidate.tcl]
            if {[file isfile $path]} {
                return [list description $path]
            }
        }
    }
    set key [string tolower $name]
    if {[dict exists $parts subcircuits $key]} {
        return [list subcircuit $key]
    }
    foreach module [dict keys [dict get $parts modules]] {
        if {[string equal -nocase $module $name]} {
            return [list module $module]
        }
    }
    return {}
}

# every device of a description is one transistor, and a module counts the
# leaf cells it flattens to
proc ::harc::budget::transistors {parts name {stack {}}} {
    lassign [find $parts $name] kind where
    switch -- $kind {
        description {
            return [dict size [dict get [::harc::describe::load $where] devices]]
        }
        subcircuit {
            if {$where in $stack} {
                error "budget: subcircuit $name contains itself"
            }
            set circuit [dict get $parts subcircuits $where]
            set count 0
            foreach card [dict get $circuit cards] {
                lassign $card line words
                if {[catch {element $parts $words [linsert $stack end $where]} found]} {
                    error "budget: [dict get $circuit path] line $line: [regsub {^budget: } $found {}]"
                }
                incr count $found
            }
            return $count
        }
        module {
            if {[catch {::harc::forks::flatten [dict get $parts modules] $where} flat]} {
                error "budget: module $where: $flat"
            }
            set count 0
            dict for {path cell} [dict get $flat instances] {
                if {[lindex [find $parts $cell] 0] ni {description subcircuit}} {
                    error "budget: module $where: instance $path is $cell, which is neither a HARC cell nor a kit cell"
                }
                incr count [transistors $parts $cell $stack]
            }
            return $count
        }
    }
    error "budget: $name is neither a HARC cell, a kit cell nor a block module"
}

# transistors of one element card, as {name word ...}
proc ::harc::budget::element {parts words stack} {
    variable devices
    variable uncounted
    set name [lindex $words 0]
    set letter [string tolower [string index $name 0]]
    if {$letter eq "m"} {
        return 1
    }
    if {$letter in $uncounted} {
        return 0
    }
    if {$letter ne "x"} {
        error "$name is a device that this count does not weigh"
    }

    # the subcircuit is the last word before the parameters
    set kept {}
    foreach word [lrange $words 1 end] {
        if {[string tolower $word] eq "params:"} {
            break
        }
        if {[string first = $word] < 0} {
            lappend kept $word
        }
    }
    if {[llength $kept] < 2} {
        error "$name names no subcircuit"
    }
    set model [lindex $kept end]
    if {[dict exists $devices [string tolower $model]]} {
        return [dict get $devices [string tolower $model]]
    }
    if {![llength [find $parts $model]]} {
        error "$name names $model, which is neither a HARC cell, a kit cell nor a block module"
    }
    return [transistors $parts $model $stack]
}

# Transistors of the element lines of a deck, outside .control. The first
# line is the title. A deck that defines its own subcircuit is refused,
# because its devices would be counted where they are defined and not
# where they are used.
proc ::harc::budget::countDeck {parts deck} {
    if {[catch {open [resolve $deck]} channel]} {
        error "budget: deck $deck cannot be read"
    }
    set text [read $channel]
    close $channel

    if {[catch {::harc::spice::cards $text "deck $deck" 1} cards]} {
        error "budget: [regsub {^spice: } $cards {}]"
    }

    set count 0
    set control 0
    foreach card $cards {
        lassign $card lineNumber line
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$control} {
            if {$first eq ".endc"} {
                set control 0
            }
            continue
        }
        switch -glob -- $first {
            .control {
                set control 1
            }
            .subckt - .ends {
                error "budget: deck $deck line $lineNumber: $first in a deck is not counted"
            }
            .* {}
            default {
                if {[catch {element $parts $words {}} found]} {
                    error "budget: deck $deck line $lineNumber: [regsub {^budget: } $found {}]"
                }
                incr count $found
            }
        }
    }
    if {$control} {
        error "budget: deck $deck has a .control without .endc"
    }
    return $count
}

proc ::harc::budget::libraryCells {config} {
    if {![dict exists $config tables library cells]} {
        error "budget: the configuration has no \[library\] cells"
    }
    set names [dict get $config tables library cells]
    if {![llength $names]} {
        error "budget: \[library\] cells is empty"
    }
    return $names
}

# the deck of a glitch study: the largest library cell and the load of an
# X1 output
proc ::harc::budget::oneCell {config parts} {
    variable root
    set names [libraryCells $config]
    if {![info exists ::harc::glitch::load]} {
        source [file join $root tcl harc glitch.tcl]
    }
    set largest 0
    foreach name $names {
        if {![llength [find $parts $name]]} {
            error "budget: library cell $name is neither a HARC cell, a kit cell nor a block module"
        }
        set largest [expr {max($largest, [transistors $parts $name])}]
    }
    return [expr {$largest + $::harc::glitch::loads * [transistors $parts $::harc::glitch::load]}]
}

# A deck no larger than one cell with its load is one run. A larger one
# counts its transistors over 16, rounded up, because a 320-transistor deck
# ran 13 times as long as one C-element with four inverters.
proc ::harc::budget::weight {transistors reference} {
    if {$transistors <= $reference} {
        return 1
    }
    return [expr {($transistors + 15) / 16}]
}

proc ::harc::budget::deckTransistors {deck args} {
    return [countDeck [parts {*}$args] $deck]
}

proc ::harc::budget::deckWeight {config deck args} {
    set parts [parts {*}$args]
    return [weight [countDeck $parts $deck] [oneCell $config $parts]]
}

# benches

# Every bench deck is one run at each corner that one of its rows without
# samples asks for, and a bench that no row reads runs at every corner. A
# row with samples runs each sample at each of its corners on its own. Each
# fault that fails a spec row runs that row again. Every run is weighted by
# the size of its deck. One entry a bench, in configuration order: bench,
# deck, cell (the one its rows name, or empty), transistors, weight, the
# unweighted nominal, sampled and fault runs, and runs, weighted.
proc ::harc::budget::benchPlan {config args} {
    set arrays [dict get $config arrays]
    set benches [dict create]
    foreach bench [dictValue $arrays bench] {
        if {![dict exists $bench name]} {
            error "budget: a bench has no name"
        }
        set name [dict get $bench name]
        if {[dict exists $benches $name]} {
            error "budget: bench $name is configured twice"
        }
        if {![dict exists $bench deck]} {
            error "budget: bench $name has no deck"
        }
        dict set benches $name [dict create deck [dict get $bench deck] read 0 cells {} corners {} sampled 0 faults 0]
    }

    # rows
    set rows [dict create]
    foreach row [dictValue $arrays spec] {
        if {![dict exists $row name] || ![dict exists $row figure]} {
            error "budget: a spec row has no name or no figure"
        }
        set name [dict get $row name]
        set corners [rowCorners $config $row]
        set samples [rowSamples $row]
        set bench [lindex [split [dict get $row figure] .] 0]
        if {![dict exists $benches $bench]} {
            error "budget: spec row $name reads bench '$bench', which is not configured"
        }
        dict set benches $bench read 1
        if {[dict exists $row cell]} {
            dict set benches $bench cells [lsort -unique [concat [dict get $benches $bench cells] [list [dict get $row cell]]]]
        }
        if {$samples} {
            set runs [expr {$samples * [llength $corners]}]
            dict set benches $bench sampled [expr {[dict get $benches $bench sampled] + $runs}]
        } else {
            set runs [llength $corners]
            dict set benches $bench corners [lsort -unique [concat [dict get $benches $bench corners] $corners]]
        }
        dict set rows $name [dict create bench $bench runs $runs]
    }

    # faults
    foreach fault [dictValue $arrays fault] {
        if {![dict exists $fault fails]} {
            continue
        }
        if {[regexp {^spec:(.+)$} [dict get $fault fails] -> row]} {
            if {![dict exists $rows $row]} {
                error "budget: fault [dictValue $fault name] fails spec row '$row', which does not exist"
            }
            set bench [dict get $rows $row bench]
            dict set benches $bench faults [expr {[dict get $benches $bench faults] + [dict get $rows $row runs]}]
        }
    }

    # weights
    set parts [parts {*}$args]
    set reference [oneCell $config $parts]
    set plan {}
    dict for {name bench} $benches {
        set corners [expr {[dict get $bench read] ? [dict get $bench corners] : [cornerNames $config]}]
        set transistors [countDeck $parts [dict get $bench deck]]
        set weight [weight $transistors $reference]
        set nominal [llength $corners]
        set cell [expr {[llength [dict get $bench cells]] == 1 ? [lindex [dict get $bench cells] 0] : ""}]
        lappend plan [dict create bench $name deck [dict get $bench deck] cell $cell \
            transistors $transistors weight $weight nominal $nominal sampled [dict get $bench sampled] \
            faults [dict get $bench faults] \
            runs [expr {($nominal + [dict get $bench sampled] + [dict get $bench faults]) * $weight}]]
    }
    return $plan
}

proc ::harc::budget::benchRuns {config args} {
    set runs 0
    foreach bench [benchPlan $config {*}$args] {
        incr runs [dict get $bench runs]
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
    set cross [dict get $parameters cross]
    if {![string is digit -strict $cross]} {
        error "budget: hardening cross '$cross' is not a whole number"
    }
}

proc ::harc::budget::positive {what value} {
    if {![string is double -strict $value] || $value <= 0} {
        error "budget: $what '$value' is not a positive number"
    }
}


# runs of one glitch input of a state: the staircase, which moves one width
# wider or one height lower a run and ends at the move that leaves the grid,
# and the committed critical width once either side
proc ::harc::budget::studyRuns {parameters} {
    return [expr {[dict get $parameters heights] + [llength [dict get $parameters widths]] - 1 + 2}]
}

# Hardening runs of one cell at the hardening corners: the study of each
# glitch input of each vulnerable state, and the committed critical charge
# of the storage node and of its complement once either side.
proc ::harc::budget::cellHardening {cell parameters} {
    set states [::harc::describe::vulnerable $cell]
    if {![llength $states]} {
        error "budget: [dict get $cell name] has no vulnerable state, so nothing of it would be hardened"
    }
    set runs 0
    foreach state $states {
        incr runs [expr {[llength [::harc::describe::glitches $cell $state]] * [studyRuns $parameters] + 2 * 2}]
    }
    return [expr {$runs * [llength [dict get $parameters corners]]}]
}

# a description from the first of the folders that holds one; the loader
# reports a cell that none holds
proc ::harc::budget::describe {name folders} {
    foreach folder $folders {
        set path [file join [resolve $folder] $name.tcl]
        if {[file isfile $path]} {
            return [::harc::describe::load $path]
        }
    }
    return [::harc::describe::load [file join [resolve [lindex $folders 0]] $name.tcl]]
}

# Hardening runs of every cell in [library] cells, described in the
# folders, and the direct runs of the second simulation.
proc ::harc::budget::hardeningRuns {config {descriptions ""} {parameters ""}} {
    variable root
    if {$descriptions eq ""} {
        set descriptions [list [file join $root cells]]
    }
    if {$parameters eq ""} {
        set parameters $::harc::budget::hardening
    }
    checkHardening $config $parameters
    set runs 0
    foreach name [libraryCells $config] {
        incr runs [cellHardening [describe $name $descriptions] $parameters]
    }
    return [expr {$runs + [dict get $parameters cross]}]
}

# characterisation of every library cell at the characteriser's corners
proc ::harc::budget::characterisationRuns {config {descriptions ""}} {
    variable root
    if {$descriptions eq ""} {
        set descriptions [list [file join $root cells]]
    }
    set names [libraryCells $config]
    set given {}
    foreach name $names {
        dict set given $name [dict create cell [describe $name $descriptions] netlist ""]
    }
    return [::harc::characterise::planned $names "" $given]
}

# run totals

proc ::harc::budget::wholeNumber {what value} {
    if {![string is digit -strict $value]} {
        error "budget: $what '$value', which is not a whole number"
    }
    return [scan $value %d]
}

# every stage's count, the given ones and those counted from the
# configuration
proc ::harc::budget::stageCounts {stages found} {
    variable required
    variable counted
    if {[catch {dict size $stages}]} {
        error "budget: the stage counts are not a dict: '$stages'"
    }
    foreach stage $counted {
        if {[dict exists $stages $stage]} {
            error "budget: stage $stage is counted from the configuration and cannot be given"
        }
    }
    set stages [dict merge $stages $found]

    set counts [dict create]
    foreach stage $required {
        if {![dict exists $stages $stage]} {
            error "budget: stage $stage has no run count"
        }
        set count [dict get $stages $stage]
        if {![string is digit -strict $count]} {
            error "budget: stage $stage has the run count '$count', which is not a whole number"
        }
        dict set counts $stage $count
    }
    foreach stage [dict keys $stages] {
        if {$stage ni $required} {
            error "budget: stage '$stage' is not a CI stage"
        }
    }
    return $counts
}

proc ::harc::budget::sum {counts} {
    set sum 0
    foreach count [dict values $counts] {
        incr sum $count
    }
    return $sum
}

# Adds the stage counts to the runs counted from the configuration, the
# benches and the hardening. The result is a dict of every stage's count
# and the total; a missing or garbled count, or a total above the cap, is
# an error. Options: -stages, -cap, -descriptions (the folders of the cell
# descriptions), -hardening (the hardening parameters), and -netlists and
# -verilog, where the instances of the bench decks are counted.
proc ::harc::budget::total {config args} {
    set defaults [dict create -stages $::harc::budget::stages -cap $::harc::budget::cap \
        -descriptions "" -hardening "" -netlists "" -verilog ""]
    set options [::harc::spice::readOptions "budget total" $args $defaults]
    set descriptions [dict get $options -descriptions]
    set found [dict create \
        characterisation [characterisationRuns $config $descriptions] \
        benches [benchRuns $config -descriptions $descriptions \
            -netlists [dict get $options -netlists] -verilog [dict get $options -verilog]] \
        hardening [hardeningRuns $config $descriptions [dict get $options -hardening]]]
    set counts [stageCounts [dict get $options -stages] $found]
    set sum [sum $counts]
    dict set counts total $sum
    set cap [dict get $options -cap]
    if {$sum > $cap} {
        error "budget: the CI stages plan $sum ngspice runs, above the cap of $cap"
    }
    return $counts
}

# runs by cell

# Characterisation, bench and hardening runs of each library cell, then of
# the cells that only spec rows name, then of what belongs to no cell under
# shared: the benches of rows without a cell and the second simulation. A
# bench belongs to the cell that all of its rows name. A cell in -given
# takes its characterisation and hardening runs from there and must have
# no description.
proc ::harc::budget::cellRuns {config args} {
    variable root
    set defaults [dict create -descriptions "" -hardening "" -netlists "" -verilog "" -given {}]
    set options [::harc::spice::readOptions "budget cellRuns" $args $defaults]
    set descriptions [dict get $options -descriptions]
    if {$descriptions eq ""} {
        set descriptions [list [file join $root cells]]
    }
    set parameters [dict get $options -hardening]
    if {$parameters eq ""} {
        set parameters $::harc::budget::hardening
    }
    set given [dict get $options -given]
    if {[catch {dict size $given}]} {
        error "budget: the given counts are not a dict: '$given'"
    }
    checkHardening $config $parameters
    set names [libraryCells $config]

    set table [dict create]
    dict for {name counts} $given {
        if {$name ni $names} {
            error "budget: counts are given for $name, which is not a library cell"
        }
    }
    foreach name $names {
        if {![dict exists $given $name]} {
            set cell [describe $name $descriptions]
            dict set table $name [dict create \
                characterisation [::harc::characterise::planned [list $name] "" [dict create $name [dict create cell $cell netlist ""]]] \
                benches 0 hardening [cellHardening $cell $parameters]]
            continue
        }
        foreach folder $descriptions {
            if {[file isfile [file join [resolve $folder] $name.tcl]]} {
                error "budget: $name has a description, so its counts cannot be given"
            }
        }
        set counts [dict get $given $name]
        if {[catch {dict size $counts}] || [lsort [dict keys $counts]] ne {characterisation hardening}} {
            error "budget: the given counts of $name are not characterisation and hardening: '$counts'"
        }
        dict set table $name [dict create \
            characterisation [wholeNumber "$name is given the characterisation count" [dict get $counts characterisation]] \
            benches 0 \
            hardening [wholeNumber "$name is given the hardening count" [dict get $counts hardening]]]
    }

    set shared [dict create characterisation 0 benches 0 hardening [dict get $parameters cross]]
    foreach bench [benchPlan $config -descriptions $descriptions -netlists [dict get $options -netlists] \
            -verilog [dict get $options -verilog]] {
        set owner [dict get $bench cell]
        if {$owner eq ""} {
            dict incr shared benches [dict get $bench runs]
            continue
        }
        if {![dict exists $table $owner]} {
            dict set table $owner [dict create characterisation 0 benches 0 hardening 0]
        }
        dict set table $owner benches [expr {[dict get $table $owner benches] + [dict get $bench runs]}]
    }
    dict set table shared $shared
    return $table
}

# projection

# Runs of every CI stage, and of every cell, once the cells of a second
# configuration join those of the first. Both configurations are counted
# cell by cell as cellRuns counts them, with the second simulation once.
# -planned gives what the second cannot count yet: unit (its unit tests),
# faults (its command faults) and comparison (the DIMxS comparison of the
# hardening stage). The result holds stages, with their total, and cells;
# a total above the cap is an error.
proc ::harc::budget::project {config planned args} {
    set defaults [dict create -stages $::harc::budget::stages -cap $::harc::budget::cap \
        -descriptions "" -hardening "" -netlists "" -verilog "" -given {} -planned {}]
    set options [::harc::spice::readOptions "budget project" $args $defaults]
    set parameters [dict get $options -hardening]
    if {$parameters eq ""} {
        set parameters $::harc::budget::hardening
    }
    set parts [dict create -descriptions [dict get $options -descriptions] \
        -netlists [dict get $options -netlists] -verilog [dict get $options -verilog]]
    set extra [dict get $options -planned]
    if {[catch {dict size $extra}]} {
        error "budget: the planned stage counts are not a dict: '$extra'"
    }
    foreach stage [dict keys $extra] {
        if {$stage ni {unit faults comparison}} {
            error "budget: planned stage '$stage' is not unit, faults or comparison"
        }
    }
    set more [dict create]
    foreach stage {unit faults comparison} {
        if {![dict exists $extra $stage]} {
            error "budget: the second configuration has no planned $stage runs"
        }
        dict set more $stage [wholeNumber "the second configuration plans the $stage count" [dict get $extra $stage]]
    }

    set second [cellRuns $planned {*}$parts -hardening [dict replace $parameters cross 0] \
        -given [dict get $options -given]]
    set cells [cellRuns $config {*}$parts -hardening $parameters]
    set found [dict create characterisation 0 benches 0 hardening 0]
    dict for {name row} $cells {
        foreach stage {characterisation benches hardening} {
            dict incr found $stage [dict get $row $stage]
        }
    }
    set stages [stageCounts [dict get $options -stages] $found]

    # the second configuration
    dict set stages comparison 0
    dict for {stage count} $more {
        dict incr stages $stage $count
    }
    set shared [dict get $cells shared]
    dict unset cells shared
    dict for {name row} $second {
        foreach stage {characterisation benches hardening} {
            dict incr stages $stage [dict get $row $stage]
        }
        if {$name eq "shared"} {
            foreach stage {characterisation benches hardening} {
                dict incr shared $stage [dict get $row $stage]
            }
            continue
        }
        if {[dict exists $cells $name]} {
            error "budget: $name is a cell of both configurations"
        }
        dict set cells $name $row
    }
    dict set cells shared $shared

    set sum [sum $stages]
    dict set stages total $sum
    set cap [dict get $options -cap]
    if {$sum > $cap} {
        error "budget: the projection plans $sum ngspice runs, above the cap of $cap"
    }
    return [dict create stages $stages cells $cells]
}
