package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::budget_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases budget]
    variable planned [file join $cases planned]
}
source [file join $::budget_test::root tcl harc budget.tcl]

proc ::budget_test::config {name} {
    variable cases
    return [::harc::budget::readConfig [file join $cases $name.toml]]
}

# counted.toml has corners a, b and c, and every deck is one C2_X1 with
# four inverters, one run. Bench one serves r1 (every corner) and r2 (a),
# so 3 runs; two serves r3 (a, b), 2 runs; three has no row and runs at
# every corner, 3 runs. Fault f1 reruns r3, 2 runs, and f2 fails a check of
# signoff's own, 0 runs. included.toml adds [library] C2_X1 to it, which
# the weights of its decks need.
proc ::budget_test::stages {args} {
    return [dict merge {unit 10 layout 0 extraction 3000 block 0 faults 0} $args]
}

# C2_X1 walks once at each of at most 8 x 8 points and has one leakage run
# at each of the characteriser's three corners, 3 x 65 = 195 runs.
# The project's hardening parameters at corners a and b, on the test
# descriptions. C2_X1 has four vulnerable states with one glitch input
# each; each takes 16 staircase runs and 2 either side of its committed
# width, and 2 runs either side of the committed charge of each of two
# nodes, 4. That is 4 x 22 = 88 runs a corner, 176 at two, and 180 with
# the 4 runs of the second simulation.
proc ::budget_test::total {config args} {
    variable root
    set parameters [dict replace $::harc::budget::hardening corners {a b}]
    return [::harc::budget::total $config -descriptions [file join $root tests cases cells] \
        -hardening $parameters {*}$args]
}

# where the release 0.2 plan finds its cells and its block
proc ::budget_test::parts {} {
    variable root
    variable planned
    return [list -descriptions [list [file join $root cells] $planned] \
        -netlists [list [::harc::budget::kitNetlist] [file join $planned MUTEX2_X1.sp]] \
        -verilog [concat [lsort [glob -directory [file join $root block] *.v]] [list [file join $planned harc_demo_02.v]]]]
}

# MUTEX2_X1 has two outputs, which no description can hold yet, so its runs
# are given: one walk at each of the 64 points of the kit's index with both
# grants loaded at the point, and one leakage run, at three corners, 195;
# and 2 vulnerable states with one glitch input each (the granted side's
# request), 18 + 4 runs each, 44 a corner and 88 at typ and slow. The
# second configuration's unit tests are put at half of the first's,
# because the test files exist and take the new cells as cases. Its
# command faults are one like glitch_width_doubled and one like
# keeper_wide_hardening on C2H_X1, whose four studies and four states cost
# what C2_X1's do, so as many runs as the first configuration's.
# The DIMxS comparison runs the least figure of each of 2 styles, 2 corners
# and 2 criteria once either side, 16 runs of the deck of both AND gates.
proc ::budget_test::project {args} {
    variable planned
    set config [::harc::budget::readConfig signoff/harc.toml]
    set pair [::harc::budget::deckWeight $config [file join $planned benches dimxs_pair.sp] {*}[parts]]
    set options [dict create -given {MUTEX2_X1 {characterisation 195 hardening 88}} \
        -planned [list unit [expr {([dict get $::harc::budget::stages unit] + 1) / 2}] \
            faults [dict get $::harc::budget::stages faults] comparison [expr {16 * $pair}]]]
    return [::harc::budget::project $config [::harc::budget::readConfig [file join $planned harc_02.toml]] \
        {*}[parts] {*}[dict merge $options $args]]
}

proc ::budget_test::show {title cells} {
    puts $title
    puts [format "  %-10s %16s %8s %9s" cell characterisation benches hardening]
    dict for {name row} $cells {
        puts [format "  %-10s %16d %8d %9d" $name \
            [dict get $row characterisation] [dict get $row benches] [dict get $row hardening]]
    }
}

# the project's configuration

test budget-1 {the CI stages of the project stay within the cap} -body {
    set counts [::harc::budget::total [::harc::budget::readConfig signoff/harc.toml]]
    puts "planned ngspice runs: $counts"
    list [expr {[dict get $counts total] <= $::harc::budget::cap}] [expr {[dict get $counts benches] > 0}]
} -result {1 1}

