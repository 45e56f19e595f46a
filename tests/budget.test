package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::budget_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases budget]
}
source [file join $::budget_test::root tcl harc budget.tcl]

proc ::budget_test::config {name} {
    variable cases
    return [::harc::budget::readConfig [file join $cases $name.toml]]
}

# counted.toml has corners a, b and c. Bench one serves r1 (every corner)
# and r2 (a), so 3 runs; two serves r3 (a, b), 2 runs; three has no row and
# runs at every corner, 3 runs. Fault f1 reruns r3, 2 runs, and f2 fails a
# check of signoff's own, 0 runs.
proc ::budget_test::stages {args} {
    return [dict merge {unit 10 layout 0 extraction 3000 block 0 faults 0} $args]
}

# C2_X1 walks once at each of at most 8 x 8 points and has one leakage run
# at each of the characteriser's three corners, 3 x 65 = 195 runs.
# The project's hardening parameters at corners a and b, on the test
# descriptions. C2_X1 has four vulnerable states with one glitch input
# each; each takes 7 widths of 4 runs and 8 at full height, 36 glitch
# runs, and 14 charge runs on each of two nodes, 28. That is 4 x 64 = 256
# runs a corner, 512 at two, and 516 with the 4 runs of the second simulation.
proc ::budget_test::total {config args} {
    variable root
    set parameters [dict replace $::harc::budget::hardening corners {a b}]
    return [::harc::budget::total $config -descriptions [file join $root tests cases cells] \
        -hardening $parameters {*}$args]
}

# the project's configuration

test budget-1 {the CI stages of the project stay within the cap} -body {
    set counts [::harc::budget::total [::harc::budget::readConfig signoff/harc.toml]]
    puts "planned ngspice runs: $counts"
    list [expr {[dict get $counts total] <= $::harc::budget::cap}] [expr {[dict get $counts benches] > 0}]
} -result {1 1}

test budget-2 {the cap is 7,000 runs} -body {
    set ::harc::budget::cap
} -result 7000

# ring and and run once at each of typ and slow, 4 runs, and each block
# fault runs its row again at both, 4 more
test budget-block-1 {the benches of the routed block and their faults are counted} -body {
    set config [::harc::budget::readConfig signoff/harc.toml]
    set without $config
    set arrays [dict get $config arrays]
    dict set without arrays bench [lmap bench [dict get $arrays bench] {
        expr {[dict get $bench name] in {ring and} ? [continue] : $bench}
    }]
    dict set without arrays spec [lmap row [dict get $arrays spec] {
        expr {[lindex [split [dict get $row figure] .] 0] in {ring and} ? [continue] : $row}
    }]
    dict set without arrays fault [lmap fault [dict get $arrays fault] {
        expr {[dict get $fault name] in {ring_two_tokens dimxs_rails_swapped} ? [continue] : $fault}
    }]
    list [llength [dict get $arrays bench]] [llength [dict get $without arrays bench]] \
        [expr {[::harc::budget::benchRuns $config] - [::harc::budget::benchRuns $without]}]
} -result {17 15 8}

# counting

test budget-3 {bench runs follow rows, corners and faults} -body {
    ::harc::budget::benchRuns [::budget_test::config counted]
} -result 10

test budget-4 {an include adds its corners, benches and rows} -body {
    set config [::budget_test::config included]
    list [::harc::budget::benchRuns $config] [dict get $config top kit] [dict get $config tables library cells]
} -result {10 ihp-sg13g2 C2_X1}

test budget-5 {the stage counts, the bench runs and the hardening runs add up} -body {
    ::budget_test::total [::budget_test::config included] -stages [::budget_test::stages] -cap 7000
} -result {unit 10 layout 0 extraction 3000 characterisation 195 block 0 benches 10 hardening 516 faults 0 total 3731}

test budget-6 {a total exactly at the cap passes} -body {
    dict get [::budget_test::total [::budget_test::config included] -stages [::budget_test::stages unit 3279] -cap 7000] total
} -result 7000

test budget-7 {a total one run past the cap fails} -body {
    ::budget_test::total [::budget_test::config included] -stages [::budget_test::stages unit 3280] -cap 7000
} -returnCodes error -result {budget: the CI stages plan 7001 ngspice runs, above the cap of 7000}

test budget-8 {a missing stage count fails} -body {
    ::budget_test::total [::budget_test::config included] \
        -stages [dict remove [::budget_test::stages] extraction] -cap 7000
} -returnCodes error -result {budget: stage extraction has no run count}

test budget-9 {a garbled stage count fails} -body {
    ::budget_test::total [::budget_test::config included] -stages [::budget_test::stages extraction 3.6k] -cap 7000
} -returnCodes error -result {budget: stage extraction has the run count '3.6k', which is not a whole number}

