package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {util describe characterise liberty budget datasheet} {
    source [file join $root tcl harc $part.tcl]
}
source [file join $root scripts baseline.tcl]
::harc::load_rules
set cases [file join $root tests cases datasheet]
set cells [file join $root tests cases cells]

proc cell {name} {
    global cells
    return [::harc::describe::load [file join $cells $name.tcl]]
}

# the test Liberty gives every table one value, which the nominal point
# reads back unchanged
proc arcs {name} {
    global cases
    return [::harc::datasheet::figures [::harc::liberty::read [file join $cases arcs.lib]] $name]
}

proc page {name {base ""}} {
    global cases
    set figures [arcs $name]
    set libraries {}
    foreach corner {typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C} {
        dict set libraries $corner $figures
    }
    set spec [::harc::datasheet::specRows [::harc::budget::readConfig [file join $cases spec.toml]] \
        [::harc::datasheet::spec_values [file join $cases spec_values.csv]] $name]
    set equivalent [dict create function [dict get [::harc::baseline::equivalent $name] function] \
        gates [::harc::baseline::gateNames $name]]
    return [::harc::datasheet::text [cell $name] [dict keys $libraries] $libraries \
        [arcs [expr {$base eq "" ? "${name}_BASE" : $base}]] $equivalent $spec \
        {datasheet generator lib Liberty spec signoff baseline reference}]
}

proc section {text title} {
    set start [string first "## $title\n" $text]
    if {$start < 0} {
        error "no section $title"
    }
    set end [string first "\n## " $text [expr {$start + 3}]]
    return [string trim [string range $text $start [expr {$end < 0 ? "end" : $end}]]]
}

test datasheet-1 {spec values by row and corner} -body {
    ::harc::datasheet::spec_values [file join $cases values.csv]
} -result {keeper_ratio {typ_1p20V_25C 6.7 fs_1p08V_m40C 4.1}}

test datasheet-2 {a garbled value fails} -body {
    ::harc::datasheet::spec_values [file join $cases garbled.csv]
} -returnCodes error -match glob -result {*cannot read 'keeper_ratio,typ_1p20V_25C,six,,layout'}

test datasheet-3 {another header fails} -body {
    ::harc::datasheet::spec_values [file join $cases header.csv]
} -returnCodes error -match glob -result {*does not start with the sign-off values header}

test datasheet-4 {missing values fail} -body {
    ::harc::datasheet::spec_values [file join $cases none.csv]
} -returnCodes error -match glob -result {*run signoff first}

test datasheet-5 {the slower of two conditions, either order} -body {
    set first [::harc::datasheet::worse [dict create delay {{A rise} 0.2}] delay {A rise} 0.3]
    set second [::harc::datasheet::worse [dict create delay {{A rise} 0.3}] delay {A rise} 0.2]
    list $first $second
} -result {0.3 0.3}

test datasheet-6 {C2_X1 nominal figures from the committed typical Liberty} -body {
    set library [::harc::liberty::read [file join $root views lib typ_1p20V_25C harc_typ_1p20V_25C.lib]]
    set figures [::harc::datasheet::figures $library C2_X1]
    list [expr {[dict get $figures delay {A fall}] > [dict get $figures delay {A rise}]}] \
        [format %.4f [dict get $figures area]] [lsort [dict keys [dict get $figures capacitance]]]
} -result {1 18.1440 {A B}}

# function

test datasheet-function-1 {next state of C2_X1 and C2N_X1, held as the output's name} -body {
    lmap name {C2_X1 C2N_X1} {::harc::datasheet::functionTable [cell $name]}
} -result {{{{0 0} 0} {{0 1} Q} {{1 0} Q} {{1 1} 1}} {{{0 0} 1} {{0 1} QN} {{1 0} QN} {{1 1} 0}}}

test datasheet-function-2 {next state of C2R_X1, C2S_X1 and ACP2_X1} -body {
    join [lmap name {C2R_X1 C2S_X1 ACP2_X1} {::harc::datasheet::functionTable [cell $name]}] \n
} -result {{{0 0 0} 0} {{0 0 1} 0} {{0 1 0} 0} {{0 1 1} Q} {{1 0 0} 0} {{1 0 1} Q} {{1 1 0} 0} {{1 1 1} 1}
{{0 0 0} 1} {{0 0 1} 0} {{0 1 0} 1} {{0 1 1} Q} {{1 0 0} 1} {{1 0 1} Q} {{1 1 0} 1} {{1 1 1} 1}
{{0 0} 0} {{0 1} 0} {{1 0} Q} {{1 1} 1}}

