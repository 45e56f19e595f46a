package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::hardening_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases report]
    variable typ typ_1p20V_25C
}

foreach part {util describe budget hardening} {
    source [file join $::hardening_test::root tcl harc $part.tcl]
}

proc ::hardening_test::studies {name} {
    variable cases
    return [::harc::hardening::read [file join $cases $name.txt] study]
}

proc ::hardening_test::charges {name} {
    variable cases
    return [::harc::hardening::read [file join $cases $name.txt] charge]
}

proc ::hardening_test::cell {name} {
    variable root
    return [::harc::describe::load [file join $root cells $name.tcl]]
}

# result files

test hardening-read-1 {a result file reads as its records} -body {
    llength [::hardening_test::studies studies]
} -result 4

test hardening-read-2 {a missing result file fails} -body {
    ::hardening_test::studies no_such_file
} -returnCodes error -match glob -result {hardening: *no_such_file.txt cannot be read}

test hardening-read-3 {a garbled record fails with its line} -body {
    ::hardening_test::studies garbled
} -returnCodes error -match glob -result {hardening: *garbled.txt line 2 is not a study record}

test hardening-read-4 {a record without a key fails} -body {
    ::hardening_test::studies no_key
} -returnCodes error -match glob -result {hardening: *no_key.txt line 2 has no critical_width}

test hardening-read-5 {a file without records fails} -body {
    ::hardening_test::studies empty
} -returnCodes error -match glob -result {hardening: *empty.txt holds no study record}

test hardening-read-6 {a record of the other kind fails} -body {
    ::hardening_test::charges studies
} -returnCodes error -match glob -result {hardening: *studies.txt line 2 is not a charge record}

# least figures

test hardening-less-1 {none is above every figure, in both orders} -body {
    list [::harc::hardening::less 40 50] [::harc::hardening::less 50 40] \
        [::harc::hardening::less none 7] [::harc::hardening::less 7 none] [::harc::hardening::less none none]
} -result {40 40 7 7 none}

# up: 36 ps in 010 against 45 in 100, height steps 6 and 7; down: 69 ps
# in 101 against 86 in 011, steps 7 and 8
test hardening-worst-1 {the worse state of each direction, in both orders} -body {
    set found {}
    foreach file {studies reversed} {
        set studies [::hardening_test::studies $file]
        foreach direction {up down} {
            set worst [::harc::hardening::worst $studies C2_X1 $::hardening_test::typ $direction]
            lappend found [dict get $worst width] [dict get $worst width_at] [dict get $worst step] [dict get $worst step_at]
        }
    }
    set found
} -result {36 {010 A} 6 {010 A} 69 {101 A} 7 {101 A} 36 {010 A} 6 {010 A} 69 {101 A} 7 {101 A}}

test hardening-worst-2 {a direction without studies fails} -body {
    ::harc::hardening::worst [::hardening_test::studies studies] C2_X1 slow_1p08V_125C up
} -returnCodes error -result {hardening: no up glitch of C2_X1 at slow_1p08V_125C}

test hardening-worst-3 {a garbled critical width or height step fails} -body {
    set studies [::hardening_test::studies studies]
    set bad [lreplace $studies 0 0 [dict replace [lindex $studies 0] critical_width 3.5]]
    set high [lreplace $studies 0 0 [dict replace [lindex $studies 0] frontier {2 11}]]
    list [catch {::harc::hardening::worst $bad C2_X1 $::hardening_test::typ up} message] $message \
        [catch {::harc::hardening::worst $high C2_X1 $::hardening_test::typ up} message] $message
} -result {1 {hardening: C2_X1 010 at typ_1p20V_25C has the critical width '3.5'} 1 {hardening: C2_X1 010 has the height step '11' at 2 ps}}

test hardening-worst-4 {a state with no upset counts above every other} -body {
    set studies [::hardening_test::studies base_studies]
    set worst [::harc::hardening::worst $studies C2_X1_BASE $::hardening_test::typ down]
    list [dict get $worst width] [dict get $worst width_at] [dict get $worst step]
} -result {148 {101 A} 9}