test budget-10 {a negative stage count fails} -body {
    ::budget_test::total [::budget_test::config included] -stages [::budget_test::stages unit -5] -cap 7000
} -returnCodes error -match glob -result {*stage unit has the run count '-5'*}

test budget-11 {an unknown stage fails} -body {
    ::budget_test::total [::budget_test::config included] -stages [::budget_test::stages glitch 100] -cap 7000
} -returnCodes error -result {budget: stage 'glitch' is not a CI stage}

test budget-12 {stage counts that are not a dict fail} -body {
    ::budget_test::total [::budget_test::config included] -stages {unit 10 layout} -cap 7000
} -returnCodes error -match glob -result {budget: the stage counts are not a dict*}

# configuration

test budget-13 {a missing configuration fails} -body {
    ::budget_test::config no_such_config
} -returnCodes error -match glob -result {budget: configuration *no_such_config.toml cannot be read}

test budget-14 {a value the reader does not know fails with its line} -body {
    ::budget_test::config inline_table
} -returnCodes error -match glob -result {budget: *inline_table.toml line 52: value * is not a string, number, boolean or one-line array}

test budget-15 {a file that includes itself fails} -body {
    ::budget_test::config include_self
} -returnCodes error -match glob -result {budget: *include_self.toml includes itself}

test budget-16 {a row at an unknown corner fails} -body {
    ::harc::budget::benchRuns [::budget_test::config unknown_corner]
} -returnCodes error -result {budget: spec row r3 names corner 'd', which is not configured}

test budget-17 {a fault of an unknown row fails} -body {
    ::harc::budget::benchRuns [::budget_test::config unknown_row]
} -returnCodes error -result {budget: fault f1 fails spec row 'r4', which does not exist}

# samples.toml is counted.toml with samples = 30 on r2, at corner a. Bench
# one now runs nominally only for r1, 3 runs, and r2 runs its 30 samples
# at a, so 3 + 30 + 2 + 3 + 2 = 40.
test budget-18 {a row with samples counts each sample at each of its corners} -body {
    ::harc::budget::benchRuns [::budget_test::config samples]
} -result 40

test budget-19 {a configuration without corners fails} -body {
    ::harc::budget::benchRuns [::budget_test::config no_corners]
} -returnCodes error -result {budget: the configuration has no corners}

test budget-20 {arrays keep quoted commas and refuse empty items} -body {
    list [::harc::budget::value {["a, b", "c", 1.5,]}] \
        [catch {::harc::budget::value {["a",,"b"]}} message] $message
} -result {{{a, b} c 1.5} 1 {empty item in array '["a",,"b"]'}}

test budget-21 {a fault of a sampled row runs every sample again} -body {
    set config [::budget_test::config samples]
    dict set config arrays fault [list {name f3 fails spec:r2}]
    ::harc::budget::benchRuns $config
} -result 68

test budget-22 {one sample is counted, and none fails} -body {
    set config [::budget_test::config samples]
    set rows [dict get $config arrays spec]
    lset rows 1 [dict replace [lindex $rows 1] samples 1]
    dict set config arrays spec $rows
    set one [::harc::budget::benchRuns $config]
    lset rows 1 [dict replace [lindex $rows 1] samples 0]
    dict set config arrays spec $rows
    list $one [catch {::harc::budget::benchRuns $config} message] $message
} -result {11 1 {budget: spec row r2 has samples = '0', which is not a positive whole number}}

test budget-23 {garbled samples fail} -body {
    ::harc::budget::benchRuns [::budget_test::config samples_garbled]
} -returnCodes error -result {budget: spec row r2 has samples = '2.5', which is not a positive whole number}

test budget-24 {a row with at is not counted silently} -body {
    set config [::budget_test::config counted]
    set rows [dict get $config arrays spec]
    lset rows 0 [dict replace [lindex $rows 0] at {temp {-40 125}}]
    dict set config arrays spec $rows
    ::harc::budget::benchRuns $config
} -returnCodes error -result {budget: spec row r1 sets at, which this count does not cover}

test budget-25 {a corner set again in an include is one corner} -body {
    set config [::budget_test::config included]
    dict set config arrays corner [concat [dict get $config arrays corner] {{name a lib x.lib}}]
    list [::harc::budget::cornerNames $config] [::harc::budget::benchRuns $config]
} -result {{a b c} 10}

# hardening

