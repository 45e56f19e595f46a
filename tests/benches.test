package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::benches_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases benches]
    variable config [file join $root signoff harc.toml]
    variable work [file join $root build tests benches-[pid]]
}

foreach part {util describe spice budget estimate benches} {
    source [file join $::benches_test::root tcl harc $part.tcl]
}
file delete -force $::benches_test::work
file mkdir $::benches_test::work

# Tests that simulate set the environment the Makefile exports and restore
# the caller's afterwards.
proc ::benches_test::withKit {body} {
    set saved [expr {[info exists ::env(PDK)] ? [list $::env(PDK)] : {}}]
    set ::env(PDK) ihp-sg13g2
    catch {uplevel 1 $body} result options
    if {[llength $saved]} {
        set ::env(PDK) [lindex $saved 0]
    } else {
        unset ::env(PDK)
    }
    return -options $options $result
}

proc ::benches_test::cell {name} {
    variable root
    variable cases
    if {$name eq "C2_X1"} {
        return [::harc::describe::load [file join $root cells C2_X1.tcl]]
    }
    return [::harc::describe::load [file join $cases $name.tcl]]
}

proc ::benches_test::corner {name} {
    variable config
    foreach corner [dict get [::harc::budget::readConfig $config] arrays corner] {
        if {[dict get $corner name] eq $name} {
            return [list [dict get $corner process] [dict get $corner vdd] [dict get $corner temp]]
        }
    }
    error "corner $name is not configured"
}

# "BENCH CORNER: name=value, ..." is the line signoff sim prints for a run
proc ::benches_test::figures {text bench corner} {
    set pattern "^[string map {. \\.} $bench] [string map {. \\.} $corner]: (.*)\$"
    foreach line [split $text \n] {
        if {![regexp $pattern $line -> list]} {
            continue
        }
        set figures [dict create]
        foreach pair [split $list ,] {
            if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)=(\S+)\s*$} $pair -> name value]
                    || ![::harc::spice::isNumber $value]} {
                error "signoff sim: '[string trim $pair]' in the $bench run at $corner is not a figure"
            }
            dict set figures $name $value
        }
        return $figures
    }
    error "signoff sim printed no figures of $bench at $corner"
}

proc ::benches_test::simulate {bench corner} {
    variable root
    variable config
    set layout [file join $root build gds C2_X1.gds]
    if {![file exists $layout]} {
        error "build/gds/C2_X1.gds is missing, so signoff sim has no layout to extract; make all builds it"
    }
    set text [withKit {
        exec env -C $root signoff sim $config $bench --corner $corner --samples 0 2>@1
    }]
    return [figures $text $bench $corner]
}

# generated decks

proc ::benches_test::generate {name} {
    variable work
    set cell [cell $name]
    set directory [file join $work decks $name]
    set paths [::harc::benches::write $cell $directory "tclsh scripts/benches.tcl CELL (make benches)"]
    return [dict create keeper_ratio [lindex $paths 0] retention_dc [lindex $paths 1] \
        retention_hold [lindex $paths 2]]
}

# sources, instances, start values and control lines of a deck
proc ::benches_test::readDeck {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set deck [dict create sources {} instances {} starts {} lets {} kinds {} analyses {}]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^(V\S+)\s+(\S+)\s+0\s+(.+)$} $line -> name net value]} {
            dict set deck sources [string tolower $net] [list $name $value]
        } elseif {[regexp {^(x\S+)\s+(.+)\s+(\S+)$} $line -> name nets cell]} {
            dict set deck instances $name [list $cell [regexp -all -inline {\S+} $nets]]
        } elseif {[regexp {^\.(nodeset|ic)\s+(.*)$} $line -> kind list]} {
            dict lappend deck kinds $kind
            foreach {- node value} [regexp -all -inline {v\(([^)]+)\)=(\S+)} $list] {
                dict set deck starts [string tolower $node] $value
            }
        } elseif {[regexp {^let\s+(\S+)\s*=\s*(.+)$} $line -> name expression]} {
            dict set deck lets $name $expression
        } elseif {[regexp {^(op|tran)\M} $line -> analysis]} {
            dict lappend deck analyses $analysis
        }
    }
    return $deck
}

