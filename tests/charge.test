package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::charge_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases charge]

    # other sessions may run this file at the same time
    variable work [file join $root build tests charge-[pid]]
}
source [file join $::charge_test::root tcl harc charge.tcl]
file delete -force $::charge_test::work
file mkdir $::charge_test::work

proc ::charge_test::case {name} {
    variable cases
    return [file join $cases $name]
}

# the made-up cell of stack.spice
proc ::charge_test::stackCell {} {
    return [dict create name STACK ports {A input Q output VDD power VSS ground} nets {n1 n2} \
        storage {y Q} nextstate {Q {!A}}]
}

proc ::charge_test::cell {name} {
    variable root
    return [::harc::describe::load [file join $root cells $name.tcl]]
}

proc ::charge_test::state {cell label} {
    foreach state [::harc::describe::vulnerable $cell] {
        if {[::harc::describe::label $cell $state] eq $label} {
            return $state
        }
    }
    error "no state $label"
}

# the excursion tells the reported run apart
# a run at or above ceiling leaves the models' range before it can upset
proc ::charge_test::probe {threshold ceiling charge} {
    lappend ::charge_test::probed [format %g $charge]
    if {$ceiling ne "" && $charge >= $ceiling} {
        return [dict create upset 0 excursion $charge range "out at $charge"]
    }
    return [dict create upset [expr {$charge >= $threshold}] excursion $charge range ""]
}

proc ::charge_test::search {threshold {ceiling ""} {from ""} {parameters ""}} {
    set ::charge_test::probed {}
    set result [::harc::charge::search [list ::charge_test::probe $threshold $ceiling] $parameters $from]
    return [list [dict get $result verdict] [dict get $result charge] [dict get $result low] \
        [dict get $result runs] $::charge_test::probed]
}

# two nodes at 1.2 V, output held at 0, crossed and upset
proc ::charge_test::measures {args} {
    return [dict merge {
        pre 0.002 late 1.19 tcross 0.6e-9
        lo1 -0.01 hi1 1.2 lob1 -0.01 hib1 1.2
        lo2 0 hi2 1.21 lob2 0 hib2 1.21
    } $args]
}

proc ::charge_test::context {} {
    return [dict create vdd 1.2 held 0 names {X Q} lateTime 3.75e-9]
}

proc ::charge_test::judge {args} {
    set result [::harc::charge::judge [measures {*}$args] [context]]
    return [lmap key {upset crossed excursion excursion_node range} {dict get $result $key}]
}

# sign from diffusion

test charge-sign-1 {n+ pulls down, p+ pulls up, both push away from the level} -body {
    list [::harc::charge::direction n] [::harc::charge::direction p] [::harc::charge::direction p 1] \
        [::harc::charge::direction {n p} 1] [::harc::charge::direction {p n} 0]
} -result {down up up down up}

test charge-sign-2 {a node with both kinds and no level fails} -body {
    ::harc::charge::direction {n p}
} -returnCodes error -match glob -result {*needs its level*}

test charge-sign-3 {a node without diffusion fails} -body {
    ::harc::charge::direction {}
} -returnCodes error -match glob -result {*no diffusion collects charge*}

test charge-sign-4 {diffusion kinds read from device terminals, through an instance} -body {
    ::harc::charge::diffusion [::charge_test::case stack.spice] STACK
} -result {a {} q {n p} vdd p vss n n1 p n2 n y {n p} xinv.mid n}

test charge-sign-5 {storage nets and every own net but the supplies and inputs} -body {
    set cell [::charge_test::stackCell]
    set kinds [::harc::charge::diffusion [::charge_test::case stack.spice] STACK]
    list [::harc::charge::nodes $cell $kinds] [::harc::charge::nodes $cell $kinds -top] \
        [::harc::charge::targets $cell [::charge_test::case stack.spice] storage [::charge_test::case stack.spice]]
} -result {{q n1 n2 y xinv.mid} {q n1 n2 y} {y q}}

test charge-sign-6 {C2_X1 from its extracted netlist} -body {
    set cell [::charge_test::cell C2_X1]
    set kinds [::harc::charge::diffusion [file join $::charge_test::root build extracted C2_X1.spice] C2_X1 \
        [::harc::glitch::kitNetlist]]
    list [lmap net {x q n1 n2} {dict get $kinds $net}] [lsort [::harc::charge::nodes $cell $kinds -top]]
} -result {{{n p} {n p} p n} {n1 n2 q x}}

# not sensitive

test charge-sensitive-1 {a node within a tenth of VDD of the rail it is pushed toward is not sensitive} -body {
    list [::harc::charge::sensitive up 1.079 1.2] [::harc::charge::sensitive up 1.081 1.2] \
        [::harc::charge::sensitive down 0.121 1.2] [::harc::charge::sensitive down 0.119 1.2] \
        [::harc::charge::sensitive up 0.0 1.2] [::harc::charge::sensitive down 1.2 1.2]
} -result {1 0 1 0 1 1}