# Vulnerable states of C2R_X1 (A B RESET_B, then the held Q) and their
# glitch inputs, worked from Q+ = RESET_B & (A B | Q (A | B)): RESET_B
# must be 1 and A and B unequal. Held 0, only the low one of A and B can
# raise Q. Held 1, the high one falling or RESET_B falling drops it.
test budget-hardening-1 {vulnerable states and glitch inputs of C2R_X1} -body {
    set cell [::harc::describe::load [file join $::budget_test::root tests cases cells C2R_X1.tcl]]
    lmap state [::harc::describe::vulnerable $cell] {
        list $state [::harc::describe::glitches $cell $state]
    }
} -result {{{{0 1 1} 0} A} {{{0 1 1} 1} {B RESET_B}} {{{1 0 1} 0} B} {{{1 0 1} 1} {A RESET_B}}}

# The held value is the output's, so for C2N_X1 a held QN of 0 is a
# stored C-element value of 1, and the glitch falls on the input at 1.
test budget-hardening-2 {glitch inputs of C2N_X1 and ACP2_X1} -body {
    set found {}
    foreach name {C2N_X1 ACP2_X1} {
        set cell [::harc::describe::load [file join $::budget_test::root tests cases cells $name.tcl]]
        lappend found [lmap state [::harc::describe::vulnerable $cell] {
            list $state [::harc::describe::glitches $cell $state]
        }]
    }
    set found
} -result {{{{{0 1} 0} B} {{{0 1} 1} A} {{{1 0} 0} A} {{{1 0} 1} B}} {{{{1 0} 0} B} {{{1 0} 1} A}}}

# ten heights and no upset make 11 outcomes, 4 runs; 15 points are the
# most that 4 runs can split, 16 need 5; 1 to 200 ps in 1 ps is 200 points
test budget-hardening-3 {bisection runs} -body {
    lmap count {1 10 15 16 200} {::harc::budget::searchRuns $count}
} -result {1 4 4 5 8}

# Doubling from 0.5 fC reaches 64 fC at its 8th run and the cap of 100 fC
# at its 9th. A first upset at 64 fC leaves 32 to 64 fC, which takes 6
# halvings to 0.5 fC, within 2 % of 32 fC (14 runs). One at the cap leaves
# 64 to 100 fC, 5 halvings to 1.125 fC, within 1.28 fC (14 runs).
test budget-hardening-4 {most runs of the charge search} -body {
    list [::harc::budget::chargeRuns {start 0.5 cap 100 resolution 0.02}] \
        [::harc::budget::chargeRuns {start 0.5 cap 100 resolution 0.04}] \
        [::harc::budget::chargeRuns {start 1 cap 2 resolution 0.5}]
} -result {14 13 3}

# hardened.toml has the project's parameters, cells C2R_X1 and ACP2_X1,
# and the fast corner beside typ and slow, which hardening leaves out.
# A glitch input takes 7 x 4 + 8 = 36 runs and a state 2 x 14 = 28.
# C2R_X1: 6 glitch inputs and 4 states, 216 + 112 = 328 runs a corner.
# ACP2_X1: 2 and 2, 72 + 56 = 128. Both at two corners: 912, and the 4
# direct runs of the second simulation make 916.
test budget-hardening-5 {hardening runs of a test library against the figure worked above} -body {
    ::harc::budget::hardeningRuns [::budget_test::config hardened] \
        [file join $::budget_test::root tests cases cells]
} -result 916

test budget-characterisation-1 {characterisation is counted, never given} -body {
    ::budget_test::total [::budget_test::config included] -stages [::budget_test::stages characterisation 1070]
} -returnCodes error -result {budget: stage characterisation is counted from the configuration and cannot be given}

test budget-characterisation-2 {characterisation grows by one walk a point for each library cell} -body {
    set config [::budget_test::config included]
    set cells [file join $::budget_test::root tests cases cells]
    set one [::harc::budget::characterisationRuns $config $cells]
    dict set config tables library cells {C2_X1 C2R_X1}
    list $one [::harc::budget::characterisationRuns $config $cells]
} -result {195 390}

test budget-characterisation-3 {a missing description fails} -body {
    set config [::budget_test::config included]
    dict set config tables library cells NOCELL_X1
    ::harc::budget::characterisationRuns $config [file join $::budget_test::root tests cases cells]
} -returnCodes error -match glob -result {harc: cell description *NOCELL_X1.tcl cannot be read}

test budget-hardening-6 {hardening is counted, never given} -body {
    ::budget_test::total [::budget_test::config included] -stages [::budget_test::stages hardening 3600]
} -returnCodes error -result {budget: stage hardening is counted from the configuration and cannot be given}

test budget-hardening-7 {a configuration without library cells fails} -body {
    ::harc::budget::hardeningRuns [::budget_test::config counted] \
        [file join $::budget_test::root tests cases cells] \
        [dict replace $::harc::budget::hardening corners {a b}]
} -returnCodes error -result {budget: the configuration has no [library] cells}