test datasheet-function-3 {the function sentence of each cell} -body {
    join [lmap name {C2_X1 C2N_X1 C2R_X1 C2S_X1 ACP2_X1} {::harc::datasheet::sentence [cell $name]}] \n
} -result {Q is driven to 1 when A and B are both 1, to 0 when A and B are both 0, and holds its value otherwise.
QN is driven to 1 when A and B are both 0, to 0 when A and B are both 1, and holds its value otherwise.
Q is driven to 1 when A, B and RESET_B are all 1, to 0 when RESET_B is 0 or when A and B are both 0, and holds its value otherwise.
Q is driven to 1 when SET_B is 0 or when A and B are both 1, to 0 when A and B are both 0 and SET_B is 1, and holds its value otherwise.
Q is driven to 1 when A and B are both 1, to 0 when A is 0, and holds its value otherwise.}

test datasheet-function-4 {the table in the datasheet, with QN named as the description names it} -body {
    section [page C2N_X1 C2R_X1_BASE] Function
} -result {## Function

The table gives QN after each input vector, where QN stands for the value that the cell holds.

| A | B | QN+ |
|---|---|---|
| 0 | 0 | 1 |
| 0 | 1 | QN |
| 1 | 0 | QN |
| 1 | 1 | 0 |}

test datasheet-function-5 {a toggling next state fails} -body {
    ::harc::datasheet::functionTable [::harc::describe::parse {
        cell T2_X1 {toggle}
        port A input
        port Q output
        port VDD power
        port VSS ground
        net X
        storage X Q
        nextstate Q {A ^ Q}
        device mn nmos X A VSS 0.5 0.13
        column mn
    } toggle]
} -returnCodes error -result {datasheet: T2_X1 toggles at 1, which the table cannot say}

test datasheet-function-6 {a nextstate of a pin that is not an output fails} -body {
    set cell [cell C2_X1]
    dict set cell nextstate {X {(A & B) | (X & (A | B))}}
    ::harc::datasheet::functionTable $cell
} -returnCodes error -result {datasheet: C2_X1: nextstate names X, which is not an output}

# the fewest largest cubes: RESET_B low or A and B low for C2R_X1's zeros
test datasheet-cover-1 {the fewest cubes that hold exactly the vectors} -body {
    list [::harc::datasheet::cover 3 {{0 0 0} {0 0 1} {0 1 0} {1 0 0} {1 1 0}}] \
        [::harc::datasheet::cover 2 {{0 0} {0 1} {1 0} {1 1}}] \
        [::harc::datasheet::cover 2 {{0 1} {1 0}}]
} -result {{{- - 0} {0 0 -}} {{- -}} {{0 1} {1 0}}}

# release of the controls

test datasheet-release-1 {C2R_X1 leaves reset into 1 only with A and B both 1} -body {
    ::harc::datasheet::release [cell C2R_X1] RESET_B
} -result {{A B} {{{0 0} {stays 0}} {{0 1} {stays 0}} {{1 0} {stays 0}} {{1 1} {rises to 1}}}}

test datasheet-release-2 {C2S_X1 leaves set into 0 only with A and B both 0} -body {
    ::harc::datasheet::release [cell C2S_X1] SET_B
} -result {{A B} {{{0 0} {falls to 0}} {{0 1} {stays 1}} {{1 0} {stays 1}} {{1 1} {stays 1}}}}

test datasheet-release-3 {cells without a control have no release table} -body {
    list [::harc::datasheet::forcing [cell C2_X1]] [::harc::datasheet::forcing [cell ACP2_X1]] \
        [string first "## Release" [page ACP2_X1 C2R_X1_BASE]] \
        [::harc::datasheet::forcing [cell C2R_X1]] [::harc::datasheet::forcing [cell C2S_X1]]
} -result {{} {} -1 {RESET_B 0} {SET_B 1}}