test charge-sensitive-2 {a direction other than up or down fails} -body {
    ::harc::charge::sensitive sideways 0.5 1.2
} -returnCodes error -match glob -result {*is not up or down*}

test charge-sensitive-3 {storage levels follow the held output} -body {
    set cell [::charge_test::cell C2N_X1]
    set state [::charge_test::state $cell 100]
    list [lindex $state 1] [::harc::charge::level $cell $state qn] [::harc::charge::level $cell $state x] \
        [::harc::charge::level $cell $state n1]
} -result {1 1 0 {}}

# search

test charge-search-1 {the budget's parameters} -body {
    ::harc::charge::parameters
} -result {start 0.5 cap 100 resolution 0.02}

test charge-search-2 {doubling to the first upset, then bisection to 2 %} -body {
    ::charge_test::search 6.9
} -result {upset 7.0 6.875 10 {0.5 1 2 4 8 6 7 6.5 6.75 6.875}}

test charge-search-3 {an upset at the start is reported as the start} -body {
    ::charge_test::search 0.3
} -result {upset 0.5 0.0 1 0.5}

test charge-search-4 {no upset up to the cap} -body {
    ::charge_test::search 150
} -result {none_to_cap none 100.0 9 {0.5 1 2 4 8 16 32 64 100}}

test charge-search-5 {an upset at the cap alone} -body {
    lrange [::charge_test::search 99.9] 0 3
} -result {upset 100.0 98.875 14}

# the least upsetting charge comes after a larger one, or is the first
test charge-search-6 {the least upsetting charge, found last or first} -body {
    set later [::harc::charge::search [list ::charge_test::probe 6.9 {}]]
    set first [::harc::charge::search [list ::charge_test::probe 4.0 {}]]
    list [dict get $later charge] [dict get $later result excursion] \
        [dict get $first charge] [dict get $first result excursion] [dict get $first low]
} -result {7.0 7.0 4.0 4.0 3.9375}

test charge-search-7 {the most runs over many thresholds are the budget's} -body {
    set most 0
    for {set threshold 0.25} {$threshold <= 101} {set threshold [expr {$threshold * 1.0137}]} {
        set most [expr {max($most, [lindex [::charge_test::search $threshold] 3])}]
    }
    list $most [::harc::budget::chargeRuns [::harc::charge::parameters]]
} -result {14 14}

test charge-search-8 {a failed run fails the search} -body {
    ::harc::charge::search {apply {{charge} {
        if {$charge >= 4} {
            error "spice: ask 3 failed: timestep too small"
        }
        dict create upset 0 range ""
    }}}
} -returnCodes error -result {spice: ask 3 failed: timestep too small}

test charge-search-9 {a search that would need more runs than the budget counts fails} -setup {
    rename ::harc::budget::chargeRuns ::charge_test::chargeRuns
    proc ::harc::budget::chargeRuns {charge} {
        return 9
    }
} -body {
    ::harc::charge::search [list ::charge_test::probe 6.9 {}]
} -cleanup {
    rename ::harc::budget::chargeRuns {}
    rename ::charge_test::chargeRuns ::harc::budget::chargeRuns
} -returnCodes error -result {charge: the search needs more than the 9 runs of the budget}

# search from a start

test charge-start-1 {a start above the threshold halves to a bracket, then bisects} -body {
    ::charge_test::search 6.9 "" 40
} -result {upset 6.953125 6.875 10 {40 20 10 5 7.5 6.25 6.875 7.1875 7.03125 6.95312}}

test charge-start-2 {a start below the threshold doubles to a bracket} -body {
    ::charge_test::search 6.9 "" 1.5
} -result {upset 6.9375 6.84375 10 {1.5 3 6 12 9 7.5 6.75 7.125 6.9375 6.84375}}

test charge-start-3 {halving stops at the floor, and an upset there is reported as the floor} -body {
    list [::charge_test::search 0.3 "" 4] [::charge_test::search 0.3 "" 0.1]
} -result {{upset 0.5 0.0 4 {4 2 1 0.5}} {upset 0.5 0.0 1 0.5}}

test charge-start-4 {doubling stops at the cap, and a start past the cap is clamped to it} -body {
    list [::charge_test::search 150 "" 40] [::charge_test::search 150 "" 300]
} -result {{none_to_cap none 100.0 3 {40 80 100}} {none_to_cap none 100.0 1 100}}

