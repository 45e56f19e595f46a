package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::block_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases block]
    variable work [file join $root build tests block-[pid]]
}

source [file join $::block_test::root tcl harc block.tcl]
file delete -force $::block_test::work
file mkdir $::block_test::work

proc ::block_test::read {path} {
    set channel [open $path]
    set text [::read $channel]
    close $channel
    return $text
}

proc ::block_test::text {name} {
    variable cases
    return [read [file join $cases $name]]
}

proc ::block_test::orders {} {
    variable cases
    return [::harc::block::port_orders [list [file join $cases reference.spice]]]
}

proc ::block_test::extract {name ports} {
    return [::harc::block::netlist [text $name] top $ports [orders] $name]
}

# the figures rounded, so that sums compare as written
proc ::block_test::figures {extracted} {
    lmap key {total_ff grounded_ff dropped_ff} {format %.4f [dict get $extracted $key]}
}

test block-orders-1 {port orders from the cells' own netlists} -body {
    ::block_test::orders
} -result {C2_X1 {A B Q VDD VSS} sg13g2_inv_1 {Y A VDD VSS} sg13g2_antennanp {A VDD VSS}}

# cell calls

test block-reorder-1 {each cell is called in its own port order, matched by name} -body {
    set extracted [::block_test::extract reorder.spice {VDD VSS a b q y}]
    list [dict get $extracted instances] [dict get $extracted capacitors] [dict get $extracted ports] \
        [dict get $extracted fill] [::block_test::figures $extracted]
} -result {{{Xinv {y a VDD VSS} sg13g2_inv_1} {Xc2 {y b q VDD VSS} C2_X1}} {{C1 a y 0.20f} {C2 q VSS 1.5f}} {VDD VSS a b q y} 0 {1.7000 0.0000 0.0000}}

test block-reorder-2 {the written netlist} -body {
    set path [file join $::block_test::work reorder.spice]
    ::harc::block::write_netlist $path top [::block_test::extract reorder.spice {a b y q VDD VSS}] "top: a test"
    set channel [open $path]
    set text [read $channel]
    close $channel
    list $text [file exists $path.part]
} -result {{* top: a test
* 0 fill cells dropped; wiring 1.700 fF, of which 0.000 fF coupled to nodes inside cells and is grounded there, and 0.000 fF with no end outside cells is dropped
.subckt top a b y q VDD VSS
Xinv y a VDD VSS sg13g2_inv_1
Xc2 y b q VDD VSS C2_X1
C1 a y 0.20f
C2 q VSS 1.5f
.ends top
} 0}

# capacitors at nodes inside cells

test block-internal-1 {an extra port is dropped and its capacitor ends grounded} -body {
    set extracted [::block_test::extract internal.spice {a b q VDD VSS}]
    list [dict get $extracted instances] [dict get $extracted capacitors] [::block_test::figures $extracted]
} -result {{{Xc {a b q VDD VSS} C2_X1}} {{C1 q 0 0.5f} {C2 a b 0.25f} {C3 0 VSS 0.125f}} {0.8750 0.6250 0.0000}}

test block-internal-2 {a capacitor between two nodes inside cells is dropped, not grounded} -body {
    set extracted [::block_test::extract inside_pair.spice {a b q1 q2 VDD VSS}]
    list [dict get $extracted capacitors] [::block_test::figures $extracted]
} -result {{{C1 0 q1 0.1f}} {0.4000 0.1000 0.3000}}

test block-internal-3 {a node inside a cell wired to a block net is an error} -body {
    ::block_test::extract joined_inside.spice {a b q VDD VSS}
} -returnCodes error -result {node q inside a cell is joined outside it: Xc/Q, Xc/n1}

test block-internal-4 {a node inside two cells is an error} -body {
    ::block_test::extract joined_cells.spice {a b q1 q2 VDD VSS}
} -returnCodes error -result {node shared inside a cell is joined outside it: X1/n1, X2/n1}

# fill and zero capacitors

test block-fill-1 {cells without devices are dropped and counted, a diode is a device} -body {
    set extracted [::block_test::extract fill.spice {a VDD VSS}]
    list [dict get $extracted fill] [dict get $extracted instances] [dict get $extracted capacitors]
} -result {2 {{Xdiode {a VDD VSS} sg13g2_antennanp}} {{C1 a VSS 0.4f}}}

test block-zero-1 {zero capacitors are dropped} -body {
    set extracted [::block_test::extract zero.spice {a y VDD VSS}]
    list [dict get $extracted capacitors] [::block_test::figures $extracted]
} -result {{{C1 y VSS 0.75f}} {0.7500 0.0000 0.0000}}

