package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::drift_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases drift]
    variable work [file join $root build tests drift-[pid]]
}

foreach part {util describe spice budget benches drift} {
    source [file join $::drift_test::root tcl harc $part.tcl]
}
file delete -force $::drift_test::work
file mkdir $::drift_test::work

proc ::drift_test::withKit {body} {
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

proc ::drift_test::corner {name} {
    variable root
    foreach corner [dict get [::harc::budget::readConfig [file join $root signoff harc.toml]] arrays corner] {
        if {[dict get $corner name] eq $name && [dict exists $corner process]} {
            return [list [dict get $corner process] [dict get $corner vdd] [dict get $corner temp]]
        }
    }
    error "corner $name is not configured"
}

# C2_X1 with keeper_cut.patch, built and extracted in a copy as the fault
# build does it
proc ::drift_test::cutCopy {} {
    variable root
    variable work
    set copy [file join $work keeper_cut]
    set netlist [file join $copy build extracted C2_X1.spice]
    if {[file exists $netlist]} {
        return $copy
    }
    file mkdir $copy
    foreach item {Makefile cells rules scripts tcl signoff benches} {
        file copy [file join $root $item] $copy
    }
    exec patch -d $copy -p1 -s < [file join $root tests faults keeper_cut.patch]
    withKit {
        exec make -C $copy --no-print-directory netlist views 2>@1
        exec env -C $copy signoff extract signoff/harc.toml C2_X1 2>@1
    }
    return $copy
}

proc ::drift_test::cutCell {} {
    return [::harc::describe::load [file join [cutCopy] cells C2_X1.tcl]]
}

# extracted netlist

test drift-netlist-1 {devices and capacitors are read, continuation lines joined} -body {
    set netlist [::harc::drift::readNetlist [file join $::drift_test::cases cut.spice] C2_X1]
    list [dict get $netlist ports] [llength [dict get $netlist devices]] \
        [dict get [lindex [dict get $netlist devices] 1] parameters] [llength [dict get $netlist capacitors]]
} -result {{a b q vdd vss} 8 {ad=0.3p pd=2.8u as=0.1p ps=1.3u w=0.15u l=0.5u pre_layout=0} 6}

test drift-netlist-2 {a missing netlist fails} -body {
    ::harc::drift::readNetlist [file join $::drift_test::cases no_such.spice] C2_X1
} -returnCodes error -match glob -result {spice: *no_such.spice cannot be read}

test drift-netlist-3 {a garbled capacitor line fails} -body {
    ::harc::drift::readNetlist [file join $::drift_test::cases garbled.spice] C2_X1
} -returnCodes error -match glob -result {*garbled.spice line 14 is not a capacitor: Cw2 VSS x 3e-16 m=2}

test drift-netlist-4 {an element other than a device or capacitor fails} -body {
    ::harc::drift::readNetlist [file join $::drift_test::cases resistor.spice] C2_X1
} -returnCodes error -match glob -result {*is neither a device nor a capacitor: Rw0 x n1 10}

test drift-netlist-5 {a subcircuit without .ends fails} -body {
    ::harc::drift::readNetlist [file join $::drift_test::cases no_ends.spice] C2_X1
} -returnCodes error -match glob -result {spice: *no_ends.spice line 2: subcircuit C2_X1 has no .ends}

test drift-netlist-6 {another cell's name fails} -body {
    ::harc::drift::readNetlist [file join $::drift_test::cases cut.spice] C2N_X1
} -returnCodes error -match glob -result {spice: *cut.spice has no .subckt C2N_X1}

# node group and wiring

test drift-group-1 {in state 101 the pmos gated by B joins n1 to X} -body {
    set cell [::harc::describe::load [file join $::drift_test::root cells C2_X1.tcl]]
    set netlist [::harc::drift::readNetlist [file join $::drift_test::cases cut.spice] C2_X1]
    set level [::harc::drift::levels $cell $netlist [::harc::drift::findState $cell 101]]
    list [::harc::drift::group $netlist $level x] [dict get $level n1] [dict get $level n2]
} -result {{x n1} 0 0}

test drift-group-2 {in state 010 the nmos gated by B joins n2 to X} -body {
    set cell [::harc::describe::load [file join $::drift_test::root cells C2_X1.tcl]]
    set netlist [::harc::drift::readNetlist [file join $::drift_test::cases cut.spice] C2_X1]
    set level [::harc::drift::levels $cell $netlist [::harc::drift::findState $cell 010]]
    list [::harc::drift::group $netlist $level x] [dict get $level n1] [dict get $level n2]
} -result {{x n2} 1 1}

test drift-group-3 {wiring counts capacitors from the group to other nets only} -body {
    set netlist [::harc::drift::readNetlist [file join $::drift_test::cases cut.spice] C2_X1]
    lmap members {{x n1} x} {format %.3g [::harc::drift::wiring $netlist $members]}
} -result {1.12e-15 1.11e-15}

test drift-group-4 {a state in which the stack pulls against the held level fails} -body {
    set cell [::harc::describe::load [file join $::drift_test::root cells C2_X1.tcl]]
    set netlist [::harc::drift::readNetlist [file join $::drift_test::cases cut.spice] C2_X1]
    ::harc::drift::levels $cell $netlist {name 110 vector {1 1} output 0 node 1 complement 0}
} -returnCodes error -match glob -result {drift: C2_X1 state 110: x* joins * at different levels}

test drift-group-5 {a state that is not vulnerable fails} -body {
    ::harc::drift::findState [::harc::describe::load [file join $::drift_test::root cells C2_X1.tcl]] 110
} -returnCodes error -result {drift: C2_X1 has no vulnerable state '110'}

# agreement band

test drift-agree-1 {equal times agree} -body {
    ::harc::drift::agrees 1e-6 1e-6
} -result 1.0

test drift-agree-2 {a factor of 1.5 agrees in both orders} -body {
    list [::harc::drift::agrees 1.5e-6 1e-6] [format %.4f [::harc::drift::agrees 1e-6 1.5e-6]]
} -result {1.5 0.6667}

test drift-agree-3 {just above the band fails} -body {
    ::harc::drift::agrees 1.51e-6 1e-6
} -returnCodes error -result {drift: the measured drift time 1.51e-6 s is 1.51 times the estimate 1e-6 s, outside a factor of 1.5 either way}

test drift-agree-4 {just below the band fails} -body {
    ::harc::drift::agrees 1e-6 1.51e-6
} -returnCodes error -match glob -result {*is 0.662 times the estimate 1.51e-6 s, outside*}

test drift-agree-5 {a garbled measured time fails} -body {
    ::harc::drift::agrees 1.2us 1e-6
} -returnCodes error -result {drift: the measured drift time '1.2us' is not a positive number}

test drift-agree-6 {a missing estimate fails} -body {
    ::harc::drift::agrees 1e-6 ""
} -returnCodes error -result {drift: the estimated drift time '' is not a positive number}

test drift-agree-7 {a zero or negative time fails} -body {
    list [catch {::harc::drift::agrees 0 1e-6}] [catch {::harc::drift::agrees 1e-6 -1e-6}]
} -result {1 1}

# keeper cut, measured against the hand estimate

# At slow_1p08V_125C in state 101, X of the cut cell starts at 0 and is
# charged by the off pmos gated by A through n1, against the off nmos gated
# by B. The estimate takes the capacitance of X and n1 (devices at the held
# level from a small AC signal, wiring from the extracted netlist) over the
# leakage of the single devices at both ends of a 10 % step. Run on this
# build it gave about 1.08 us against 0.97 us measured.
test drift-cut-1 {keeper cut: drift of X in state 101 at slow_1p08V_125C agrees with C over I} -body {
    set corner [::drift_test::corner slow_1p08V_125C]
    set copy [::drift_test::cutCopy]
    set cell [::drift_test::cutCell]
    set netlist [file join $copy build extracted C2_X1.spice]
    set directory [file join $::drift_test::work slow-101]
    set estimate [::drift_test::withKit {
        ::harc::drift::estimate $cell $netlist 101 {*}$corner [file join $directory estimate]
    }]
    set measured [::drift_test::withKit {
        ::harc::drift::measure $cell $netlist 101 {*}$corner [file join $directory measure]
    }]
    puts "drift of X in state 101 at slow_1p08V_125C: measured $measured s, estimated\
        [format %.4g [dict get $estimate time]] s from [format %.3g [dict get $estimate capacitance]] F\
        ([format %.3g [dict get $estimate wiring_capacitance]] F wiring) and\
        [format %.3g [dict get $estimate start_current]] to [format %.3g [dict get $estimate end_current]] A"
    list [dict get $estimate nets] [expr {[::harc::drift::agrees $measured [dict get $estimate time]] > 0}]
} -result {{x n1} 1}

test drift-cut-2 {keeper cut: the estimate refuses state 100, where leakage holds X near VDD} -body {
    set copy [::drift_test::cutCopy]
    ::drift_test::withKit {
        ::harc::drift::estimate [::drift_test::cutCell] [file join $copy build extracted C2_X1.spice] 100 \
            {*}[::drift_test::corner slow_1p08V_125C] [file join $::drift_test::work slow-100 estimate]
    }
} -returnCodes error -match glob -result {drift: at the end of the step the leakage holds the node of state 100 (*A into it), so it does not drift}

test drift-cut-3 {keeper cut: a measurement without a crossing in the hold fails} -body {
    set copy [::drift_test::cutCopy]
    ::drift_test::withKit {
        ::harc::drift::measure [::drift_test::cutCell] [file join $copy build extracted C2_X1.spice] 100 \
            {*}[::drift_test::corner slow_1p08V_125C] [file join $::drift_test::work slow-100 measure]
    }
} -returnCodes error -match glob -result {spice: run of *drift.cir*failed:*drift_time*}

test drift-cut-4 {a missing netlist fails before any run} -body {
    ::harc::drift::measure [::harc::describe::load [file join $::drift_test::root cells C2_X1.tcl]] \
        [file join $::drift_test::cases no_such.spice] 101 ss 1.08 125 [file join $::drift_test::work missing]
} -returnCodes error -match glob -result {drift: cannot read the extracted netlist *no_such.spice}

file delete -force $::drift_test::work
cleanupTests