# out of range from 22 fC with no upset below it, and from 14 fC with upsets from 9 fC
test charge-start-5 {out-of-range runs while halving cap the bracket as upsets do} -body {
    set ranged [::harc::charge::search [list ::charge_test::probe 30 22] "" 40]
    list [lmap key {verdict low ceiling runs} {dict get $ranged $key}] [::charge_test::search 9 14 40] \
        [lrange [::charge_test::search 30 0.4 4] 0 3]
} -result {{out_of_range 21.875 22.1875 8} {upset 9.0625 8.90625 9 {40 20 10 5 7.5 8.75 9.375 9.0625 8.90625}}\
{out_of_range none 0.0 4}}

test charge-start-6 {from the floor, the same runs and bracket as the search without a start} -body {
    set differ {}
    foreach threshold {0.3 0.7 1.3 6.9 9.99 47 99.9 150} {
        foreach ceiling {"" 14} {
            set today [::charge_test::search $threshold $ceiling]
            set started [::charge_test::search $threshold $ceiling 0.5]
            if {$today ne $started} {
                lappend differ [list $threshold $ceiling $today $started]
            }
        }
    }
    set differ
} -result {}

# [1, 2] halves to a width of 1/32; at a resolution of 1/32 it stops there,
# just under it one more run is needed
test charge-start-7 {a bracket just past the resolution takes one more bisection} -body {
    list [lrange [::charge_test::search 1.001 "" 1 {start 0.5 cap 100 resolution 0.03125}] 0 3] \
        [lrange [::charge_test::search 1.001 "" 1 {start 0.5 cap 100 resolution 0.0312}] 0 3]
} -result {{upset 1.03125 1.0 7} {upset 1.015625 1.0 8}}

# from 1 fC doubling needs 13 runs and halving 8, from 100 fC doubling 1 and halving 14
test charge-start-8 {the most runs of a search are the larger of doubling and halving} -body {
    set parameters [::harc::charge::parameters]
    list [::harc::charge::most $parameters 0.5] [::harc::charge::most $parameters 100] \
        [::harc::charge::most $parameters 1] [::harc::charge::most $parameters 60]
} -result {14 14 13 14}

test charge-start-9 {no start search needs more runs than its bound} -body {
    set over {}
    foreach from {0.5 0.91 3 40 100} {
        set most [::harc::charge::most [::harc::charge::parameters] $from]
        for {set threshold 0.25} {$threshold <= 101} {set threshold [expr {$threshold * 1.0137}]} {
            set runs [lindex [::charge_test::search $threshold "" $from] 3]
            if {$runs > $most} {
                lappend over [list $from $threshold $runs $most]
            }
        }
    }
    set over
} -result {}

test charge-start-10 {a start that is not a number fails} -body {
    ::charge_test::search 6.9 "" 1fC
} -returnCodes error -result {charge: the search start '1fC' is not a number}

# capacitance

test charge-capacitance-1 {capacitors with the node first and second, with scale suffixes, in any case} -body {
    set path [::charge_test::case capacitors.spice]
    lmap node {Y y A} {format %.6g [::harc::charge::capacitance $path caps $node]}
} -result {1.85e-15 1.85e-15 2.0005e-12}

test charge-capacitance-2 {X and Q of C2_X1 from its extracted netlist} -body {
    set path [file join $::charge_test::root build extracted C2_X1.spice]
    lmap node {X Q} {format %.6g [::harc::charge::capacitance $path C2_X1 $node]}
} -result {1.5183e-15 1.71557e-15}

test charge-capacitance-3 {a node without a capacitor fails} -body {
    ::harc::charge::capacitance [::charge_test::case capacitors.spice] CAPS VDDX
} -returnCodes error -match glob -result {charge: node vddx of CAPS in */capacitors.spice touches no capacitor}

test charge-capacitance-4 {a missing subcircuit fails} -body {
    ::harc::charge::capacitance [::charge_test::case capacitors.spice] C2_X1 Y
} -returnCodes error -match glob -result {charge: */capacitors.spice has no subcircuit c2_x1}

test charge-capacitance-5 {a garbled value fails with its line} -body {
    ::harc::charge::capacitance [::charge_test::case garbled_capacitor.spice] CAPS Y
} -returnCodes error -match glob -result {charge: */garbled_capacitor.spice line 4 has a capacitor value '0.5x'*}

test charge-capacitance-6 {scale suffixes, with M as milli} -body {
    lmap text {2.5meg 1M 3mil .5p 1e-16 1e 1x} {::harc::charge::scaled $text}
} -result {2500000.0 0.001 7.620000000000001e-5 5e-13 1e-16 {} {}}

# model range

# upsets from 9 fC, out of range from 14 fC: doubling reaches 16 fC out of
# range, and the bracket 8 to 16 fC is bisected to an upset
test charge-search-10 {an out-of-range run caps the search and an upset below it is found} -body {
    ::charge_test::search 9 14
} -result {upset 9.0 8.875 12 {0.5 1 2 4 8 16 12 10 9 8.5 8.75 8.875}}