# a source value in units of vdd, at a value of the hold parameter
proc ::benches_test::level {text hold} {
    set expression [string map [list vhalf 0.5 vdd 1 hold $hold] [string trim $text "{}"]]
    if {![regexp {^[0-9.*()+ -]+$} $expression]} {
        error "source value '$text' is not a level of vdd"
    }
    return [expr $expression]
}

proc ::benches_test::inputsOf {cell} {
    set inputs {}
    dict for {port kind} [dict get $cell ports] {
        if {$kind eq "input"} {
            lappend inputs $port
        }
    }
    return $inputs
}

proc ::benches_test::allVectors {count} {
    set vectors {{}}
    for {set index 0} {$index < $count} {incr index} {
        set longer {}
        foreach vector $vectors {
            lappend longer [concat $vector 0] [concat $vector 1]
        }
        set vectors $longer
    }
    return $vectors
}

proc ::benches_test::nextOf {cell vector stored} {
    lassign [dict get $cell nextstate] output
    set values [dict create $output $stored]
    foreach port [inputsOf $cell] bit $vector {
        dict set values $port $bit
    }
    return [::harc::describe::next $cell $values]
}

# the deck's net for a port or an internal net of an instance
proc ::benches_test::netIn {cell instance nets net} {
    set index [lsearch -exact [dict keys [dict get $cell ports]] $net]
    if {$index >= 0} {
        return [string tolower [lindex $nets $index]]
    }
    return [string tolower $instance.$net]
}

# Checks a keeper ratio deck against the description: one instance for each
# forcing vector, switched to a holding vector for the second point, the
# storage node at vdd/2 and the complement at the rail of the forced value.
proc ::benches_test::keeperCheck {path cell} {
    set deck [readDeck $path]
    set inputs [inputsOf $cell]
    lassign [dict get $cell nextstate] output
    lassign [dict get $cell storage] node complement
    set forcing {}
    foreach vector [allVectors [llength $inputs]] {
        if {[nextOf $cell $vector 0] == [nextOf $cell $vector 1]} {
            lappend forcing [join $vector {}]
        }
    }

    set found {}
    set problems {}
    dict for {instance item} [dict get $deck instances] {
        lassign $item name nets
        if {$name ne [dict get $cell name]} {
            continue
        }
        set levels {0 {} 1 {}}
        foreach port $inputs {
            set net [netIn $cell $instance $nets $port]
            if {![dict exists $deck sources $net]} {
                error "[file tail $path]: input $port of $instance has no source"
            }
            foreach hold {0 1} {
                dict lappend levels $hold [level [lindex [dict get $deck sources $net] 1] $hold]
            }
        }
        set vector [dict get $levels 0]
        set code [join $vector {}]
        if {$code in $found} {
            lappend problems "vector $code appears twice"
            continue
        }
        lappend found $code
        if {$code ni $forcing} {
            lappend problems "$instance is at $code, which does not force $output"
            continue
        }
        set holding [dict get $levels 1]
        if {[nextOf $cell $holding 0] != 0 || [nextOf $cell $holding 1] != 1} {
            lappend problems "$instance switches to [join $holding {}], which does not hold $output"
        }
        set forced [nextOf $cell $vector 0]
        set target [expr {$node eq $output ? $forced : !$forced}]
        foreach {net want} [list $node 0.5 $complement $target] {
            set deckNet [netIn $cell $instance $nets $net]
            if {![dict exists $deck sources $deckNet]} {
                lappend problems "$net of $instance has no source"
                continue
            }
            lassign [dict get $deck sources $deckNet] source value
            set values [lsort -unique [lmap hold {0 1} {level $value $hold}]]
            if {$values != $want} {
                lappend problems "$net of $instance is at [join $values { and }] vdd, expected $want"
            }
            if {$net eq $node} {
                set sign [expr {$target ? "" : "-"}]
                if {[dict get $deck lets net_$code] ne "${sign}i($source)"} {
                    lappend problems "net_$code reads '[dict get $deck lets net_$code]',\
                        expected ${sign}i($source)"
                }
            }
        }
    }
    foreach code $forcing {
        if {$code ni $found} {
            lappend problems "vector $code is missing"
        }
    }
    if {![dict exists $deck lets ratio]} {
        lappend problems "ratio is not computed"
    }
    if {[llength $problems]} {
        error "[file tail $path]: [join $problems {; }]"
    }
    return [lsort $found]
}