# text

test hardening-text-1 {heights in volts and percent, widths and the ratio} -body {
    list [::harc::hardening::volts 6 1.08] [::harc::hardening::volts 10 1.2] [::harc::hardening::volts none 1.2] \
        [::harc::hardening::ps none] [::harc::hardening::ratio 69 36] [::harc::hardening::ratio none 36]
} -result {{0.648 V (60 %)} {1.200 V (100 %)} none {none to 200 ps} 1.92 n/a}

# the paper's finding

test hardening-finding-1 {stored 0 fails under narrower glitches than stored 1} -body {
    dict get [::harc::hardening::finding [::hardening_test::studies studies] [::hardening_test::cell C2_X1] \
        C2_X1 $::hardening_test::typ] verdict
} -result holds

test hardening-finding-2 {the other order of figures fails the finding, and equal ones leave it undecided} -body {
    set studies [::hardening_test::studies studies]
    set swapped [lmap study $studies {
        dict set study critical_width [expr {[dict get $study direction] eq "up" ? 90 : 40}]
    }]
    set equal [lmap study $studies {dict set study critical_width 50}]
    set cell [::hardening_test::cell C2_X1]
    list [dict get [::harc::hardening::finding $swapped $cell C2_X1 $::hardening_test::typ] verdict] \
        [dict get [::harc::hardening::finding $equal $cell C2_X1 $::hardening_test::typ] verdict]
} -result {fails undecided}

test hardening-finding-3 {a cell without states that store 1 fails} -body {
    set studies [lrange [::hardening_test::studies studies] 0 1]
    ::harc::hardening::finding $studies [::hardening_test::cell C2_X1] C2_X1 $::hardening_test::typ
} -returnCodes error -result {hardening: C2_X1 at typ_1p20V_25C lacks the states that store 0 or 1}

test hardening-finding-4 {a reset is left out of the finding} -body {
    list [::harc::hardening::controls [::hardening_test::cell C2R_X1]] \
        [::harc::hardening::controls [::hardening_test::cell C2S_X1]] \
        [::harc::hardening::controls [::hardening_test::cell ACP2_X1]]
} -result {RESET_B SET_B {}}

# charge

test hardening-charge-1 {the least charge over the states, in both orders} -body {
    set charges [::hardening_test::charges charges]
    list [::harc::hardening::charge $charges C2_X1 $::hardening_test::typ X] \
        [::harc::hardening::charge [lreverse $charges] C2_X1 $::hardening_test::typ X] \
        [::harc::hardening::charge $charges C2_X1 $::hardening_test::typ Q]
} -result {{charge 8.75 at 010 verdict upset} {charge 8.75 at 010 verdict upset} {charge 29 at 011 verdict upset}}

test hardening-charge-2 {a node that never upsets keeps its verdict} -body {
    set charges [lmap record [::hardening_test::charges charges] {
        if {[dict get $record node] ne "Q"} continue
        dict set record verdict not_sensitive
    }]
    set capped [lreplace $charges 0 0 [dict replace [lindex $charges 0] verdict none_to_cap]]
    list [dict get [::harc::hardening::charge $charges C2_X1 $::hardening_test::typ Q] verdict] \
        [dict get [::harc::hardening::charge $capped C2_X1 $::hardening_test::typ Q] verdict]
} -result {not_sensitive none_to_cap}

test hardening-charge-3 {an upset without a charge, an unknown verdict and a missing node fail} -body {
    set charges [::hardening_test::charges charges]
    set bare [lreplace $charges 0 0 [dict remove [lindex $charges 0] charge_fc]]
    set odd [lreplace $charges 0 0 [dict replace [lindex $charges 0] verdict maybe]]
    list [catch {::harc::hardening::charge $bare C2_X1 $::hardening_test::typ X} message] $message \
        [catch {::harc::hardening::charge $odd C2_X1 $::hardening_test::typ X} message] $message \
        [catch {::harc::hardening::charge $charges C2_X1 $::hardening_test::typ n1} message] $message
} -result {1 {hardening: C2_X1 X 100 at typ_1p20V_25C has no charge} 1 {hardening: C2_X1 X 100 at typ_1p20V_25C has the verdict 'maybe'} 1 {hardening: no charge of n1 of C2_X1 at typ_1p20V_25C}}