# the shared row holds the benches of the block and the second simulation
test budget-cells-1 {each cell's runs by stage add up to the project's counted stages} -body {
    set config [::harc::budget::readConfig signoff/harc.toml]
    set counts [::harc::budget::total $config]
    set cells [::harc::budget::cellRuns $config]
    ::budget_test::show "ngspice runs of each cell by stage:" $cells
    lmap stage {characterisation benches hardening} {
        set sum 0
        dict for {name row} $cells {
            incr sum [dict get $row $stage]
        }
        expr {$sum == [dict get $counts $stage]}
    }
} -result {1 1 1}

test budget-2 {the cap is 7,000 runs} -body {
    set ::harc::budget::cap
} -result 7000

# ring and and weigh 14 each, run at typ and slow, 56 runs, and each block
# fault runs its row again at both, 56 more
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
} -result {17 15 112}

# Both decks place harc_demo, flattened from block/*.v to 221 transistors:
# the ring's 115 (three C2S_X1, three C2R_X1, two C2N_X1 and ACP2_X1, 36 +
# 30 + 16 + 7, and a nor2, an and2, two inv and two or2 of the kit, 4 + 6
# + 4 + 12), the two AND gates' 80 (four C2_X1 and an or3 or and3 each, 32
# + 8) and 26 at the top (four inv, an or2, a nand2 and C2N_X1, 8 + 6 + 4 +
# 8). 221 / 16 rounds up to 14.
test budget-block-2 {the decks of the routed block weigh by the flattened block} -body {
    set config [::harc::budget::readConfig signoff/harc.toml]
    lmap deck {block/ring.sp block/and.sp} {
        list [::harc::budget::deckTransistors $deck] [::harc::budget::deckWeight $config $deck]
    }
} -result {{221 14} {221 14}}

# One cell with its load is C2S_X1 (12) and four sg13g2_inv_1 (8), 20. Each
# deck holds a copy of its cell for each forcing vector or vulnerable
# state: keeper_ratio 2 x 8, retention_dc_C2R_X1 4 x 10, keeper_ratio_C2S_X1
# 6 x 12 and keeper_ratio_ACP2_X1 3 x 7, one past the limit.
test budget-block-3 {the cell benches of the project weigh by their copies} -body {
    set plan [::harc::budget::benchPlan [::harc::budget::readConfig signoff/harc.toml]]
    foreach bench $plan {
        puts [format "  %-24s %4d transistors  weight %2d  %4d runs" \
            [dict get $bench bench] [dict get $bench transistors] [dict get $bench weight] [dict get $bench runs]]
    }
    lmap bench $plan {
        if {[dict get $bench bench] ni {keeper_ratio retention_dc_C2R_X1 keeper_ratio_C2S_X1 keeper_ratio_ACP2_X1}} {
            continue
        }
        list [dict get $bench bench] [dict get $bench transistors] [dict get $bench weight]
    }
} -result {{keeper_ratio 16 1} {retention_dc_C2R_X1 40 3} {keeper_ratio_C2S_X1 72 5} {keeper_ratio_ACP2_X1 21 2}}

# counting

test budget-3 {bench runs follow rows, corners and faults} -body {
    ::harc::budget::benchRuns [::budget_test::config included]
} -result 10

test budget-4 {an include adds its corners, benches and rows} -body {
    set config [::budget_test::config included]
    list [::harc::budget::benchRuns $config] [dict get $config top kit] [dict get $config tables library cells]
} -result {10 ihp-sg13g2 C2_X1}

test budget-5 {the stage counts, the bench runs and the hardening runs add up} -body {
    ::budget_test::total [::budget_test::config included] -stages [::budget_test::stages] -cap 7000
} -result {unit 10 layout 0 extraction 3000 characterisation 195 block 0 benches 10 hardening 180 faults 0 total 3395}

test budget-6 {a total exactly at the cap passes} -body {
    dict get [::budget_test::total [::budget_test::config included] -stages [::budget_test::stages unit 3615] -cap 7000] total
} -result 7000