# Checks a retention deck: every vulnerable state once, with its inputs at
# the rails, the storage node and its complement started at the held value,
# and its output read toward the held rail.
proc ::benches_test::retentionCheck {path cell kind} {
    set deck [readDeck $path]
    set inputs [inputsOf $cell]
    lassign [dict get $cell nextstate] output
    lassign [dict get $cell storage] node complement
    set wanted {}
    foreach vector [allVectors [llength $inputs]] {
        if {[nextOf $cell $vector 0] == 0 && [nextOf $cell $vector 1] == 1} {
            foreach held {0 1} {
                set stored [expr {[string match *N $output] ? !$held : $held}]
                lappend wanted [join $vector {}]$stored
            }
        }
    }
    set start [dict get {dc nodeset hold ic} $kind]
    set analysis [dict get {dc op hold tran} $kind]
    if {[lsort -unique [dict get $deck kinds]] ne $start || [dict get $deck analyses] ne $analysis} {
        error "[file tail $path]: starts by [lsort -unique [dict get $deck kinds]] and runs\
            [dict get $deck analyses], expected $start and $analysis"
    }

    set found {}
    set problems {}
    if {![dict exists $deck lets held_pct]} {
        lappend problems "held_pct is not computed"
    }
    dict for {instance item} [dict get $deck instances] {
        lassign $item name nets
        if {$name ne [dict get $cell name]} {
            continue
        }
        set vector {}
        foreach port $inputs {
            set net [netIn $cell $instance $nets $port]
            lappend vector [dict get {vdd 1 0 0} $net]
        }
        set levels {}
        foreach net [list $node $complement] {
            set deckNet [netIn $cell $instance $nets $net]
            if {![dict exists $deck starts $deckNet]} {
                lappend problems "$instance has no start value on $deckNet"
                continue
            }
            lappend levels [level [dict get $deck starts $deckNet] 0]
        }
        if {[llength $levels] != 2} {
            continue
        }
        lassign $levels nodeLevel complementLevel
        if {$complementLevel != !$nodeLevel} {
            lappend problems "$instance starts $node and $complement both at $nodeLevel"
        }
        set held [expr {$node eq $output ? $nodeLevel : !$nodeLevel}]
        set stored [expr {[string match *N $output] ? !$held : $held}]
        set state [join $vector {}]$stored
        if {$state in $found} {
            lappend problems "state $state appears twice"
            continue
        }
        lappend found $state
        if {$state ni $wanted} {
            lappend problems "$instance holds $state, which is not a vulnerable state"
            continue
        }
        if {"x$state" ne $instance} {
            lappend problems "$instance holds state $state"
        }
        set outputNet [netIn $cell $instance $nets $output]
        set expression [expr {$held ? "100 \\* (vecmin\\()?v\\($outputNet\\)\\)? / rail"
            : "100 \\* \\(1 - (vecmax\\()?v\\($outputNet\\)\\)? / rail\\)"}]
        if {![dict exists $deck lets held_$state]
                || ![regexp "^$expression\$" [dict get $deck lets held_$state]]} {
            lappend problems "held_$state does not read $outputNet toward its held rail"
        } elseif {[dict exists $deck lets held_pct]
                && ![regexp "\\mheld_$state\\M" [dict get $deck lets held_pct]]} {
            lappend problems "held_pct leaves out held_$state"
        }
    }
    foreach state $wanted {
        if {$state ni $found} {
            lappend problems "state $state is missing"
        }
    }
    if {[llength $problems]} {
        error "[file tail $path]: [join $problems {; }]"
    }
    return [lsort $found]
}

