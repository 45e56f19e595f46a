package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::characterise_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases liberty]

    # other sessions may run this file at the same time
    variable work [file join $root build tests characterise-[pid]]
}
foreach part {util describe spice characterise liberty} {
    source [file join $::characterise_test::root tcl harc $part.tcl]
}
file delete -force $::characterise_test::work
file mkdir $::characterise_test::work

proc ::characterise_test::slurp {name} {
    variable cases
    set channel [open [file join $cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

proc ::characterise_test::cell {} {
    variable root
    return [::harc::describe::load [file join $root cells C2_X1.tcl]]
}

proc ::characterise_test::caseOf {pin} {
    foreach case [::harc::characterise::cases [cell]] {
        if {[dict get $case pin] eq $pin} {
            return $case
        }
    }
    error "no case for $pin"
}

# the measures of arcs_a.out, digested as the characteriser does
proc ::characterise_test::digest {measures} {
    set case [caseOf A]
    return [::harc::characterise::digest $measures [dict get $case moves] [dict get $case path] 1.2 1]
}

proc ::characterise_test::environment {body} {
    set saved [expr {[info exists ::env(PDK)] ? [list 1 $::env(PDK)] : {0 {}}}]
    set ::env(PDK) ihp-sg13g2
    catch {uplevel 1 $body} result options
    if {[lindex $saved 0]} {
        set ::env(PDK) [lindex $saved 1]
    } else {
        unset -nocomplain ::env(PDK)
    }
    return -options $options $result
}

# arcs of the C-element

test characterise-arcs-1 {Q rises on the last input to rise and falls on the last to fall} -body {
    lmap case [::harc::characterise::cases [::characterise_test::cell]] {
        list [dict get $case pin] [dict get $case when]
    }
} -result {{A {1 B 0 !B}} {B {1 A 0 !A}}}

test characterise-arcs-2 {the path of A: B up, A up, B down, A down, from power-up at 00} -body {
    set case [::characterise_test::caseOf A]
    list [dict get $case path] [lmap move [dict get $case moves] {
        list [dict get $move pin] [dict get $move edge] [dict get $move switches] [dict get $move measured]
    }]
} -result {{{{0 0} 0} {{0 1} 0} {{1 1} 1} {{1 0} 1} {{0 0} 0}} {{B 1 0 0} {A 1 1 1} {B 0 0 0} {A 0 1 1}}}

test characterise-arcs-3 {each side state of C2_X1 holds one vector} -body {
    set cell [::characterise_test::cell]
    list [::harc::characterise::sides $cell A 1] [::harc::characterise::sides $cell A 0]
} -result {{{0 1}} {{1 0}}}

test characterise-arcs-4 {a condition over every state of the other inputs is 1} -body {
    set cell [::characterise_test::cell]
    list [::harc::characterise::condition $cell A {{0 0} {0 1}}] \
        [::harc::characterise::condition $cell A {{0 1}}] \
        [::harc::characterise::condition $cell B {{0 0}}]
} -result {1 B !A}

test characterise-arcs-5 {the measured move of each edge, not the first measured move} -body {
    set moves [dict get [::characterise_test::caseOf A] moves]
    set unmeasured [lmap move $moves {dict replace $move measured 0}]
    list [::harc::characterise::measuredMove $moves 1] [::harc::characterise::measuredMove $moves 0] \
        [::harc::characterise::measuredMove [lrange $moves 0 1] 0] \
        [::harc::characterise::measuredMove $unmeasured 1]
} -result {1 3 {} {}}

# worst state

test characterise-slowest-1 {the larger value wins, in either order} -body {
    list [::harc::characterise::slowest {B=1 0.21 B=0 0.34}] \
        [::harc::characterise::slowest {B=0 0.34 B=1 0.21}]
} -result {{B=0 0.34} {B=0 0.34}}

test characterise-slowest-2 {negative delays compare as numbers} -body {
    list [::harc::characterise::slowest {first -0.02 second -0.01}] \
        [::harc::characterise::slowest {second -0.01 first -0.02}]
} -result {{second -0.01} {second -0.01}}

test characterise-slowest-5 {of equal values the first is kept, in either order} -body {
    list [::harc::characterise::slowest {first 0.3 second 0.3}] \
        [::harc::characterise::slowest {second 0.3 first 0.3}]
} -result {{first 0.3} {second 0.3}}

test characterise-slowest-3 {a value that is not a number fails} -body {
    ::harc::characterise::slowest {first 0.2 second 0.3x}
} -returnCodes error -match glob -result {*state second has the value '0.3x'*}

test characterise-slowest-4 {no state fails} -body {
    ::harc::characterise::slowest {}
} -returnCodes error -match glob -result {*no state to choose from}

# measures

test characterise-measures-1 {a good run gives the delay and slew of both edges} -body {
    set moves [::characterise_test::digest [::harc::spice::parse [::characterise_test::slurp arcs_a.out]]]
    lmap move $moves {
        expr {[dict exists $move delay] ? [list [dict get $move delay] [dict get $move slew]] : [continue]}
    }
} -result {{1.080832e-10 3.812009e-11} {1.332148e-10 3.802105e-11}}

test characterise-measures-2 {a garbled value fails in the parser} -body {
    ::characterise_test::digest [::harc::spice::parse [::characterise_test::slurp arcs_a_garbled.out]]
} -returnCodes error -match glob -result {*line 9: line does not parse as a measure: delay1*}

test characterise-measures-3 {a missing measure fails} -body {
    ::characterise_test::digest [::harc::spice::parse [::characterise_test::slurp arcs_a_missing.out]]
} -returnCodes error -result {characterise: measure slew3 is missing}

test characterise-measures-4 {a truncated log fails} -body {
    ::characterise_test::digest [::harc::spice::parse [::characterise_test::slurp arcs_a_truncated.out]]
} -returnCodes error -match glob -result {characterise: measure * is missing}

test characterise-measures-5 {an empty log fails} -body {
    ::characterise_test::digest [::harc::spice::parse ""]
} -returnCodes error -result {characterise: measure initial is missing}

test characterise-measures-6 {the output 2 % short of its rail passes, and just past it fails} -body {
    set measures [::harc::spice::parse [::characterise_test::slurp arcs_a.out]]
    set inside [dict replace $measures final1 [expr {1.2 - 0.024 + 1e-6}]]
    set past [dict replace $measures final1 [expr {1.2 - 0.024 - 1e-6}]]
    list [llength [::characterise_test::digest $inside]] \
        [catch {::characterise_test::digest $past} message] $message
} -result {4 1 {characterise: after move 1 (A to 1) the output is at 1.175999 V, not within 2 % of 1.2 V}}

test characterise-measures-7 {an output that starts away from its rail fails} -body {
    set measures [::harc::spice::parse [::characterise_test::slurp arcs_a.out]]
    ::characterise_test::digest [dict replace $measures initial 0.6]
} -returnCodes error -match glob -result {*the output starts at 0.6 V, not at 0 V}

test characterise-measures-8 {a slew of zero fails, and the least positive slew passes} -body {
    set measures [::harc::spice::parse [::characterise_test::slurp arcs_a.out]]
    set least [::characterise_test::digest [dict replace $measures slew1 1e-15]]
    list [dict get [lindex $least 1] slew] \
        [catch {::characterise_test::digest [dict replace $measures slew1 0]} message] $message
} -result {1e-15 1 {characterise: move 1 gives a slew of 0 s}}

# tables

test characterise-table-1 {rows follow the slews and columns the loads} -body {
    ::harc::characterise::table {{0.0186 0.001} 1 {0.0186 0.0234} 2 {0.0966 0.001} 3 {0.0966 0.0234} 4} \
        {0.0186 0.0966} {0.001 0.0234} delay
} -result {{1 2} {3 4}}

test characterise-table-2 {a missing point fails} -body {
    ::harc::characterise::table {{0.0186 0.001} 1 {0.0186 0.0234} 2 {0.0966 0.001} 3} \
        {0.0186 0.0966} {0.001 0.0234} delay
} -returnCodes error -result {characterise: delay has no value at slew 0.0966, load 0.0234}

test characterise-table-3 {a garbled value fails} -body {
    ::harc::characterise::table {{0.0186 0.001} 1 {0.0186 0.0234} 2 {0.0966 0.001} 3 {0.0966 0.0234} 4e-} \
        {0.0186 0.0966} {0.001 0.0234} delay
} -returnCodes error -match glob -result {*delay at slew 0.0966, load 0.0234 is '4e-'*}

# The straight line between two points may miss the midpoint by half of
# 5 % of its value, or of 2 ps where that is more. Between 0.34 and 0.44 ns
# the line gives 0.39 ns, and near 0.4 ns the allowance is 10 ps: a midpoint
# 9.9 ps off stays out of the index, one 10.1 ps off goes in.
proc ::characterise_test::bendPoints {middle} {
    set points {}
    foreach load {0.001 0.0122 0.0234} {
        dict set points [list 0.0186 $load] [dict create delay 0.34e-9 slew 0.1e-9]
        dict set points [list 0.0966 $load] [dict create delay 0.44e-9 slew 0.1e-9]
        dict set points [list 0.0576 $load] [dict create delay 0.39e-9 slew 0.1e-9]
    }
    dict set points {0.0576 0.001} delay $middle
    return $points
}

test characterise-bends-1 {a midpoint just inside the allowance adds nothing} -body {
    ::harc::characterise::bends [::characterise_test::bendPoints 0.3999e-9] {0.0186 0.0966} {0.001 0.0234}
} -result {{} {}}

test characterise-bends-2 {a midpoint just past the allowance adds its slew} -body {
    ::harc::characterise::bends [::characterise_test::bendPoints 0.4001e-9] {0.0186 0.0966} {0.001 0.0234}
} -result {0.0576 {}}

test characterise-bends-3 {a load midpoint that misses adds its load} -body {
    set points [::characterise_test::bendPoints 0.39e-9]
    dict set points {0.0186 0.0122} slew 0.2e-9
    ::harc::characterise::bends $points {0.0186 0.0966} {0.001 0.0234}
} -result {{} 0.0122}

# kit conventions

test characterise-kit-1 {units, thresholds and index come from the kit's typical Liberty} -body {
    set kit [::harc::characterise::conventions [::harc::characterise::kitLibrary typ_1p20V_25C]]
    list [dict get $kit time_unit] [dict get $kit capacitive_load_unit] \
        [dict get $kit slew_lower_threshold_pct_rise] [dict get $kit slew_upper_threshold_pct_fall] \
        [dict get $kit slew_derate_from_library] [dict get $kit delay slews] [dict get $kit delay loads]
} -result {1ns {1 pf} 20 80 1 {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074} {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3}}

test characterise-kit-2 {a kit that is not there fails} -body {
    ::harc::characterise::conventions [file join $::characterise_test::work nokit sg13g2_stdcell_typ_1p20V_25C.lib]
} -returnCodes error -match glob -result {characterise: cannot read the kit's Liberty *nokit*}

test characterise-kit-3 {an unknown corner fails} -body {
    ::harc::characterise::run C2_X1 nokit
} -returnCodes error -match glob -result {*unknown corner 'nokit'*}

# The search for the reference cell can never give 0 when it reads a
# library. The head of the file ends at its first cell, so a file that
# opens with the reference cell has an empty head and fails on its units
# first.
test characterise-kit-4 {a file that opens with the reference cell fails on its head} -body {
    ::harc::characterise::conventions [file join $::characterise_test::cases reference_first.lib]
} -returnCodes error -match glob -result {characterise: *reference_first.lib has no time_unit}

# pool

test characterise-pool-1 {a failed task fails the pool} -body {
    ::characterise_test::environment {
        ::harc::characterise::pool [list [dict create \
            deck [file join $::characterise_test::work no_such.cir] runs {{slew 1e-11}} require {}]] \
            [file join $::characterise_test::work pool] 2
    }
} -returnCodes error -match glob -result {*1 ngspice tasks failed*deck *no_such.cir not found*}

test characterise-pool-2 {at most 8 workers} -body {
    expr {[::harc::characterise::workers] >= 1 && [::harc::characterise::workers] <= 8}
} -result 1

# hand check of the pin capacitance of A
#
# A drives mpa (pmos 1.12/0.13) and mna (nmos 0.74/0.13). Over a full swing
# each device is inverted for VDD - Vt of it, with Cinv W Leff, where Cinv
# takes the kit's tox of 2.24 nm plus 0.7 nm for the inversion layer and
# poly depletion, and Leff is 0.13 um less the 29 nm overlap at each end.
# Both overlaps see the full swing with the kit's Cox, and the extracted
# wiring of A adds its own capacitance. Vt is taken as 0.45 V for both.
test characterise-capacitance-1 {pin capacitance of A within a factor of 1.33 of the hand figure} -body {
    set root $::characterise_test::root
    set cell [::characterise_test::cell]
    set vdd 1.2
    set epsilon [expr {3.9 * 8.854e-12}]
    set cox [expr {$epsilon / 2.24e-9}]
    set cinv [expr {$epsilon / (2.24e-9 + 0.7e-9)}]
    set overlap 29e-9
    set width 0.0
    set length 0.0
    dict for {name device} [dict get $cell devices] {
        if {[dict get $device gate] eq "A"} {
            set width [expr {$width + [dict get $device w] * 1e-6}]
            set length [dict get $device l]
        }
    }
    set leff [expr {$length * 1e-6 - 2 * $overlap}]
    set channel [open [file join $root build extracted C2_X1.spice]]
    set wiring 0.0
    foreach line [split [read $channel] \n] {
        if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b value] && "A" in [list $a $b]} {
            set wiring [expr {$wiring + $value}]
        }
    }
    close $channel
    set hand [expr {$cinv * $width * $leff * ($vdd - 0.45) / $vdd + 2 * $cox * $overlap * $width + $wiring}]

    set kit [::harc::characterise::conventions [::harc::characterise::kitLibrary typ_1p20V_25C]]
    set case [::characterise_test::caseOf A]
    set deck [file join $::characterise_test::work arcs_a.cir]
    ::harc::characterise::write $deck [::harc::characterise::deck $cell $case typ_1p20V_25C $kit \
        [file join $root build extracted C2_X1.spice]]
    set result [::characterise_test::environment {
        ::harc::spice::batch $deck {{slew 1.86e-11 load 1e-15}} -dir [file join $::characterise_test::work run] \
            -require [::harc::characterise::required [dict get $case moves]]
    }]
    lassign [lindex $result 0] status measures
    set moves [::harc::characterise::digest $measures [dict get $case moves] [dict get $case path] $vdd 1]
    set measured [expr {[dict get [lindex $moves 1] charge] / $vdd}]
    set ratio [expr {$measured / $hand}]
    list $status [expr {$ratio > 1 / 1.33 && $ratio < 1.33}] [format "%.2f fF from the device sizes, %.2f fF in ngspice" \
        [expr {$hand * 1e15}] [expr {$measured * 1e15}]]
} -match glob -result {ok 1 *}

if {$::tcltest::numTests(Failed) == 0} {
    file delete -force $::characterise_test::work
}
cleanupTests