test charge-search-11 {no upset below the range gives out of range with the charge that held} -body {
    set result [::harc::charge::search [list ::charge_test::probe 30 22]]
    list [dict get $result verdict] [dict get $result low] [dict get $result ceiling] [dict get $result runs] \
        [dict get $result result range]
} -result {out_of_range 21.75 22.0 13 {out at 22.0}}

test charge-search-12 {out of range at the first run} -body {
    set result [::harc::charge::search [list ::charge_test::probe 30 0.4]]
    list [dict get $result verdict] [dict get $result low] [dict get $result runs]
} -result {out_of_range 0.0 1}

test charge-search-13 {a probe result without its range fails} -body {
    ::harc::charge::search {apply {{charge} {dict create upset 0}}}
} -returnCodes error -result {key "range" not known in dictionary}

# range rule

test charge-range-1 {in range, crossed and still past VDD/2 later} -body {
    ::charge_test::judge
} -result {1 1 none {} {}}

test charge-range-2 {in range and held} -body {
    ::charge_test::judge late 0.01 tcross 3.755e-9
} -result {0 0 none {} {}}

test charge-range-3 {a node just inside the range before the crossing} -body {
    list [::charge_test::judge lo1 -0.299 lob1 -0.299] [::charge_test::judge hi2 1.499 hib2 1.499]
} -result {{1 1 none {} {}} {1 1 none {} {}}}

test charge-range-4 {a node just below the range before the crossing is out of range, never an upset} -body {
    ::charge_test::judge lo1 -0.301 lob1 -0.301
} -match glob -result {0 1 -0.301 X {node X reaches -0.301 V before the output crosses VDD/2*}}

test charge-range-5 {a node just above the range before the crossing is out of range} -body {
    ::charge_test::judge hi2 1.501 hib2 1.501
} -match glob -result {0 1 1.501 Q {node Q reaches 1.501 V before*}}

test charge-range-6 {out of range without a crossing is never a hold either} -body {
    ::charge_test::judge late 0.01 tcross 3.755e-9 lo1 -0.5 lob1 -0.5
} -match glob -result {0 0 -0.5 X {node X reaches -0.500 V*}}

test charge-range-7 {after the crossing, the furthest excursion is reported, in both orders} -body {
    list [::charge_test::judge lo1 -0.5 hi2 1.9] [::charge_test::judge lo1 -0.8 hi2 1.6]
} -result {{1 1 1.9 Q {}} {1 1 -0.8 X {}}}

test charge-range-8 {the output off its rail before the pulse fails} -body {
    ::charge_test::judge pre 0.121
} -returnCodes error -match glob -result {*before the pulse*}

test charge-range-9 {an upset without a crossing fails} -body {
    ::charge_test::judge tcross 3.755e-9
} -returnCodes error -match glob -result {*no crossing*}

test charge-range-10 {a missing measure fails} -body {
    ::harc::charge::judge [dict remove [::charge_test::measures] hib2] [::charge_test::context]
} -returnCodes error -result {charge: measure hib2 of node Q is missing}

# netlists

test charge-netlist-1 {a missing netlist fails} -body {
    ::harc::charge::diffusion [::charge_test::case missing.spice] STACK
} -returnCodes error -match glob -result {spice: */missing.spice cannot be read}

test charge-netlist-2 {a line the reader does not know fails with its number} -body {
    ::harc::charge::diffusion [::charge_test::case inductor.spice] STACK
} -returnCodes error -match glob -result {*inductor.spice line 4 does not parse: L0 Q VSS 1n}

test charge-netlist-3 {a model of no known kind fails} -body {
    ::harc::charge::diffusion [::charge_test::case nokit_model.spice] STACK
} -returnCodes error -match glob -result {*'nokit_pmos', which is neither*}

test charge-netlist-4 {a device without four terminals fails} -body {
    ::harc::charge::diffusion [::charge_test::case three_terminals.spice] STACK
} -returnCodes error -match glob -result {*has 3 terminals*}

test charge-netlist-5 {a subcircuit without .ends fails} -body {
    ::harc::charge::diffusion [::charge_test::case unclosed.spice] STACK
} -returnCodes error -match glob -result {spice: *unclosed.spice line 2: subcircuit STACK has no .ends}

test charge-netlist-6 {a netlist without the cell fails} -body {
    ::harc::charge::diffusion [::charge_test::case stack.spice] C2_X1
} -returnCodes error -match glob -result {*has no subcircuit c2_x1}