# stack and keeper devices

test benches-fight-1 {the keeper fight of C2_X1} -body {
    ::harc::estimate::fight [::benches_test::cell C2_X1]
} -result {keeper_pmos mpk pullup {mpb mpa} keeper_nmos mnk pulldown {mnb mna}}

test benches-fight-2 {a cell without a keeper nmos fails} -body {
    ::harc::estimate::fight [::benches_test::cell no_keeper]
} -returnCodes error -result {estimate: C2_X1 has no keeper nmos from Q to X}

test benches-fight-3 {a stack that does not reach its supply fails} -body {
    ::harc::estimate::fight [::benches_test::cell broken_stack]
} -returnCodes error -result {estimate: the stack of C2_X1 from X to VSS is broken at n1}

test benches-fight-4 {a missing description fails} -body {
    ::benches_test::cell no_such_cell
} -returnCodes error -match glob -result {*no_such_cell.tcl cannot be read}

# hand estimate

# The estimate takes each device's saturation current (|Vgs| = |Vds| = VDD)
# from a single kit device, adds series devices like resistors and sets the
# stack against the keeper's saturation current. At fs_1p08V_m40C (mos_fs,
# 1.08 V, -40 C) it gives about 4.6 on the pull-up side and 13.4 on the
# pull-down side, against 4.09 and 12.8 from the bench at X = VDD/2.
test benches-estimate-1 {hand estimate and bench agree on both sides at fs_1p08V_m40C} -body {
    set corner fs_1p08V_m40C
    set hand [::benches_test::withKit {
        ::harc::estimate::ratio [::benches_test::cell C2_X1] {*}[::benches_test::corner $corner] \
            [file join $::benches_test::work fs]
    }]
    set bench [::benches_test::simulate keeper_ratio $corner]
    lmap side {ratio_pullup ratio_pulldown ratio} {
        expr {[::harc::estimate::agrees [dict get $bench $side] [dict get $hand $side]] > 0}
    }
} -result {1 1 1}

test benches-estimate-2 {the least side is the pull-up side of C2_X1} -body {
    set hand [::benches_test::withKit {
        ::harc::estimate::ratio [::benches_test::cell C2_X1] tt 1.2 25 [file join $::benches_test::work tt]
    }]
    list [expr {[dict get $hand ratio_pullup] < [dict get $hand ratio_pulldown]}] \
        [expr {[dict get $hand ratio] == [dict get $hand ratio_pullup]}]
} -result {1 1}

test benches-estimate-3 {the least side is the pull-down side with a strong keeper pmos} -body {
    set hand [::benches_test::withKit {
        ::harc::estimate::ratio [::benches_test::cell strong_keeper_pmos] tt 1.2 25 \
            [file join $::benches_test::work strong]
    }]
    list [expr {[dict get $hand ratio_pulldown] < [dict get $hand ratio_pullup]}] \
        [expr {[dict get $hand ratio] == [dict get $hand ratio_pulldown]}]
} -result {1 1}

test benches-estimate-4 {an unknown process fails} -body {
    ::benches_test::withKit {
        ::harc::estimate::ratio [::benches_test::cell C2_X1] typ 1.2 25 [file join $::benches_test::work typ]
    }
} -returnCodes error -match glob -result {*unknown corner 'typ'*}

# agreement band

test benches-agree-1 {equal figures agree} -body {
    ::harc::estimate::agrees 4.0 4.0
} -result 1.0

test benches-agree-2 {the edges of the band agree} -body {
    list [::harc::estimate::agrees 1.33 1.0] [::harc::estimate::agrees 0.75 1.0]
} -result {1.33 0.75}