test block-value-1 {capacitances with and without a scale} -body {
    lmap text {1.5e-15 0.5f 2p 3n 1u 7a -0.25f 0} {format %.4g [::harc::block::value $text]}
} -result {1.5e-15 5e-16 2e-12 3e-09 1e-06 7e-18 -2.5e-16 0}

test block-value-2 {a unit that is not a scale is an error} -body {
    ::harc::block::value 1meg
} -returnCodes error -result {unreadable capacitance "1meg"}

test block-value-3 {a value that is not a number is an error} -body {
    ::harc::block::value 1e+f
} -returnCodes error -result {unreadable capacitance "1e+f"}

# errors

test block-error-1 {a missing top subcircuit} -body {
    ::block_test::extract no_top.spice {a y VDD VSS}
} -returnCodes error -result {no subcircuit top in the extraction}

test block-error-2 {ports that differ from the expected list} -body {
    ::block_test::extract ports_differ.spice {a y VDD VSS}
} -returnCodes error -result {ports of top differ: extracted VDD VSS a y y2, expected VDD VSS a y}

test block-error-3 {a cell whose port order is unknown} -body {
    ::block_test::extract unknown_order.spice {a y VDD VSS}
} -returnCodes error -result {no netlist gives the port order of odd_cell}

test block-error-4 {a port of the reference order that Magic did not extract} -body {
    ::block_test::extract port_missing.spice {a q VDD VSS}
} -returnCodes error -result {Xc: port B of C2_X1 was not extracted}

test block-error-5 {an instance with the wrong node count} -body {
    ::block_test::extract node_count.spice {a y VDD VSS}
} -returnCodes error -result {Xinv has 3 nodes for the 4 ports of sg13g2_inv_1}

test block-error-6 {a continuation line first} -body {
    ::block_test::extract continuation_first.spice {a y VDD VSS}
} -returnCodes error -result {spice: continuation_first.spice line 2: a continuation with nothing before it}

test block-error-7 {a subcircuit without .ends at the end of the file} -body {
    ::block_test::extract no_ends.spice {a y VDD VSS}
} -returnCodes error -result {spice: no_ends.spice line 5: subcircuit top has no .ends}

test block-error-8 {a subcircuit without .ends before the next one} -body {
    ::block_test::extract no_ends_next.spice {a y VDD VSS}
} -returnCodes error -result {spice: no_ends_next.spice line 4: .subckt top before the .ends of sg13g2_inv_1}

test block-error-9 {an unreadable capacitor value} -body {
    ::block_test::extract bad_value.spice {a y VDD VSS}
} -returnCodes error -result {unreadable capacitance "0.2fF"}

test block-error-10 {a capacitor card without its value} -body {
    ::block_test::extract short_capacitor.spice {a y VDD VSS}
} -returnCodes error -result {unreadable capacitor: C1 a y}

test block-error-11 {a device line in the top subcircuit} -body {
    ::block_test::extract device_top.spice {a y VDD VSS}
} -returnCodes error -result {unexpected card in top: M1 y a VSS VSS nmos w=1u l=0.13u}

test block-error-12 {a device line outside every subcircuit} -body {
    ::block_test::extract device_outside.spice {a y VDD VSS}
} -returnCodes error -result {spice: device_outside.spice line 6: a card outside every subcircuit: X9 y a VSS VSS sg13_lv_nmos w=0.74u l=0.13u}

test block-error-13 {a cell defined twice} -body {
    ::block_test::extract twice.spice {a y VDD VSS}
} -returnCodes error -result {spice: twice.spice line 7: subcircuit sg13g2_inv_1 is defined twice, first on line 3}

test block-error-14 {a call of a cell the extraction does not define} -body {
    ::block_test::extract missing_cell.spice {a y VDD VSS}
} -returnCodes error -result {cell sg13g2_inv_1 of Xinv is not in the extraction}

test block-error-15 {a missing reference netlist} -body {
    ::harc::block::port_orders [list [file join $::block_test::work no_such.spice]]
} -returnCodes error -match glob -result {spice: *no_such.spice cannot be read}

# ports of the block

test block-verilog-1 {the port order of the block's top module} -body {
    ::harc::block::verilog_ports [::block_test::read [file join $::block_test::root block harc_demo.v]] harc_demo
} -result {RESET_B SET_B run ring_t ring_f a_t a_f b_t b_f dims_q_t dims_q_f dimxs_q_t dimxs_q_f ack_n}

test block-verilog-2 {a missing module} -body {
    ::harc::block::verilog_ports [::block_test::read [file join $::block_test::root block harc_demo.v]] wchb_ring
} -returnCodes error -result {no module wchb_ring}

file delete -force $::block_test::work
cleanupTests
namespace delete ::block_test