# X left the range in both states, the least at 16.25 fC; QN upset at
# 17.5 fC and held to 20 fC in the third state, so 17.5 fC stands
test hardening-charge-4 {a node out of range below its least upset, in both orders} -body {
    set charges [::hardening_test::charges charges_range]
    list [::harc::hardening::charge $charges C2N_X1 $::hardening_test::typ X] \
        [::harc::hardening::charge [lreverse $charges] C2N_X1 $::hardening_test::typ X] \
        [::harc::hardening::charge $charges C2N_X1 $::hardening_test::typ QN] \
        [::harc::hardening::charge [lreverse $charges] C2N_X1 $::hardening_test::typ QN]
} -result {{charge none at 011 verdict out_of_range held 16.25} {charge none at 011 verdict out_of_range held 16.25} {charge 17.5 at 101 verdict upset} {charge 17.5 at 101 verdict upset}}

test hardening-charge-5 {a state that held in range below the least upset leaves the node out of range} -body {
    set charges [::hardening_test::charges charges_range]
    lset charges 3 [dict replace [lindex $charges 3] low_fc 17]
    ::harc::hardening::charge $charges C2N_X1 $::hardening_test::typ QN
} -result {charge none at 010 verdict out_of_range held 17}

test hardening-charge-6 {an out-of-range state without the charge that held fails} -body {
    set charges [::hardening_test::charges charges_range]
    lset charges 0 [dict remove [lindex $charges 0] low_fc]
    ::harc::hardening::charge $charges C2N_X1 $::hardening_test::typ X
} -returnCodes error -result {hardening: C2N_X1 X 011 at typ_1p20V_25C has no charge that held}

# misses

# the cell's least width is 36 ps and the equivalent's 36 ps, so no miss;
# its least charge is 8.75 fC against 8.8 fC, a miss
test hardening-miss-1 {a figure below the equivalent's is a miss, an equal one is not} -body {
    ::harc::hardening::misses [::hardening_test::studies studies] [::hardening_test::studies base_studies] \
        [::hardening_test::charges charges] [::hardening_test::charges base_charges] {C2_X1 {X Q}}
} -result {{C2_X1 typ_1p20V_25C critical_charge_fc 8.75 8.8}}

test hardening-miss-2 {one picosecond below the equivalent is a miss, one above is not} -body {
    set base [::hardening_test::studies base_studies]
    set found {}
    foreach width {35 37} {
        set changed [lmap study $base {
            if {[dict get $study critical_width] == 36} {dict set study critical_width $width}
            set study
        }]
        lappend found [::harc::hardening::misses [::hardening_test::studies studies] $changed {} {} {C2_X1 {X Q}}]
    }
    set found
} -result {{} {{C2_X1 typ_1p20V_25C critical_width_ps 36 37}}}