test datasheet-release-4 {the release table in the datasheet} -body {
    section [page C2R_X1] "Release of RESET_B"
} -result {## Release of RESET_B

RESET_B at 0 forces Q to 0 whatever the other inputs are. The table gives what Q does when RESET_B rises with A and B held.

| A | B | Q after RESET_B rises |
|---|---|---|
| 0 | 0 | stays 0 |
| 0 | 1 | stays 0 |
| 1 | 0 | stays 0 |
| 1 | 1 | rises to 1 |}

test datasheet-release-5 {a RESET_B that does not force the output fails} -body {
    set cell [cell C2R_X1]
    dict set cell nextstate {Q {(A & B) | (Q & (A | B)) | !RESET_B & A}}
    ::harc::datasheet::forcing $cell
} -returnCodes error -result {walk: C2R_X1: RESET_B low does not force the output to 0 at 010 with 1 stored}

# figures

test datasheet-figures-1 {arcs are read with their sense and type, one edge where there is one} -body {
    set figures [arcs ACP2_X1]
    set reset [arcs C2R_X1]
    list [::harc::datasheet::arcKeys [cell ACP2_X1] $figures delay] \
        [::harc::datasheet::arcName [cell ACP2_X1] $figures {B rise} delay ps] \
        [::harc::datasheet::arcName [cell C2N_X1] [arcs C2N_X1] {A fall} slew ps] \
        [::harc::datasheet::arcName [cell C2R_X1] $reset {RESET_B fall} delay ps] \
        [::harc::datasheet::arcName [cell C2R_X1] $reset {RESET_B rise} delay ps]
} -result {{{A rise} {A fall} {B rise}} {B rise to Q rise delay (ps)} {A rise to QN fall slew (ps)} {RESET_B fall to Q fall delay, clear (ps)} {RESET_B rise to Q rise delay (ps)}}

test datasheet-figures-2 {rows follow the description's pins and the Liberty's arcs} -body {
    set text [section [page C2R_X1] Figures]
    list [regexp -line {^\| RESET_B capacitance \(fF\) \| 1.50 \| 1.50 \| 1.50 \|$} $text] \
        [regexp -line {^\| RESET_B fall to Q fall delay, clear \(ps\) \| 80.0 \| 80.0 \| 80.0 \|$} $text] \
        [regexp -line {^\| RESET_B rise to Q rise slew \(ps\) \| 60.0 \| 60.0 \| 60.0 \|$} $text] \
        [regexp -line {^\| internal energy, B to Q fall \(fJ\) \| 16.00 \| 16.00 \| 16.00 \|$} $text] \
        [regexp -all -line {delay} $text]
} -result {1 1 1 1 6}

test datasheet-figures-3 {an arc missing at one corner fails} -body {
    set libraries [dict create typ_1p20V_25C [arcs C2R_X1] slow_1p08V_125C [arcs C2R_X1_NOCLEAR]]
    ::harc::datasheet::text [cell C2R_X1] [dict keys $libraries] $libraries [arcs C2R_X1_BASE] \
        {function F gates G} {} {datasheet generator lib Liberty spec signoff baseline reference}
} -returnCodes error -result {datasheet: C2R_X1 has the delay arcs {A rise} {A fall} {B rise} {B fall} at slow_1p08V_125C and {A rise} {A fall} {B rise} {B fall} {RESET_B rise} {RESET_B fall} at typ_1p20V_25C}

test datasheet-figures-4 {an equivalent without one of the cell's arcs fails} -body {
    page C2R_X1 C2R_X1_NOCLEAR
} -returnCodes error -result {datasheet: C2R_X1_BASE has no arc RESET_B to Q rise}

test datasheet-figures-5 {an arc from a pin that the description does not have fails} -body {
    ::harc::datasheet::arcKeys [cell C2_X1] [arcs C2R_X1] delay
} -returnCodes error -result {datasheet: C2_X1 has delay arcs from RESET_B, which are not inputs}

# shipped-gate equivalent