test charge-netlist-7 {a study on a missing netlist is failed, with no run} -body {
    set cell [::charge_test::cell C2_X1]
    set result [::harc::charge::study $cell [::charge_test::case missing.spice] typ_1p20V_25C \
        [::charge_test::state $cell 100] x -dir [file join $::charge_test::work missing]]
    list [dict get $result verdict] [dict get $result charge_fc] [dict get $result runs] \
        [string match {*cannot be read} [dict get $result message]] [lindex [::harc::charge::line $result] 0]
} -result {failed none 0 1 failed}

# result lines

test charge-line-1 {a figure line, and a failed search listed with its message and no figure} -body {
    set base {cell C2_X1 corner typ_1p20V_25C label 100 node X sign down verdict upset charge_fc 7 low_fc 6.875
        ceiling_fc none excursion_v none excursion_node none runs 10}
    list [::harc::charge::line $base] \
        [::harc::charge::line [dict merge $base {verdict failed message {at 16 fC: out of range} runs 5}]]
} -result {{charge {cell C2_X1 corner typ_1p20V_25C label 100 node X sign down verdict upset charge_fc 7 low_fc 6.875 ceiling_fc none excursion_v none excursion_node none runs 10}} {failed {cell C2_X1 corner typ_1p20V_25C label 100 node X message {at 16 fC: out of range} runs 5}}}

test charge-line-2 {nodes other than storage or all fail} -body {
    ::harc::charge::targets [::charge_test::stackCell] [::charge_test::case stack.spice] stack \
        [::charge_test::case stack.spice]
} -returnCodes error -result {charge: nodes 'stack' are not storage or all}

# PDK for the runs and the scripts
proc ::charge_test::environment {body} {
    set saved [expr {[info exists ::env(PDK)] ? [list 1 $::env(PDK)] : {0 {}}}]
    set ::env(PDK) ihp-sg13g2
    catch {uplevel 1 $body} result options
    if {[lindex $saved 0]} {
        set ::env(PDK) [lindex $saved 1]
    } else {
        unset ::env(PDK)
    }
    return -options $options $result
}

# committed records

test charge-record-1 {records are read in order, comments skipped} -body {
    set records [::harc::charge::readRecords [::charge_test::case committed_missing.txt]]
    lmap record $records {list [dict get $record label] [dict get $record node] [dict get $record verdict]}
} -result {{010 X upset} {010 Q upset} {011 X upset} {011 Q upset} {100 X upset} {101 X upset} {101 Q upset}}

test charge-record-2 {a missing file fails} -body {
    ::harc::charge::readRecords [::charge_test::case missing.txt]
} -returnCodes error -match glob -result {charge: */missing.txt cannot be read; run make hardening-update}

test charge-record-3 {a line cut short fails with its number} -body {
    ::harc::charge::readRecords [::charge_test::case committed_garbled.txt]
} -returnCodes error -match glob -result {charge: */committed_garbled.txt line 5 is not a charge record}

test charge-record-4 {a record repeated with its node in another case fails} -body {
    ::harc::charge::readRecords [::charge_test::case committed_duplicate.txt]
} -returnCodes error -match glob \
    -result {charge: */committed_duplicate.txt line 4 repeats the record of C2_X1 x in state 010 at typ_1p20V_25C from line 2}

test charge-record-5 {a record without its sign, and a failed search line, fail} -body {
    lmap name {committed_no_sign.txt committed_failed.txt} {
        catch {::harc::charge::readRecords [::charge_test::case $name]} message
        lindex [split $message /] end
    }
} -result {{committed_no_sign.txt line 2 has no sign} {committed_failed.txt line 2 is not a charge record}}

proc ::charge_test::record {args} {
    return [dict merge {cell C2_X1 corner typ_1p20V_25C label 100 node X sign down verdict upset charge_fc 7
        low_fc 6.875 ceiling_fc none excursion_v none excursion_node none runs 10} $args]
}

test charge-record-6 {the runs that prove each verdict} -body {
    list [::harc::charge::trials [::charge_test::record]] \
        [::harc::charge::trials [::charge_test::record charge_fc 0.5 low_fc 0]] \
        [::harc::charge::trials [::charge_test::record verdict none_to_cap charge_fc none low_fc 100]] \
        [::harc::charge::trials [::charge_test::record verdict out_of_range charge_fc none low_fc 16.25 ceiling_fc 16.5]] \
        [::harc::charge::trials [::charge_test::record verdict not_sensitive charge_fc none low_fc none]]
} -result {{{6.875 held} {7 upset}} {{0.5 upset}} {{100 held}} {{16.25 held} {16.5 out_of_range}} {}}