test hardening-miss-3 {pending rows of the misses, lacking and stale} -body {
    set misses {{C2_X1 typ_1p20V_25C critical_charge_fc 8.75 8.8}}
    set rows [::harc::hardening::pendingRows $misses]
    set text "release-0.1:miss:hardening:C2N_X1:typ_1p20V_25C:critical_width_ps old\nnext:cell:1of4 x\n"
    list $rows [::harc::hardening::comparePending $misses $text]
} -result {{{release-0.1:miss:hardening:C2_X1:typ_1p20V_25C:critical_charge_fc {least critical charge of the storage node and its complement 8.75 fC, below the shipped-gate equivalent's 8.8 fC}}} {lacking release-0.1:miss:hardening:C2_X1:typ_1p20V_25C:critical_charge_fc stale release-0.1:miss:hardening:C2N_X1:typ_1p20V_25C:critical_width_ps}}

# rules report

test hardening-rules-1 {rows of the rules report, n/a with its reason} -body {
    ::harc::hardening::rules [file join $::hardening_test::cases rules.txt] C2_X1
} -result {{C2_X1 storage_node_spacing {2.140 um} {at least 1.000 um} pass} {C2_X1 guard_ring_width - {at least 0.300 um} {n/a, no closed tap ring of Activ around the devices}} {C2_X1 guard_ring_spacing - {at most 0.600 um} {n/a, no closed tap ring of Activ around the devices}}}

test hardening-rules-2 {a failed rule, a wrong header, a missing cell and a missing report fail} -body {
    set found {}
    foreach {file names} {rules_fail C2_X1 rules_header C2_X1 rules C2N_X1 no_such_rules C2_X1} {
        catch {::harc::hardening::rules [file join $::hardening_test::cases $file.txt] $names} message
        lappend found [regsub {/\S*/} $message {}]
    }
    join $found \n
} -result {hardening: C2_X1 fails storage_node_spacing in rules_fail.txt (0.995 um against at least 1.000 um)
hardening: rules_header.txt line 5 is not the rules header
hardening: rules.txt has no rule of C2N_X1
hardening: rules report no_such_rules.txt cannot be read}

# the project's misses against the pending list, from the committed
# reference and the committed shipped-gate reference
test hardening-pending-1 {signoff/pending holds a row for every miss and none that no miss needs} -body {
    set root $::hardening_test::root
    set read {{kind args} {::harc::hardening::read [file join $::hardening_test::root views {*}$args] $kind}}
    set storage [dict create]
    foreach name {C2_X1 C2N_X1 C2R_X1 C2S_X1 ACP2_X1} {
        dict set storage $name [dict get [::harc::describe::load [file join $root cells $name.tcl]] storage]
    }
    set misses [::harc::hardening::misses [apply $read study hardening glitch.txt] \
        [apply $read study baseline glitch.txt] [apply $read charge hardening charge.txt] \
        [apply $read charge baseline charge.txt] $storage]
    set channel [open [file join $::hardening_test::root signoff pending]]
    set text [read $channel]
    close $channel
    ::harc::hardening::comparePending $misses $text
} -result {lacking {} stale {}}

# datasheet part

# 010 A is the worse up state: least step 9 at 50 ps and 6 at 200 ps, and
# 36 ps at full height
test hardening-frontier-1 {the frontier of the worse state, from its least height up} -body {
    ::harc::hardening::frontier [::hardening_test::studies studies] C2_X1 $::hardening_test::typ up
} -result {{60 200} {70 200} {80 200} {90 50} {100 36}}

test hardening-plot-1 {one line each way at each corner, and the generator named} -body {
    set text [::harc::hardening::plot [::hardening_test::studies studies] C2_X1 "the test"]
    list [regexp -all {<polyline } $text] [string match "*generated by the test; do not edit*" $text] \
        [string match "<svg *</svg>\n" $text]
} -result {2 1 1}

test hardening-section-1 {the datasheet rows name the states, and the plot is linked} -body {
    set data [dict create studies [::hardening_test::studies studies] charges [::hardening_test::charges charges] \
        descriptions [dict create C2_X1 [::hardening_test::cell C2_X1]] \
        sources {glitch {the glitch run} charge {the charge run}}]
    set lines [::harc::hardening::section $data C2_X1 C2_X1_glitch.svg]
    list [lindex $lines 0] [lsearch -inline -glob $lines {| critical width up |*}] \
        [lsearch -inline -glob $lines {| critical charge, X |*}] [lsearch -inline -glob $lines {!*}]
} -result {{## Hardening} {| critical width up | 36 ps (010 A) |} {| critical charge, X | 8.75 fC (010) |} {![Glitch frontier of C2_X1](C2_X1_glitch.svg)}}

cleanupTests
