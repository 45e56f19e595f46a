package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl harc util.tcl]
source [file join $root tcl harc describe.tcl]
source [file join $root tcl harc netlist.tcl]

set c2 [::harc::describe::load [file join $root cells C2_X1.tcl]]

test netlist-1 {spice subcircuit line and keeper} -body {
    set text [::harc::netlist::text $c2 spice]
    list [regexp -line {^\.subckt C2_X1 A B Q VDD VSS$} $text] \
        [regexp -line {^Xmnk X Q VSS VSS sg13_lv_nmos w=150n l=1600n ng=1 m=1$} $text] \
        [regexp -line {^Xmpk X Q VDD VDD sg13_lv_pmos w=150n l=500n ng=1 m=1$} $text]
} -result {1 1 1}

test netlist-2 {eight devices} -body {
    llength [regexp -all -inline -line {^X\w+ } [::harc::netlist::text $c2 spice]]
} -result 8

test netlist-3 {cdl pin directions} -body {
    regexp -line -inline {^\*\.PININFO .*$} [::harc::netlist::text $c2 cdl]
} -result {{*.PININFO A:I B:I Q:O VDD:B VSS:B}}

test netlist-4 {cdl uses M lines} -body {
    regexp -line {^Mmpa n1 A VDD VDD sg13_lv_pmos w=1120n l=130n} [::harc::netlist::text $c2 cdl]
} -result 1

test netlist-5 {lengths in whole microns} -body {
    list [::harc::netlist::length 1.0] [::harc::netlist::length 0.13] [::harc::netlist::length 1.3]
} -result {1u 130n 1300n}

test netlist-6 {unknown style fails} -body {
    ::harc::netlist::text $c2 verilog
} -returnCodes error -result {harc: netlist style 'verilog' is not spice or cdl}

test netlist-7 {written files} -setup {
    set folder [makeDirectory netlist]
} -body {
    lmap path [::harc::netlist::write $c2 $folder] {file tail $path}
} -cleanup {
    removeDirectory netlist
} -result {C2_X1.spice C2_X1.cdl}

cleanupTests