test charge-record-7 {a failed verdict, an empty bracket or a figure that is not a charge cannot be proved} -body {
    lmap fields {{verdict failed} {low_fc 7} {charge_fc none} {verdict out_of_range ceiling_fc -1}} {
        catch {::harc::charge::trials [::charge_test::record {*}$fields]} message
        set message
    }
} -result {{charge: the record of C2_X1 X in state 100 at typ_1p20V_25C has verdict 'failed', which cannot be proved; run make hardening-update} {charge: the record of C2_X1 X in state 100 at typ_1p20V_25C has an empty bracket, 7 to 7 fC} {charge: the record of C2_X1 X in state 100 at typ_1p20V_25C has charge_fc 'none', not a charge in fC} {charge: the record of C2_X1 X in state 100 at typ_1p20V_25C has ceiling_fc '-1', not a charge in fC}}

test charge-record-8 {a missing and an extra record are both named, nodes compared without case} -body {
    set planned [list [dict create cell C2_X1 corner typ_1p20V_25C label 100 node X] \
        [dict create cell C2_X1 corner typ_1p20V_25C label 100 node Q]]
    ::harc::charge::unmatched [list [::charge_test::record node x] [::charge_test::record node N1]] $planned
} -result {{charge: no committed record for C2_X1 Q in state 100 at typ_1p20V_25C; run make hardening-update} {charge: the committed record for C2_X1 N1 in state 100 at typ_1p20V_25C is not a planned study; run make hardening-update}}

# -check stops before any run when the records do not match the plan
proc ::charge_test::check {args} {
    variable root
    variable work
    set code [environment {
        catch {exec [info nameofexecutable] [file join $root scripts charge.tcl] {*}$args \
            -out [file join $work check.txt] 2>@1} output options
    }]
    set status [expr {$code ? [lindex [dict get $options -errorcode] 2] : 0}]
    return [list $status [lindex [split [string trim $output] \n] 0]]
}

test charge-check-1 {-check with a record missing fails and names it} -body {
    ::charge_test::check -check [::charge_test::case committed_missing.txt] -corner typ_1p20V_25C C2_X1
} -result {1 {charge: no committed record for C2_X1 Q in state 100 at typ_1p20V_25C; run make hardening-update}}

test charge-check-2 {-check with an extra record fails and names it} -body {
    ::charge_test::check -check [::charge_test::case committed_extra.txt] -corner typ_1p20V_25C C2_X1
} -result {1 {charge: the committed record for C2_X1 N1 in state 100 at typ_1p20V_25C is not a planned study; run make hardening-update}}

test charge-check-3 {-check with a garbled file fails} -body {
    ::charge_test::check -check [::charge_test::case committed_garbled.txt] -corner typ_1p20V_25C C2_X1
} -match glob -result {1 {charge: */committed_garbled.txt line 5 is not a charge record}}

test charge-check-4 {-check of a missing file, and -check with -update, fail} -body {
    list [::charge_test::check -check [::charge_test::case missing.txt] -corner typ_1p20V_25C C2_X1] \
        [lindex [::charge_test::check -update -check [::charge_test::case committed_missing.txt] C2_X1] 0]
} -match glob -result {{1 {charge: */missing.txt cannot be read; run make hardening-update}} 2}

# deck

test charge-deck-1 {inputs flat, the pulse on the struck node, breakpoints at its start} -body {
    set cell [::charge_test::cell C2_X1]
    set deck [::harc::charge::deck $cell typ_1p20V_25C [::charge_test::state $cell 100] \
        [file join $::charge_test::root build extracted C2_X1.spice] x]
    lmap pattern {{^Va a 0 1.2$} {^Vb b 0 0$} {^Vglitch} {^Icharge 0 xdut.x EXP\(0 0 5e-10 5e-12 5e-10 5e-11\)$}
            {^Vbreaks breaks 0 PWL\(0 0 5e-10 0 5.01e-10 0 5.05e-10 0\)$} {^\.ic v\(q\)=0 v\(xdut.x\)=1.2$}} {
        regexp -line $pattern $deck
    }
} -result {1 1 0 1 1 1}

test charge-deck-2 {a down pulse has a negative peak of Q over the difference of the time constants} -body {
    list [format %.6e [::harc::charge::peak 9 up]] [format %.6e [::harc::charge::peak 9 down]]
} -result {2.000000e-04 -2.000000e-04}

# simulations

# one run, the level of n1 before the pulse
test charge-dr6 {C2_X1 state 010 node n1 at typ is not sensitive} -body {
    set cell [::charge_test::cell C2_X1]
    ::charge_test::environment {
        set result [::harc::charge::study $cell [file join $::charge_test::root build extracted C2_X1.spice] \
            typ_1p20V_25C [::charge_test::state $cell 010] n1 -dir [file join $::charge_test::work dr6]]
    }
    lmap key {label node sign verdict charge_fc runs} {dict get $result $key}
} -result {010 n1 up not_sensitive none 1}