test budget-hardening-8 {a missing description fails} -body {
    set config [::budget_test::config hardened]
    dict set config tables library cells {C2R_X1 NOCELL_X1}
    ::harc::budget::hardeningRuns $config [file join $::budget_test::root tests cases cells]
} -returnCodes error -match glob -result {harc: cell description *NOCELL_X1.tcl cannot be read}

test budget-hardening-9 {a cell with no vulnerable state fails} -body {
    set config [::budget_test::config hardened]
    dict set config tables library cells NOSTATE_X1
    ::harc::budget::hardeningRuns $config $::budget_test::cases
} -returnCodes error -result {budget: NOSTATE_X1 has no vulnerable state, so nothing of it would be hardened}

test budget-hardening-10 {a hardening corner that is not configured fails} -body {
    ::harc::budget::hardeningRuns [::budget_test::config included] [file join $::budget_test::root tests cases cells]
} -returnCodes error -result {budget: hardening corner 'typ_1p20V_25C' is not configured}

# with one height a glitch input takes 7 x 1 + 8 = 15 runs, so C2R_X1
# takes 90 + 112 and ACP2_X1 30 + 56 a corner, 576 at two, and 580 with
# the second simulation
test budget-hardening-11 {one height counts, none and a garbled count fail} -body {
    set config [::budget_test::config hardened]
    set cells [file join $::budget_test::root tests cases cells]
    set one [::harc::budget::hardeningRuns $config $cells [dict replace $::harc::budget::hardening heights 1]]
    list $one \
        [catch {::harc::budget::hardeningRuns $config $cells [dict replace $::harc::budget::hardening heights 0]} message] $message \
        [catch {::harc::budget::hardeningRuns $config $cells [dict replace $::harc::budget::hardening heights ten]} message] $message
} -result {580 1 {budget: hardening heights '0' is not a positive whole number} 1 {budget: hardening heights 'ten' is not a positive whole number}}

test budget-hardening-12 {a frontier or charge search that cannot run fails} -body {
    set config [::budget_test::config hardened]
    set cells [file join $::budget_test::root tests cases cells]
    set found {}
    foreach {part value} {frontier {from 200 to 200 step 1} frontier {from 1 to 200 step 0}
            charge {start 0.5 cap 100 resolution 1} charge {start 0.5 cap 100}} {
        catch {::harc::budget::hardeningRuns $config $cells [dict replace $::harc::budget::hardening $part $value]} message
        lappend found $message
    }
    join $found \n
} -result {budget: the hardening frontier runs from 200 to 200 ps
budget: hardening frontier step '0' is not a positive number
budget: the charge search from 0.5 to 100 fC at a resolution of 1 cannot run
budget: the hardening charge has no resolution}

# The five release 0.1 functions: 4 + 4 + 6 + 6 + 2 = 22 glitch inputs
# at 36 runs and 4 + 4 + 4 + 4 + 2 = 18 states at 28, 1,296 a corner,
# 2,592 at two and 2,596 with the second simulation
test budget-hardening-13 {hardening runs of the five release 0.1 functions} -body {
    set config [::budget_test::config hardened]
    dict set config tables library cells {C2_X1 C2N_X1 C2R_X1 C2S_X1 ACP2_X1}
    ::harc::budget::hardeningRuns $config [file join $::budget_test::root tests cases cells]
} -result 2596

# C2_X1 as the hardening plan lists it (010 up on A, 011 down on B, 100 up
# on B, 101 down on A); C2S_X1 adds SET_B wherever the held value is 0
test budget-hardening-14 {glitch inputs of C2_X1 and C2S_X1} -body {
    set found {}
    foreach name {C2_X1 C2S_X1} {
        set cell [::harc::describe::load [file join $::budget_test::root tests cases cells $name.tcl]]
        lappend found [lmap state [::harc::describe::vulnerable $cell] {
            list $state [::harc::describe::glitches $cell $state]
        }]
    }
    set found
} -result {{{{{0 1} 0} A} {{{0 1} 1} B} {{{1 0} 0} B} {{{1 0} 1} A}} {{{{0 1 1} 0} {A SET_B}} {{{0 1 1} 1} B} {{{1 0 1} 0} {B SET_B}} {{{1 0 1} 1} A}}}

test budget-hardening-15 {a missing or garbled count of second-simulation runs fails} -body {
    set config [::budget_test::config hardened]
    set cells [file join $::budget_test::root tests cases cells]
    list [catch {::harc::budget::hardeningRuns $config $cells [dict remove $::harc::budget::hardening cross]} message] $message \
        [catch {::harc::budget::hardeningRuns $config $cells [dict replace $::harc::budget::hardening cross 2.5]} message] $message
} -result {1 {budget: the hardening parameters have no cross} 1 {budget: hardening cross '2.5' is not a whole number}}

cleanupTests