test benches-agree-3 {just above the band fails} -body {
    ::harc::estimate::agrees 1.34 1.0
} -returnCodes error -result {estimate: the bench ratio 1.34 is 1.34 times the hand estimate 1.0, outside 0.75 to 1.33}

test benches-agree-4 {just below the band fails} -body {
    ::harc::estimate::agrees 0.74 1.0
} -returnCodes error -match glob -result {*0.74 times the hand estimate 1.0, outside*}

test benches-agree-5 {a factor of 2 fails in both orders} -body {
    list [catch {::harc::estimate::agrees 8.2 4.1}] [catch {::harc::estimate::agrees 4.1 8.2}]
} -result {1 1}

test benches-agree-6 {a garbled bench figure fails} -body {
    ::harc::estimate::agrees 4.1x 4.0
} -returnCodes error -result {estimate: the bench ratio '4.1x' is not a positive number}

test benches-agree-7 {a bench figure that is not a number fails} -body {
    ::harc::estimate::agrees nan 4.0
} -returnCodes error -result {estimate: the bench ratio 'nan' is not a positive number}

test benches-agree-8 {a missing hand figure fails} -body {
    ::harc::estimate::agrees 4.1 ""
} -returnCodes error -result {estimate: the hand estimate ratio '' is not a positive number}

test benches-agree-9 {a zero figure fails} -body {
    ::harc::estimate::agrees 0 4.0
} -returnCodes error -result {estimate: the bench ratio '0' is not a positive number}

# signoff sim output

test benches-figures-1 {figures are read from the run line} -body {
    ::benches_test::figures "keeper_ratio fs_1p08V_m40C: ratio_pullup=4.0876, ratio=4.0876\nrow keeper_ratio, met" \
        keeper_ratio fs_1p08V_m40C
} -result {ratio_pullup 4.0876 ratio 4.0876}

test benches-figures-2 {output without the run line fails} -body {
    ::benches_test::figures "SIGNOFF ERROR: there is no bench keeper_ratio" keeper_ratio fs_1p08V_m40C
} -returnCodes error -result {signoff sim printed no figures of keeper_ratio at fs_1p08V_m40C}

test benches-figures-3 {a garbled figure fails} -body {
    ::benches_test::figures "keeper_ratio fs_1p08V_m40C: ratio=nan, keeper_nmos=1.5e-05" keeper_ratio fs_1p08V_m40C
} -returnCodes error -result {signoff sim: 'ratio=nan' in the keeper_ratio run at fs_1p08V_m40C is not a figure}

test benches-figures-4 {another corner's line is not taken} -body {
    ::benches_test::figures "keeper_ratio typ_1p20V_25C: ratio=6.719" keeper_ratio fs_1p08V_m40C
} -returnCodes error -match glob -result {signoff sim printed no figures*}

# decks of C2_X1

test benches-deck-1 {the C2_X1 keeper deck has the forcing vectors 00 and 11} -body {
    ::benches_test::keeperCheck [file join $::benches_test::root benches keeper_ratio.sp] \
        [::benches_test::cell C2_X1]
} -result {00 11}

test benches-deck-2 {the C2_X1 DC deck holds every vulnerable state} -body {
    ::benches_test::retentionCheck [file join $::benches_test::root benches retention_dc.sp] \
        [::benches_test::cell C2_X1] dc
} -result {010 011 100 101}

test benches-deck-3 {the C2_X1 hold deck holds every vulnerable state} -body {
    ::benches_test::retentionCheck [file join $::benches_test::root benches retention_hold.sp] \
        [::benches_test::cell C2_X1] hold
} -result {010 011 100 101}

test benches-deck-4 {the C2_X1 decks keep the bench names of the locked rows} -body {
    dict values [::harc::benches::names [::benches_test::cell C2_X1]]
} -result {keeper_ratio retention_dc retention_hold}

test benches-deck-5 {each deck says how it was generated} -body {
    lmap name {keeper_ratio retention_dc retention_hold} {
        set channel [open [file join $::benches_test::root benches $name.sp]]
        gets $channel
        set second [gets $channel]
        close $channel
        set second
    }
} -result [lrepeat 3 {* generated from cells/C2_X1.tcl by tclsh scripts/benches.tcl C2_X1 (make benches); do not edit}]

