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
    return [dict merge {unit 10 layout 0 extraction 0 characterisation 3000 block 0 hardening 3600} $args]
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

# counting

test budget-3 {bench runs follow rows, corners and faults} -body {
    ::harc::budget::benchRuns [::budget_test::config counted]
} -result 10

test budget-4 {an include adds its corners, benches and rows} -body {
    set config [::budget_test::config included]
    list [::harc::budget::benchRuns $config] [dict get $config top kit] [dict get $config tables library cells]
} -result {10 ihp-sg13g2 C2_X1}

test budget-5 {the stage counts and the bench runs add up} -body {
    ::harc::budget::total [::budget_test::config counted] [::budget_test::stages] 7000
} -result {unit 10 layout 0 extraction 0 characterisation 3000 block 0 benches 10 hardening 3600 total 6620}

test budget-6 {a total exactly at the cap passes} -body {
    dict get [::harc::budget::total [::budget_test::config counted] [::budget_test::stages unit 390] 7000] total
} -result 7000

test budget-7 {a total one run past the cap fails} -body {
    ::harc::budget::total [::budget_test::config counted] [::budget_test::stages unit 391] 7000
} -returnCodes error -result {budget: the CI stages plan 7001 ngspice runs, above the cap of 7000}

test budget-8 {a missing stage count fails} -body {
    ::harc::budget::total [::budget_test::config counted] \
        [dict remove [::budget_test::stages] characterisation] 7000
} -returnCodes error -result {budget: stage characterisation has no run count}

test budget-9 {a garbled stage count fails} -body {
    ::harc::budget::total [::budget_test::config counted] [::budget_test::stages hardening 3.6k] 7000
} -returnCodes error -result {budget: stage hardening has the run count '3.6k', which is not a whole number}

test budget-10 {a negative stage count fails} -body {
    ::harc::budget::total [::budget_test::config counted] [::budget_test::stages unit -5] 7000
} -returnCodes error -match glob -result {*stage unit has the run count '-5'*}

test budget-11 {an unknown stage fails} -body {
    ::harc::budget::total [::budget_test::config counted] [::budget_test::stages glitch 100] 7000
} -returnCodes error -result {budget: stage 'glitch' is not a CI stage}

test budget-12 {stage counts that are not a dict fail} -body {
    ::harc::budget::total [::budget_test::config counted] {unit 10 layout} 7000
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

test budget-18 {a row with samples is not counted silently} -body {
    ::harc::budget::benchRuns [::budget_test::config samples]
} -returnCodes error -result {budget: spec row r2 sets samples, which this count does not cover}

test budget-19 {a configuration without corners fails} -body {
    ::harc::budget::benchRuns [::budget_test::config no_corners]
} -returnCodes error -result {budget: the configuration has no corners}

test budget-20 {arrays keep quoted commas and refuse empty items} -body {
    list [::harc::budget::value {["a, b", "c", 1.5,]}] \
        [catch {::harc::budget::value {["a",,"b"]}} message] $message
} -result {{{a, b} c 1.5} 1 {empty item in array '["a",,"b"]'}}

cleanupTests
