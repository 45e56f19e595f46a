package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::characterise_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases liberty]

    # other sessions may run this file at the same time
    variable work [file join $root build tests characterise-[pid]]
}
foreach part {util describe spice kit walk arcdeck pool characterise liberty} {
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

proc ::characterise_test::walk {} {
    return [::harc::walk::walk [cell]]
}

# the measures of walk_c2.out, digested as the characteriser does
proc ::characterise_test::digest {measures {failure ""}} {
    return [::harc::characterise::digest $measures [walk] Q 1.2 1 $failure]
}

proc ::characterise_test::measures {} {
    return [::harc::spice::parse [slurp walk_c2.out]]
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

# measures of a walk

test characterise-measures-1 {a good run gives the delay and slew of all four arcs} -body {
    set moves [::characterise_test::digest [::characterise_test::measures]]
    lmap move $moves {
        expr {[dict exists $move delay] ? [list [dict get $move delay] [dict get $move slew]] : [continue]}
    }
} -result {{8.027421e-11 4.095129e-11} {1.085071e-10 4.019165e-11} {8.108473e-11 4.124755e-11} {1.100763e-10 4.016521e-11}}

# Move 1 (A rising, Q rising) draws its charge from the supply and from A
# over its own window, and VDD times the supply charge is its energy.
test characterise-measures-2 {the energy and input charge of a move come from its own window} -body {
    set measures [::characterise_test::measures]
    set moves [::characterise_test::digest $measures]
    lmap index {1 2} {
        set move [lindex $moves $index]
        list [expr {abs([dict get $move energy] + 1.2 * [dict get $measures supply$index]) < 1e-21}] \
            [expr {abs([dict get $move charge] + [dict get $measures charge$index]) < 1e-21}] \
            [expr {[dict get $move energy] > 0}] [expr {[dict get $move charge] > 0}]
    }
} -result {{1 1 1 1} {1 1 1 0}}

test characterise-measures-3 {a garbled value fails in the parser} -body {
    ::characterise_test::digest [::harc::spice::parse [::characterise_test::slurp walk_c2_garbled.out]]
} -returnCodes error -match glob -result {*line does not parse as a measure: delay5*}

test characterise-measures-4 {a missing delay fails its own arc and no other} -body {
    ::characterise_test::digest [dict remove [::characterise_test::measures] delay5]
} -returnCodes error -result {arc B rise to Q rise with A (move 5) has no measure delay5}

test characterise-measures-5 {a missing measure of a set-up move fails that move} -body {
    ::characterise_test::digest [dict remove [::characterise_test::measures] charge2]
} -returnCodes error -result {move 2 (B to 0) has no measure charge2}

test characterise-measures-6 {a truncated log fails every arc past its end} -body {
    ::characterise_test::digest [::harc::spice::parse [::characterise_test::slurp walk_c2_truncated.out]]
} -returnCodes error -match glob -result {move 0 (B to 1) has no measure initial
  arc A fall to Q fall with !B (move 3) has no measure delay3, slew3, supply3, charge3, final3, window3*arc B fall to Q fall with !A (move 7)*}

test characterise-measures-7 {an empty log fails from the first move} -body {
    ::characterise_test::digest {}
} -returnCodes error -match glob -result {move 0 (B to 1) has no measure initial, supply0, charge0, final0, window0*arc B fall to Q fall with !A (move 7) has no measure delay7, slew7, supply7, charge7, final7, window7}

test characterise-measures-8 {a value that is not a number fails} -body {
    ::characterise_test::digest [dict replace [::characterise_test::measures] final4 nan]
} -returnCodes error -result {measure final4 is 'nan', which is not a number}

test characterise-measures-9 {the output 2 % short of its rail passes, and just past it fails} -body {
    set measures [::characterise_test::measures]
    set inside [dict replace $measures final1 [expr {1.2 - 0.024 + 1e-6}]]
    set past [dict replace $measures final1 [expr {1.2 - 0.024 - 1e-6}]]
    list [llength [::characterise_test::digest $inside]] \
        [catch {::characterise_test::digest $past} message] $message
} -result {8 1 {after move 1 (A to 1) the output is at 1.175999 V, not within 2 % of 1.2 V}}

test characterise-measures-10 {an output that starts away from its rail fails} -body {
    ::characterise_test::digest [dict replace [::characterise_test::measures] initial 0.6]
} -returnCodes error -match glob -result {the output starts at 0.6 V, not at 0 V}

test characterise-measures-11 {a slew of zero fails, and the least positive slew passes} -body {
    set measures [::characterise_test::measures]
    set least [::characterise_test::digest [dict replace $measures slew1 1e-15]]
    list [dict get [lindex $least 1] slew] \
        [catch {::characterise_test::digest [dict replace $measures slew1 0]} message] $message
} -result {1e-15 1 {arc A rise to Q rise with B (move 1) gives a slew of 0 s}}

test characterise-measures-12 {a run that ngspice failed names the arcs it missed and ngspice's message} -body {
    ::characterise_test::digest [dict remove [::characterise_test::measures] delay7 slew7] \
        "run 3 failed: timestep too small"
} -returnCodes error -result "arc B fall to Q fall with !A (move 7) has no measure delay7, slew7\n  run 3 failed: timestep too small"

test characterise-measures-13 {a failed run is never taken for a good one, whatever it printed} -body {
    ::characterise_test::digest [::characterise_test::measures] "run 3 failed: line 9: error"
} -returnCodes error -result {run 3 failed: line 9: error}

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

# the clear of C2R_X1 at three side states: moves 0, 2 and 4 of a walk
test characterise-slowest-6 {an arc's item at a point is its slowest side state's, in either order} -body {
    set move {delay 2e-10 slew 1e-11}
    set slow {delay 3e-10 slew 2e-11}
    set points [dict create {0.0186 0.001} [list $move {} $slow {} $move]]
    set reversed [dict create {0.0186 0.001} [list $slow {} $move {} $move]]
    list [::harc::characterise::slowestItem $points {0.0186 0.001} {0 2 4}] \
        [::harc::characterise::slowestItem $reversed {0.0186 0.001} {0 2 4}]
} -result {{2 {delay 3e-10 slew 2e-11}} {0 {delay 3e-10 slew 2e-11}}}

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
    set kit [::harc::kit::conventions [::harc::kit::library typ_1p20V_25C]]
    list [dict get $kit time_unit] [dict get $kit capacitive_load_unit] \
        [dict get $kit slew_lower_threshold_pct_rise] [dict get $kit slew_upper_threshold_pct_fall] \
        [dict get $kit slew_derate_from_library] [dict get $kit delay slews] [dict get $kit delay loads]
} -result {1ns {1 pf} 20 80 1 {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074} {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3}}

test characterise-kit-2 {a kit that is not there fails} -body {
    ::harc::kit::conventions [file join $::characterise_test::work nokit sg13g2_stdcell_typ_1p20V_25C.lib]
} -returnCodes error -match glob -result {kit: cannot read the kit's Liberty *nokit*}

test characterise-kit-3 {an unknown corner fails} -body {
    ::harc::characterise::run C2_X1 nokit
} -returnCodes error -match glob -result {*unknown corner 'nokit'*}

# The search for the reference cell can never give 0 when it reads a
# library. The head of the file ends at its first cell, so a file that
# opens with the reference cell has an empty head and fails on its units
# first.
test characterise-kit-4 {a file that opens with the reference cell fails on its head} -body {
    ::harc::kit::conventions [file join $::characterise_test::cases reference_first.lib]
} -returnCodes error -match glob -result {kit: *reference_first.lib has no time_unit}

test characterise-kit-5 {units scale in either case, and a unit that cannot be read fails} -body {
    list [::harc::kit::scale 1ns] [::harc::kit::scale {1 pf}] [::harc::kit::scale 1pW] \
        [catch {::harc::kit::scale 1furlong} message] $message
} -result {1e-9 1e-12 1e-12 1 {kit: unit '1furlong' cannot be read}}

# pool

test characterise-pool-1 {a task that stops fails the pool} -body {
    ::characterise_test::environment {
        ::harc::pool::run [list [dict create \
            deck [file join $::characterise_test::work no_such.cir] runs {{slew 1e-11}} require {}]] \
            [file join $::characterise_test::work pool] 2
    }
} -returnCodes error -match glob -result {pool: 1 ngspice tasks failed*deck *no_such.cir not found*}

test characterise-pool-2 {at most 8 workers} -body {
    expr {[::harc::pool::workers] >= 1 && [::harc::pool::workers] <= 8}
} -result 1

# one walk deck of C2_X1 at typ on its extracted netlist, with the runs at
# the given points of {slew load} in seconds and farads
proc ::characterise_test::job {points} {
    variable root
    variable work
    set cell [cell]
    set walk [walk]
    set kit [::harc::kit::conventions [::harc::kit::library typ_1p20V_25C]]
    set deck [file join $work walk.cir]
    ::harc::write $deck [::harc::arcdeck::walk $cell $walk typ_1p20V_25C {process tt vdd 1.2 temp 25} $kit \
        [file join $root build extracted C2_X1.spice]]
    return [dict create corner typ_1p20V_25C cell C2_X1 deck $deck walk $walk output Q vdd 1.2 \
        derate 1 runs [lmap point $points {
            lassign $point slew load
            list [::harc::characterise::key [expr {$slew * 1e9}] [expr {$load * 1e12}]] [dict create slew $slew load $load]
        }]]
}

# With a slew of 0 each edge of an input falls exactly at the start of its
# measure, so the two delays that trigger on B find no crossing, while A's
# arcs and every other measure of the run are printed.
test characterise-point-1 {a point names the arcs that it missed, with the cell, corner, slew and load} -body {
    ::characterise_test::environment {
        ::harc::characterise::simulate [list [::characterise_test::job {{1.86e-11 1e-15} {0 1e-15}}]]
    }
} -returnCodes error -match glob -result {characterise: C2_X1 at typ_1p20V_25C, slew 0, load 0.001 (*walk.cir):
  arc B rise to Q rise with A (move 5) has no measure delay5
  arc B fall to Q fall with !A (move 7) has no measure delay7
  spice: run 2 of *delay5*}

test characterise-point-2 {the runs and core-seconds of each cell and corner are counted} -body {
    set ::harc::characterise::spent {}
    ::characterise_test::environment {
        ::harc::characterise::simulate [list [::characterise_test::job {{1.86e-11 1e-15} {9.66e-11 2.34e-14}}]]
    }
    set figures [dict get $::harc::characterise::spent {typ_1p20V_25C C2_X1}]
    list [lindex $figures 0] [expr {[lindex $figures 1] > 0}]
} -result {2 1}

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

    set job [::characterise_test::job {{1.86e-11 1e-15}}]
    set result [::characterise_test::environment {
        ::harc::spice::batch [dict get $job deck] {{slew 1.86e-11 load 1e-15}} -dir [file join $::characterise_test::work run]
    }]
    lassign [lindex $result 0] status measures
    set moves [::harc::characterise::digest $measures [dict get $job walk] Q $vdd 1]
    set measured [expr {[dict get [lindex $moves 1] charge] / $vdd}]
    set ratio [expr {$measured / $hand}]
    list $status [expr {$ratio > 1 / 1.33 && $ratio < 1.33}] [format "%.2f fF from the device sizes, %.2f fF in ngspice" \
        [expr {$hand * 1e15}] [expr {$measured * 1e15}]]
} -match glob -result {ok 1 *}

if {$::tcltest::numTests(Failed) == 0} {
    file delete -force $::characterise_test::work
}
cleanupTests