test datasheet-baseline-1 {the equivalent is named with its gates} -body {
    section [page C2R_X1] "Beside shipped gates"
} -match glob -result {## Beside shipped gates

The equivalent C2R_X1_BASE is Q = NOR(O21AI(A, B, RESET_B), A21OI(A, B, Q)), built from one sg13g2_o21ai_1, one sg13g2_a21oi_1 and one sg13g2_nor2_1 with the same ports and next-state function.*
| area (um2) | 20.00 | 25.40 |
| A rise to Q rise delay (ps) | 100.0 | 170.0 |
*| RESET_B fall to Q fall delay, clear (ps) | 80.0 | 90.0 |
*| RESET_B capacitance (fF) | 1.50 | 3.10 |
| leakage, mean of states (nW) | 0.300 | 0.350 |}

# sign-off benches

test datasheet-spec-1 {rows of the cell only, samples by their least against a minimum} -body {
    section [page C2R_X1] Benches
} -result {## Benches

Values of the spec rows that name C2R_X1, from signoff. Every limit is the specification's.

| Spec row | Where | Value | Limit |
|---|---|---|---|
| ratio_c2r | typ_1p20V_25C | 6.5 | at least 4 |
| ratio_c2r | fs_1p08V_m40C | 4.75 | at least 4 |
| ratio_c2r_mismatch | fs_1p08V_m40C, least of 3 samples | 4.41 | at least 4 |
| droop_c2r | typ_1p20V_25C | 0.012 V | at most 0.1 V |

| Spec row | Measures |
|---|---|
| ratio_c2r | keeper ratio, the lesser side |
| ratio_c2r_mismatch | keeper ratio under mismatch |
| droop_c2r | output droop over a hold |}

test datasheet-spec-2 {the worst of samples, in either order and with equal values} -body {
    list [::harc::datasheet::worst {4.6 4.41} 1] [::harc::datasheet::worst {4.41 4.6} 1] \
        [::harc::datasheet::worst {0.02 0.03} 0] [::harc::datasheet::worst {0.03 0.02} 0] \
        [::harc::datasheet::worst {4.5 4.5} 1]
} -result {4.41 4.41 0.03 0.03 4.5}

test datasheet-spec-3 {a row of the cell without values fails} -body {
    set values [::harc::datasheet::spec_values [file join $cases spec_values.csv]]
    ::harc::datasheet::specRows [::harc::budget::readConfig [file join $cases spec.toml]] \
        [dict remove $values droop_c2r] C2R_X1
} -returnCodes error -result {datasheet: the sign-off values hold nothing for spec row droop_c2r}

test datasheet-spec-4 {a cell without rows says so} -body {
    section [page ACP2_X1 C2R_X1_BASE] Benches
} -result {## Benches

No spec row of the sign-off configuration names ACP2_X1 yet.}

# commit

proc repository {} {
    global root
    set folder [file join $root build tests datasheet-[pid]]
    file delete -force $folder
    file mkdir $folder
    exec git -C $folder init -q
    set channel [open [file join $folder note.txt] w]
    puts $channel one
    close $channel
    exec git -C $folder add note.txt
    exec git -C $folder -c user.name=harc -c user.email=harc@localhost commit -q -m one
    return $folder
}

test datasheet-commit-1 {a clean tree gives its commit} -body {
    set folder [repository]
    expr {[::harc::datasheet::commit $folder] eq [exec git -C $folder rev-parse --short HEAD]}
} -result 1

test datasheet-commit-2 {a changed file is refused, and named when allowed} -body {
    set folder [repository]
    set channel [open [file join $folder note.txt] a]
    puts $channel two
    close $channel
    list [catch {::harc::datasheet::commit $folder} message] [string match {*has uncommitted changes in 1 file at *; commit them first, or pass --uncommitted} $message] \
        [string match {* with uncommitted changes} [::harc::datasheet::commit $folder 1]]
} -result {1 1 1}

test datasheet-commit-3 {an untracked file counts as a change} -body {
    set folder [repository]
    close [open [file join $folder extra.tcl] w]
    ::harc::datasheet::commit $folder
} -returnCodes error -match glob -result {*has uncommitted changes in 1 file*}

test datasheet-commit-4 {a folder outside git fails} -body {
    ::harc::datasheet::commit /
} -returnCodes error -match glob -result {datasheet: / is not at a commit*}

file delete -force [file join $root build tests datasheet-[pid]]
cleanupTests