# a bracket of X in state 100 at typ from one search from the capacitance
proc ::charge_test::bracket {} {
    variable root
    variable work
    variable bracket
    if {![info exists bracket]} {
        set cell [cell C2_X1]
        set result [environment {
            ::harc::charge::study $cell [file join $root build extracted C2_X1.spice] typ_1p20V_25C \
                [state $cell 100] x -dir [file join $work bracket] -start capacitance
        }]
        if {[dict get $result verdict] ne "upset"} {
            error "the search of X in state 100 gave [dict get $result verdict]"
        }
        set bracket $result
    }
    return [lindex [::harc::charge::line $bracket] 1]
}

proc ::charge_test::prove {record} {
    variable root
    variable work
    set cell [cell C2_X1]
    return [environment {
        ::harc::charge::prove $cell [file join $root build extracted C2_X1.spice] typ_1p20V_25C [state $cell 100] \
            X $record -dir [file join $work prove]
    }]
}

# a bracket moved by its own width, both ends above or both below
proc ::charge_test::moved {record steps} {
    set low [dict get $record low_fc]
    set width [expr {[dict get $record charge_fc] - $low}]
    return [dict replace $record low_fc [format %.6g [expr {$low + $steps * $width}]] \
        charge_fc [format %.6g [expr {$low + ($steps + 1) * $width}]]]
}

test charge-prove-1 {the bracket of a search from the capacitance is proved by two runs} -body {
    set record [::charge_test::bracket]
    set proof [::charge_test::prove $record]
    list [dict get $::charge_test::bracket start_fc] [dict get $::charge_test::bracket capacitance_ff] \
        [dict get $proof status] [lmap trial [dict get $proof trials] {dict get $trial outcome}] \
        [dict get $proof problems] [dict get $proof runs]
} -result {0.91098 1.5183 proved {held upset} {} 2}

test charge-prove-2 {a bracket moved up one step upsets at both ends and fails} -body {
    set proof [::charge_test::prove [::charge_test::moved [::charge_test::bracket] 1]]
    list [dict get $proof status] [dict get $proof problems]
} -match glob -result {broken {{C2_X1 X in state 100 at typ_1p20V_25C: the committed bracket * to * fC no longer\
holds: at * fC upset (output 1.20 V after the window), at * fC upset (output 1.20 V after the window); run make\
hardening-update}}}

test charge-prove-3 {a bracket moved down one step holds at both ends and fails} -body {
    set proof [::charge_test::prove [::charge_test::moved [::charge_test::bracket] -1]]
    list [dict get $proof status] [dict get $proof problems]
} -match glob -result {broken {{C2_X1 X in state 100 at typ_1p20V_25C: the committed bracket * to * fC no longer\
holds: at * fC held (output 0.00 V after the window), at * fC held (output 0.00 V after the window); run make\
hardening-update}}}

test charge-prove-4 {a record of the wrong sign or of a sensitive node as not sensitive fails without a run} -body {
    set record [::charge_test::bracket]
    lmap fields {{sign up} {verdict not_sensitive charge_fc none low_fc none}} {
        set proof [::charge_test::prove [dict merge $record $fields]]
        list [dict get $proof status] [dict get $proof runs] [dict get $proof problems]
    }
} -result {{broken 0 {{C2_X1 X in state 100 at typ_1p20V_25C: the pulse now pushes the node down where the record has up; run make hardening-update}}} {broken 0 {{C2_X1 X in state 100 at typ_1p20V_25C: the node is now sensitive where the record has it not sensitive; run make hardening-update}}}}

test charge-prove-5 {a proof that cannot run is an error, and a failure in the pool} -body {
    set cell [::charge_test::cell C2_X1]
    set arguments [list $cell [::charge_test::case missing.spice] typ_1p20V_25C [::charge_test::state $cell 100] X \
        [::charge_test::record] -dir [file join $::charge_test::work missing]]
    list [catch {::harc::charge::prove {*}$arguments}] [dict get [::harc::charge::attempt {*}$arguments] status]
} -result {1 failed}

test charge-prove-6 {a record of another node or state is refused} -body {
    set cell [::charge_test::cell C2_X1]
    lmap fields {{node Q} {label 010}} {
        catch {::harc::charge::prove $cell [::charge_test::case missing.spice] typ_1p20V_25C \
            [::charge_test::state $cell 100] X [::charge_test::record {*}$fields] -dir [file join $::charge_test::work refused]} message
        set message
    }
} -result {{charge: the record of C2_X1 Q in state 100 at typ_1p20V_25C is not for node X} {charge: the record of C2_X1 X in state 010 at typ_1p20V_25C is not for label 100}}