test budget-7 {a total one run past the cap fails} -body {
    ::budget_test::total [::budget_test::config included] -stages [::budget_test::stages unit 3616] -cap 7000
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

test budget-26 {a row of a bench that is not configured, or a bench without a deck, fails} -body {
    set config [::budget_test::config included]
    set rows [dict get $config arrays spec]
    lset rows 0 [dict replace [lindex $rows 0] figure four.x]
    set unread $config
    dict set unread arrays spec $rows
    set benches [dict get $config arrays bench]
    lset benches 0 [dict remove [lindex $benches 0] deck]
    dict set config arrays bench $benches
    list [catch {::harc::budget::benchRuns $unread} message] $message \
        [catch {::harc::budget::benchRuns $config} message] $message
} -result {1 {budget: spec row r1 reads bench 'four', which is not configured} 1 {budget: bench one has no deck}}

# weighted decks

proc ::budget_test::deck {name} {
    return [file join tests cases budget decks $name.sp]
}

# With C2S_X1 in the library, one cell with its load is 12 + 4 x 2 = 20
# transistors. at_limit.sp is exactly that, with one instance continued on
# a + line and a meas line in .control, which is no transistor;
# past_limit.sp adds one M line, 21, which rounds up to 2.
test budget-weight-1 {a deck at one cell with its load is one run, and one transistor more two} -body {
    set config [::budget_test::config included]
    dict set config tables library cells {C2_X1 C2S_X1}
    lmap name {at_limit past_limit} {
        list [::harc::budget::deckTransistors [::budget_test::deck $name]] \
            [::harc::budget::deckWeight $config [::budget_test::deck $name]]
    }
} -result {{20 1} {21 2}}

# alone, C2_X1 makes one cell with its load 16, and at_limit.sp weighs 2
test budget-weight-2 {the largest library cell sets one cell with its load, in either order} -body {
    set config [::budget_test::config included]
    lmap cells {{C2_X1 C2S_X1} {C2S_X1 C2_X1} C2_X1} {
        dict set config tables library cells $cells
        ::harc::budget::deckWeight $config [::budget_test::deck at_limit]
    }
} -result {1 1 2}

test budget-weight-3 {weights round up to whole runs} -body {
    lmap pair {{16 16} {17 16} {32 16} {33 16} {320 20}} {
        ::harc::budget::weight {*}$pair
    }
} -result {1 2 2 3 20}

# Bench one on past_limit.sp runs its 3 runs at weight 2, 13 in all; bench
# two on it runs its 2 runs and the 2 of fault f1 at weight 2, 14 in all.
test budget-weight-4 {bench runs and fault reruns are weighted} -body {
    set found {}
    foreach index {0 1} {
        set config [::budget_test::config included]
        dict set config tables library cells {C2_X1 C2S_X1}
        set benches [dict get $config arrays bench]
        lset benches $index [dict replace [lindex $benches $index] deck [::budget_test::deck past_limit]]
        dict set config arrays bench $benches
        lappend found [::harc::budget::benchRuns $config]
    }
    set found
} -result {13 14}

test budget-weight-5 {a missing deck fails} -body {
    set config [::budget_test::config included]
    set benches [dict get $config arrays bench]
    lset benches 2 [dict replace [lindex $benches 2] deck [::budget_test::deck no_such_deck]]
    dict set config arrays bench $benches
    ::harc::budget::benchRuns $config
} -returnCodes error -result {budget: deck tests/cases/budget/decks/no_such_deck.sp cannot be read}

test budget-weight-6 {an unknown subcircuit fails with its deck and line} -body {
    ::harc::budget::deckTransistors [::budget_test::deck unknown_part]
} -returnCodes error -result {budget: deck tests/cases/budget/decks/unknown_part.sp line 6: x2 names NOCELL_X1, which is neither a HARC cell, a kit cell nor a block module}

test budget-weight-7 {a deck that cannot be read through fails} -body {
    set found {}
    foreach name {no_subcircuit local_subckt bipolar open_control} {
        catch {::harc::budget::deckTransistors [::budget_test::deck $name]} message
        lappend found $message
    }
    join $found \n
} -result {budget: deck tests/cases/budget/decks/no_subcircuit.sp line 3: x1 names no subcircuit
budget: deck tests/cases/budget/decks/local_subckt.sp line 3: .subckt in a deck is not counted
budget: deck tests/cases/budget/decks/bipolar.sp line 3: q1 is a device that this count does not weigh
budget: deck tests/cases/budget/decks/open_control.sp has a .control without .endc}

test budget-weight-8 {a module whose leaf is no cell fails} -body {
    ::harc::budget::deckTransistors [::budget_test::deck broken_block] \
        -verilog [list [file join $::budget_test::cases decks broken_block.v]]
} -returnCodes error -result {budget: deck tests/cases/budget/decks/broken_block.sp line 3: module broken_block: instance second is NOCELL_X1, which is neither a HARC cell nor a kit cell}

test budget-weight-9 {decks cannot be weighed without the library cells} -body {
    set config [::budget_test::config included]
    dict set config tables library cells {C2_X1 NOCELL_X1}
    list [catch {::harc::budget::benchRuns [::budget_test::config counted]} message] $message \
        [catch {::harc::budget::benchRuns $config} message] $message
} -result {1 {budget: the configuration has no [library] cells} 1 {budget: library cell NOCELL_X1 is neither a HARC cell, a kit cell nor a block module}}

test budget-weight-10 {kit cells cannot be counted without the kit} -body {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    try {
        set unset [list [catch {::harc::budget::deckTransistors [::budget_test::deck one]} message] $message]
    } finally {
        set ::env(PDK_ROOT) $saved
    }
    concat $unset [list [catch {::harc::budget::deckTransistors [::budget_test::deck one] \
        -netlists [list [file join $::budget_test::cases nokit sg13g2_stdcell.spice]]} message] $message]
} -match glob -result {1 {budget: PDK_ROOT is not set, so the kit's cells cannot be counted} 1 {spice: *nokit/sg13g2_stdcell.spice cannot be read}}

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

# Every staircase run moves one width wider or one height lower, and the
# walk ends at the move that leaves the grid, so 10 heights and 7 widths
# take at most 16 runs, 1 height 7 and 1 width 10; 2 more run the
# committed width either side.
test budget-hardening-3 {staircase runs} -body {
    lmap change {{} {heights 1} {widths 200}} {
        ::harc::budget::studyRuns [dict merge $::harc::budget::hardening $change]
    }
} -result {18 9 12}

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
# A glitch input takes 16 staircase runs and 2 either side of its width,
# 18, and a state 2 runs either side of each of two charges, 4.
# C2R_X1: 6 glitch inputs and 4 states, 108 + 16 = 124 runs a corner.
# ACP2_X1: 2 and 2, 36 + 8 = 44. Both at two corners: 336, and the 4
# direct runs of the second simulation make 340.
test budget-hardening-5 {hardening runs of a test library against the figure worked above} -body {
    ::harc::budget::hardeningRuns [::budget_test::config hardened] \
        [file join $::budget_test::root tests cases cells]
} -result 340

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

# with one height a glitch input takes 7 + 2 = 9 runs, so C2R_X1 takes
# 54 + 16 and ACP2_X1 18 + 8 a corner, 192 at two, and 196 with the
# second simulation
test budget-hardening-11 {one height counts, none and a garbled count fail} -body {
    set config [::budget_test::config hardened]
    set cells [file join $::budget_test::root tests cases cells]
    set one [::harc::budget::hardeningRuns $config $cells [dict replace $::harc::budget::hardening heights 1]]
    list $one \
        [catch {::harc::budget::hardeningRuns $config $cells [dict replace $::harc::budget::hardening heights 0]} message] $message \
        [catch {::harc::budget::hardeningRuns $config $cells [dict replace $::harc::budget::hardening heights ten]} message] $message
} -result {196 1 {budget: hardening heights '0' is not a positive whole number} 1 {budget: hardening heights 'ten' is not a positive whole number}}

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
# at 18 runs and 4 + 4 + 4 + 4 + 2 = 18 states at 4, 468 a corner, 936 at
# two and 940 with the second simulation
test budget-hardening-13 {hardening runs of the five release 0.1 functions} -body {
    set config [::budget_test::config hardened]
    dict set config tables library cells {C2_X1 C2N_X1 C2R_X1 C2S_X1 ACP2_X1}
    ::harc::budget::hardeningRuns $config [file join $::budget_test::root tests cases cells]
} -result 940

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

# the searches of make hardening-update are checked but count nothing
test budget-hardening-16 {the frontier and charge searches do not count in CI} -body {
    set parameters [dict replace $::harc::budget::hardening \
        frontier {from 1 to 400 step 0.5} charge {start 0.1 cap 200 resolution 0.01}]
    ::harc::budget::hardeningRuns [::budget_test::config hardened] \
        [file join $::budget_test::root tests cases cells] $parameters
} -result 340

# C3_X1 holds in 12 states, the 6 vectors with unequal inputs with either
# value, but only the 6 with one input off the held value have a glitch
# input: 6 x 18 + 12 x 4 = 156 runs a corner, 312 at typ and slow
test budget-hardening-17 {hardening runs of the planned C3_X1} -body {
    set cell [::harc::describe::load [file join $::budget_test::planned C3_X1.tcl]]
    list [llength [::harc::describe::vulnerable $cell]] [::harc::budget::cellHardening $cell $::harc::budget::hardening]
} -result {12 312}

# projection of release 0.2

test budget-project-1 {eleven cells and the second configuration stay within the cap} -body {
    set projection [::budget_test::project]
    puts "projected ngspice runs of eleven cells: [dict get $projection stages]"
    ::budget_test::show "projected ngspice runs of each cell by stage:" [dict get $projection cells]
    list [llength [lsearch -all -inline -not [dict keys [dict get $projection cells]] shared]] \
        [expr {[dict get $projection stages total] <= $::harc::budget::cap}]
} -result {11 1}

test budget-project-2 {a projection exactly at the cap passes, and one run over fails} -body {
    set total [dict get [::budget_test::project] stages total]
    set at [dict get [::budget_test::project -cap $total] stages total]
    catch {::budget_test::project -cap [expr {$total - 1}]} message
    list [expr {$at == $total}] [expr {$message eq "budget: the projection plans $total ngspice runs, above the cap of [expr {$total - 1}]"}]
} -result {1 1}

# One cell with its load is C2H_X1 (14 devices and 2 capacitors) and four
# inverters, 24. retention_dc_C3_X1 holds 12 copies of 10, mutex_exclusive
# 11 copies of 12 (a skew of -50 to 50 ps in 10 ps steps), and pipeline
# places harc_demo_02, 144 transistors. mutex_exclusive runs at 5 corners,
# 30 samples and its fault's 5 reruns, 40 x 9 = 360.
test budget-project-3 {the planned benches of the second configuration} -body {
    set plan [::harc::budget::benchPlan [::harc::budget::readConfig [file join $::budget_test::planned harc_02.toml]] \
        {*}[::budget_test::parts]]
    lmap bench $plan {
        if {[dict get $bench bench] ni {retention_dc_C3_X1 mutex_exclusive pipeline}} {
            continue
        }
        list [dict get $bench bench] [dict get $bench transistors] [dict get $bench weight] [dict get $bench runs]
    }
} -result {{retention_dc_C3_X1 120 8 80} {mutex_exclusive 132 9 360} {pipeline 144 9 36}}

test budget-project-4 {a planned cell with neither a description nor given counts fails} -body {
    ::budget_test::project -given {}
} -returnCodes error -match glob -result {harc: cell description *MUTEX2_X1.tcl cannot be read}

test budget-project-5 {given counts of a described cell, of no cell or garbled fail} -body {
    set found {}
    foreach given {
        {MUTEX2_X1 {characterisation 195 hardening 88} C3_X1 {characterisation 195 hardening 312}}
        {MUTEX2_X1 {characterisation 195 hardening 88} MUTEX3_X1 {characterisation 195 hardening 88}}
        {MUTEX2_X1 {characterisation 195 hardening 8.8}}
        {MUTEX2_X1 {characterisation 195}}
    } {
        catch {::budget_test::project -given $given} message
        lappend found $message
    }
    join $found \n
} -result {budget: C3_X1 has a description, so its counts cannot be given
budget: counts are given for MUTEX3_X1, which is not a library cell
budget: MUTEX2_X1 is given the hardening count '8.8', which is not a whole number
budget: the given counts of MUTEX2_X1 are not characterisation and hardening: 'characterisation 195'}

test budget-project-6 {a missing, garbled or unknown planned stage fails} -body {
    set found {}
    foreach planned {{unit 170 faults 132} {unit -3 faults 132 comparison 80} {unit 170 faults 132 comparison 80 layout 0}} {
        catch {::budget_test::project -planned $planned} message
        lappend found $message
    }
    join $found \n
} -result {budget: the second configuration has no planned comparison runs
budget: the second configuration plans the unit count '-3', which is not a whole number
budget: planned stage 'layout' is not unit, faults or comparison}

cleanupTests