# decks of the test cells

test benches-deck-6 {the inverted cell drives QN, a port, against the keeper} -body {
    set decks [::benches_test::generate inverted]
    set deck [::benches_test::readDeck [dict get $decks keeper_ratio]]
    list [::benches_test::keeperCheck [dict get $decks keeper_ratio] [::benches_test::cell inverted]] \
        [dict get $deck sources qn_11] [dict get $deck sources x11.x]
} -result {{00 11} {Vqn_11 {{vhalf}}} {Vx_11 0}}

test benches-deck-7 {the inverted cell's states are named by the stored value, the complement of QN} -body {
    set decks [::benches_test::generate inverted]
    set cell [::benches_test::cell inverted]
    set deck [::benches_test::readDeck [dict get $decks retention_dc]]
    list [::benches_test::retentionCheck [dict get $decks retention_dc] $cell dc] \
        [::benches_test::retentionCheck [dict get $decks retention_hold] $cell hold] \
        [dict get $deck starts qn101] [dict get $deck starts x101.x]
} -result {{010 011 100 101} {010 011 100 101} 0 {{vdd}}}

test benches-deck-8 {every RESET_B vector forces the reset cell once} -body {
    set decks [::benches_test::generate reset]
    set cell [::benches_test::cell reset]
    list [::benches_test::keeperCheck [dict get $decks keeper_ratio] $cell] \
        [::benches_test::retentionCheck [dict get $decks retention_dc] $cell dc] \
        [::benches_test::retentionCheck [dict get $decks retention_hold] $cell hold]
} -result {{000 001 010 100 110 111} {0110 0111 1010 1011} {0110 0111 1010 1011}}

test benches-deck-9 {every SET_B vector forces the set cell once} -body {
    set decks [::benches_test::generate set]
    set cell [::benches_test::cell set]
    list [::benches_test::keeperCheck [dict get $decks keeper_ratio] $cell] \
        [::benches_test::retentionCheck [dict get $decks retention_dc] $cell dc] \
        [::benches_test::retentionCheck [dict get $decks retention_hold] $cell hold]
} -result {{000 001 010 100 110 111} {0110 0111 1010 1011} {0110 0111 1010 1011}}

test benches-deck-10 {the asymmetric cell holds only 100 and 101} -body {
    set decks [::benches_test::generate asymmetric]
    set cell [::benches_test::cell asymmetric]
    list [::benches_test::keeperCheck [dict get $decks keeper_ratio] $cell] \
        [::benches_test::retentionCheck [dict get $decks retention_dc] $cell dc] \
        [::benches_test::retentionCheck [dict get $decks retention_hold] $cell hold]
} -result {{00 01 11} {100 101} {100 101}}

test benches-deck-11 {the reset cell's side minimum takes every pull-up vector} -body {
    set decks [::benches_test::generate reset]
    dict get [dict get [::benches_test::readDeck [dict get $decks keeper_ratio]] lets] ratio_pullup
} -result {min(min(min(min(ratio_110, ratio_100), ratio_010), ratio_001), ratio_000)}

test benches-deck-12 {other cells get benches named after them} -body {
    lmap path [dict values [::benches_test::generate set]] {file tail $path}
} -result {keeper_ratio_C2S_X1.sp retention_dc_C2S_X1.sp retention_hold_C2S_X1.sp}

# holding vector of the second point

test benches-holding-1 {the nearest holding vector is taken} -body {
    ::harc::benches::nearestHolding {1 1 0} {{0 1 1} {1 1 1} {1 0 1}}
} -result {1 1 1}

test benches-holding-2 {of equally near vectors the one keeping the leading inputs wins, in either order} -body {
    list [::harc::benches::nearestHolding {0 0} {{1 0} {0 1}}] \
        [::harc::benches::nearestHolding {0 0} {{0 1} {1 0}}]
} -result {{0 1} {0 1}}

