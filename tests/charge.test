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

proc ::charge_test::search {threshold {ceiling ""}} {
    set ::charge_test::probed {}
    set result [::harc::charge::search [list ::charge_test::probe $threshold $ceiling]]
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

# simulations: three ngspice runs in all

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

# one run, the level of n1 before the pulse
test charge-dr6 {C2_X1 state 010 node n1 at typ is not sensitive} -body {
    set cell [::charge_test::cell C2_X1]
    ::charge_test::environment {
        set result [::harc::charge::study $cell [file join $::charge_test::root build extracted C2_X1.spice] \
            typ_1p20V_25C [::charge_test::state $cell 010] n1 -dir [file join $::charge_test::work dr6]]
    }
    lmap key {label node sign verdict charge_fc runs} {dict get $result $key}
} -result {010 n1 up not_sensitive none 1}

proc ::charge_test::reported {path cell corner label node} {
    if {[catch {open $path} channel]} {
        error "$path cannot be read; make it with the CI charge run"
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
    set charge [::charge_test::reported [file join $::charge_test::root build hardening charge.txt] \
        C2_X1 typ_1p20V_25C 100 X]
    list [::charge_test::direct [expr {0.95 * $charge}]] [::charge_test::direct [expr {1.05 * $charge}]]
} -result {{1 0} {1 1}}

file delete -force $::charge_test::work
cleanupTests
