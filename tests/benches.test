package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::benches_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases benches]
    variable config [file join $root signoff harc.toml]
    variable work [file join $root build tests benches-[pid]]
}

foreach part {util describe spice budget estimate} {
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
        exec env -C $root signoff sim $config $bench --corner $corner 2>@1
    }]
    return [figures $text $bench $corner]
}

# States of a retention deck: each copy is named xABQ and its start values
# come from .nodeset or .ic lines.
proc ::benches_test::deckStates {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set states [dict create]
    set starts [dict create]
    foreach line [split $text \n] {
        if {[regexp {^x([01]{3})\s+(\S+)\s+(\S+)\s+(\S+)\s+vdd\s+0\s+C2_X1\s*$} $line -> state a b q]} {
            dict set states $state [list $a $b $q]
        }
        if {[regexp {^\.(?:nodeset|ic)\s+(.*)$} $line -> list]} {
            foreach {- node value} [regexp -all -inline {v\(([^)]+)\)=(\S+)} $list] {
                dict set starts $node $value
            }
        }
    }
    set result [dict create]
    dict for {state nets} $states {
        lassign $nets a b q
        set x x$state.x
        foreach node [list $x $q] {
            if {![dict exists $starts $node]} {
                error "[file tail $path]: state $state has no start value on $node"
            }
        }
        dict set result $state [list $a $b [dict get $starts $x] [dict get $starts $q]]
    }
    return $result
}

# the wiring and start values that a state ABQ needs
proc ::benches_test::expected {cell} {
    set result [dict create]
    foreach {a b} {0 1 1 0} {
        foreach q {0 1} {
            if {[::harc::describe::next $cell [dict create A $a B $b Q $q]] != $q} {
                continue
            }
            set rail [lmap value [list $a $b] {expr {$value ? "vdd" : "0"}}]
            set start [expr {$q ? [list 0 {{vdd}}] : [list {{vdd}} 0]}]
            dict set result $a$b$q [concat $rail $start]
        }
    }
    return $result
}

proc ::benches_test::sameStates {deck cell} {
    set found [deckStates $deck]
    set wanted [expected $cell]
    set problems {}
    dict for {state values} $wanted {
        if {![dict exists $found $state]} {
            lappend problems "state $state is missing"
        } elseif {[dict get $found $state] ne $values} {
            lappend problems "state $state has inputs and starts [dict get $found $state], expected $values"
        }
    }
    foreach state [dict keys $found] {
        if {![dict exists $wanted $state]} {
            lappend problems "state $state is not a vulnerable state"
        }
    }
    if {[llength $problems]} {
        error "[file tail $deck]: [join $problems {; }]"
    }
    return [lsort [dict keys $found]]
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

# retention decks

test benches-retention-1 {the DC deck holds every vulnerable state} -body {
    ::benches_test::sameStates [file join $::benches_test::root benches retention_dc.sp] \
        [::benches_test::cell C2_X1]
} -result {010 011 100 101}

test benches-retention-2 {the hold deck holds every vulnerable state} -body {
    ::benches_test::sameStates [file join $::benches_test::root benches retention_hold.sp] \
        [::benches_test::cell C2_X1]
} -result {010 011 100 101}

test benches-retention-3 {a deck that drops a state fails} -body {
    ::benches_test::sameStates [file join $::benches_test::cases retention_missing_state.sp] \
        [::benches_test::cell C2_X1]
} -returnCodes error -result {retention_missing_state.sp: state 011 is missing}

test benches-retention-4 {a deck that starts a state at the wrong value fails} -body {
    ::benches_test::sameStates [file join $::benches_test::cases retention_wrong_nodeset.sp] \
        [::benches_test::cell C2_X1]
} -returnCodes error -result {retention_wrong_nodeset.sp: state 101 has inputs and starts vdd 0 {{vdd}} 0, expected vdd 0 0 {{vdd}}}

test benches-retention-5 {a missing deck fails} -body {
    ::benches_test::sameStates [file join $::benches_test::cases no_such_deck.sp] [::benches_test::cell C2_X1]
} -returnCodes error -match glob -result {couldn't open*no_such_deck.sp*}

# keeper fault

test benches-fault-1 {the ratio fault changes only the keeper nmos length} -body {
    set copy [file join $::benches_test::work fault]
    file mkdir [file join $copy cells]
    file copy -force [file join $::benches_test::root cells C2_X1.tcl] [file join $copy cells]
    exec patch -d $copy -p1 -s < [file join $::benches_test::root tests faults keeper_ratio_3v9.patch]
    set before [dict get [::benches_test::cell C2_X1] devices]
    set after [dict get [::harc::describe::load [file join $copy cells C2_X1.tcl]] devices]
    set changed {}
    dict for {device item} $before {
        dict for {key value} $item {
            if {[dict get $after $device $key] ne $value} {
                lappend changed $device $key $value [dict get $after $device $key]
            }
        }
    }
    set changed
} -result {mnk l 1.6 1.23}

test benches-fault-2 {the ratio fault is marked as a deliberate test bug} -body {
    set channel [open [file join $::benches_test::root tests faults keeper_ratio_3v9.patch]]
    set first [gets $channel]
    close $channel
    string match "deliberate test bug*" $first
} -result 1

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