# the deck checks themselves

test benches-check-1 {a retention deck that drops a state fails} -body {
    ::benches_test::retentionCheck [file join $::benches_test::cases retention_missing_state.sp] \
        [::benches_test::cell C2_X1] dc
} -returnCodes error -result {retention_missing_state.sp: held_pct is not computed; state 011 is missing}

test benches-check-2 {a retention deck that starts a state at the wrong value fails} -body {
    ::benches_test::retentionCheck [file join $::benches_test::cases retention_wrong_nodeset.sp] \
        [::benches_test::cell C2_X1] dc
} -returnCodes error -result {retention_wrong_nodeset.sp: state 100 appears twice; state 101 is missing}

test benches-check-3 {a missing deck fails} -body {
    ::benches_test::retentionCheck [file join $::benches_test::cases no_such_deck.sp] \
        [::benches_test::cell C2_X1] dc
} -returnCodes error -match glob -result {couldn't open*no_such_deck.sp*}

test benches-check-4 {a keeper deck with a vector twice fails} -body {
    ::benches_test::keeperCheck [file join $::benches_test::cases keeper_twice.sp] [::benches_test::cell C2_X1]
} -returnCodes error -result {keeper_twice.sp: vector 11 appears twice; vector 00 is missing}

test benches-check-5 {a keeper deck with the complement at the wrong rail fails} -body {
    ::benches_test::keeperCheck [file join $::benches_test::cases keeper_wrong_rail.sp] [::benches_test::cell C2_X1]
} -returnCodes error -result {keeper_wrong_rail.sp: Q of x00 is at 0 vdd, expected 1}

test benches-check-6 {the hold deck does not pass as a DC deck} -body {
    ::benches_test::retentionCheck [file join $::benches_test::root benches retention_hold.sp] \
        [::benches_test::cell C2_X1] dc
} -returnCodes error -result {retention_hold.sp: starts by ic and runs tran, expected nodeset and op}

# descriptions the generator refuses

test benches-generate-1 {a missing description fails} -body {
    exec tclsh [file join $::benches_test::root scripts benches.tcl] NO_SUCH_X1
} -returnCodes error -match glob -result {*cells/NO_SUCH_X1.tcl cannot be read}

test benches-generate-2 {a next state that names an unknown signal fails} -body {
    ::harc::benches::keeperRatio [::benches_test::cell garbled_nextstate] test
} -returnCodes error -match glob -result {*next state '(A & B) | (Q & (A | C))' names an unknown signal}

test benches-generate-3 {a storage node apart from the output fails} -body {
    ::harc::benches::retention [::benches_test::cell storage_apart] dc test
} -returnCodes error -result {benches: C2_X1: neither the storage node X nor its complement n1 is the output Q}

test benches-generate-4 {a description without a next state fails} -body {
    ::harc::benches::keeperRatio [::benches_test::cell no_nextstate] test
} -returnCodes error -result {benches: C2_X1 has no next-state function}

test benches-generate-5 {a next state that inverts the output fails} -body {
    ::harc::benches::retention [::benches_test::cell toggle] hold test
} -returnCodes error -result {benches: C2_X1: the input vector 10 inverts the output}

test benches-generate-6 {a next state that never holds fails} -body {
    ::harc::benches::keeperRatio [::benches_test::cell no_hold] test
} -returnCodes error -result {benches: C2_X1 holds its output at no input vector}

test benches-generate-7 {an unknown retention kind fails} -body {
    ::harc::benches::retention [::benches_test::cell C2_X1] ac test
} -returnCodes error -result {benches: retention kind 'ac' is not dc or hold}


# keeper_cut faults

proc ::benches_test::patched {patch} {
    variable root
    variable work
    set copy [file join $work [file rootname $patch]]
    file delete -force $copy
    file mkdir [file join $copy cells] [file join $copy benches]
    file copy [file join $root cells C2_X1.tcl] [file join $copy cells]
    foreach name {retention_dc retention_hold} {
        file copy [file join $root benches $name.sp] [file join $copy benches]
    }
    exec patch -d $copy -p1 -s < [file join $root tests faults $patch]
    return $copy
}

proc ::benches_test::changedDevices {copy} {
    set before [dict get [cell C2_X1] devices]
    set after [dict get [::harc::describe::load [file join $copy cells C2_X1.tcl]] devices]
    set changed {}
    dict for {device item} $before {
        dict for {key value} $item {
            if {[dict get $after $device $key] ne $value} {
                lappend changed $device $key $value [dict get $after $device $key]
            }
        }
    }
    return $changed
}

test benches-fault-3 {keeper_cut moves only the keeper drains off X} -body {
    ::benches_test::changedDevices [::benches_test::patched keeper_cut.patch]
} -result {mpk drain X KP mnk drain X KN}

test benches-fault-4 {keeper_cut leaves no keeper device on X} -body {
    set cell [::harc::describe::load [file join [::benches_test::patched keeper_cut.patch] cells C2_X1.tcl]]
    set found {}
    dict for {device item} [dict get $cell devices] {
        if {[dict get $item gate] eq "Q" && "X" in [list [dict get $item drain] [dict get $item source]]} {
            lappend found $device
        }
    }
    set found
} -result {}

test benches-fault-5 {keeper_cut_1ff cuts the keeper and adds 1 fF on X of every retention copy} -body {
    set copy [::benches_test::patched keeper_cut_1ff.patch]
    set result [list [::benches_test::changedDevices $copy]]
    foreach name {retention_dc retention_hold} {
        set channel [open [file join $copy benches $name.sp]]
        set text [read $channel]
        close $channel
        lappend result [lsort [lmap {- node} [regexp -all -inline -line {^C\S+\s+(x\d+\.x)\s+0\s+1f$} $text] {
            set node
        }]]
    }
    set result
} -result {{mpk drain X KP mnk drain X KN} {x010.x x011.x x100.x x101.x} {x010.x x011.x x100.x x101.x}}

test benches-fault-6 {the keeper_cut patches are marked as deliberate test bugs} -body {
    lmap patch {keeper_cut keeper_cut_1ff} {
        set channel [open [file join $::benches_test::root tests faults $patch.patch]]
        set first [gets $channel]
        close $channel
        string match "deliberate test bug*" $first
    }
} -result {1 1}

# input fault of ACP2_X1

test benches-fault-3 {the input fault exchanges only the stack gates of ACP2_X1} -body {
    set copy [file join $::benches_test::work inputs]
    file mkdir [file join $copy cells]
    file copy -force [file join $::benches_test::root cells ACP2_X1.tcl] [file join $copy cells]
    exec patch -d $copy -p1 -s < [file join $::benches_test::root tests faults acp2_inputs_swapped.patch]
    set before [::harc::describe::load [file join $::benches_test::root cells ACP2_X1.tcl]]
    set after [::harc::describe::load [file join $copy cells ACP2_X1.tcl]]
    set changed {}
    dict for {device item} [dict get $before devices] {
        dict for {key value} $item {
            if {[dict get $after devices $device $key] ne $value} {
                lappend changed $device $key $value [dict get $after devices $device $key]
            }
        }
    }
    list $changed \
        [expr {[dict keys [dict get $after devices]] eq [dict keys [dict get $before devices]]}] \
        [expr {[dict get $after nextstate] eq [dict get $before nextstate]}] \
        [expr {[dict remove $after devices source] eq [dict remove $before devices source]}]
} -result {{mpa gate A B mna gate A B mnb gate B A} 1 1 1}

test benches-fault-4 {the input fault is marked as a deliberate test bug} -body {
    set channel [open [file join $::benches_test::root tests faults acp2_inputs_swapped.patch]]
    set first [gets $channel]
    close $channel
    string match "deliberate test bug*" $first
} -result 1

file delete -force $::benches_test::work
cleanupTests