# The committed figures of C2_X1 at typ, searched from the capacitance,
# must land inside the 2 % brackets that the search from 0.5 fC gave
# before the committed reference existed. CI runs both ends of each
# committed bracket again, so the figures compared are live ones.
proc ::charge_test::records {path} {
    set found [dict create]
    foreach record [::harc::charge::readRecords $path] {
        if {[dict get $record cell] eq "C2_X1" && [dict get $record corner] eq "typ_1p20V_25C"} {
            dict set found "[dict get $record label] [dict get $record node]" $record
        }
    }
    return $found
}

test charge-compare {C2_X1 at typ: the committed figures against the search from 0.5 fC} -body {
    set today [::charge_test::records [file join $::charge_test::root tests fixtures charge floor_search_C2_X1_typ.txt]]
    set committed [::charge_test::records [file join $::charge_test::root views hardening charge.txt]]
    set problems {}
    dict for {name before} $today {
        if {![dict exists $committed $name]} {
            lappend problems "$name: not committed"
            continue
        }
        set now [dict get $committed $name]
        puts [format "%-6s from 0.5 fC %-8s to %-8s fC %2d runs, committed %-8s to %-8s fC %2d runs" $name \
            [dict get $before low_fc] [dict get $before charge_fc] [dict get $before runs] \
            [dict get $now low_fc] [dict get $now charge_fc] [dict get $now runs]]
        set verdict [dict get $before verdict]
        if {$verdict ne [dict get $now verdict] || $verdict ni {upset none_to_cap}} {
            lappend problems "$name: verdicts $verdict and [dict get $now verdict]"
            continue
        }
        if {$verdict eq "none_to_cap"} {
            if {[dict get $now low_fc] != [dict get $before low_fc]} {
                lappend problems "$name: held to [dict get $before low_fc] and [dict get $now low_fc] fC"
            }
            continue
        }
        set low [dict get $before low_fc]
        set charge [dict get $before charge_fc]
        if {!([dict get $now charge_fc] > $low && [dict get $now charge_fc] <= $charge * 1.02
                && [dict get $now low_fc] < $charge)} {
            lappend problems "$name: [dict get $now low_fc] to [dict get $now charge_fc] fC is outside $low to $charge fC"
        }
    }
    list [dict size $today] $problems
} -result {8 {}}

proc ::charge_test::reported {path cell corner label node} {
    if {[catch {open $path} channel]} {
        error "$path cannot be read; run make hardening-update"
    }
    set lines [split [string trim [read $channel]] \n]
    close $channel
    foreach line [lrange $lines 1 end] {
        lassign $line kind fields
        if {$kind eq "charge" && [dict get $fields cell] eq $cell && [dict get $fields corner] eq $corner
                && [dict get $fields label] eq $label && [dict get $fields node] eq $node} {
            return [dict get $fields charge_fc]
        }
    }
    error "$path has no figure for $cell $corner $label $node"
}

# The direct runs leave the bench's pulse at zero and strike X through a
# behavioural source written here, metering the charge it removes.
proc ::charge_test::direct {charge} {
    variable root
    variable work
    set cell [cell C2_X1]
    set deck [::harc::charge::deck $cell typ_1p20V_25C [state $cell 100] \
        [file join $root build extracted C2_X1.spice] x]
    set peak [expr {$charge * 1e-15 / 45e-12}]
    set strike [list "Vmeter xdut.x meter 0" \
        "Bstrike meter 0 I=u(time-0.5n) * $peak * (exp(-(time-0.5n)/50p) - exp(-(time-0.5n)/5p))" \
        ".tran 10p 3.76n" \
        ".meas tran applied integ i(vmeter) from=0 to=3.76n" \
        ".meas tran late find v(q) at=3.75n" \
        .end]
    regsub {\.end\n$} $deck "[join $strike \n]\n" deck
    set dir [file join $work direct-[format %g $charge]]
    file mkdir $dir
    set path [file join $dir direct.cir]
    set channel [open $path w]
    puts -nonewline $channel $deck
    close $channel
    set measures [environment {::harc::spice::run $path -dir $dir -require {applied late}}]
    return [list [expr {abs([dict get $measures applied] / ($charge * 1e-15) - 1) < 0.01}] \
        [expr {[dict get $measures late] > 0.6}]]
}

# two runs, either side of the reported charge
test charge-direct {direct runs at 0.95 and 1.05 times the reported charge of X in C2_X1 state 100 at typ} -body {
    set charge [::charge_test::reported [file join $::charge_test::root views hardening charge.txt] \
        C2_X1 typ_1p20V_25C 100 X]
    list [::charge_test::direct [expr {0.95 * $charge}]] [::charge_test::direct [expr {1.05 * $charge}]]
} -result {{1 0} {1 1}}

file delete -force $::charge_test::work
cleanupTests
