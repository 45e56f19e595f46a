package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::arcs_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases cells]
    variable work [file join $root build tests arcs-[pid]]
}
foreach part {util describe spice kit walk arcdeck pool characterise liberty verilog} {
    source [file join $::arcs_test::root tcl harc $part.tcl]
}
file delete -force $::arcs_test::work
file mkdir $::arcs_test::work

# the release 0.1 functions, as the descriptions in tests/cases/cells give
# them; their devices serve only the description reader
proc ::arcs_test::cell {name} {
    variable cases
    set file [dict get {c2n C2N_X1 c2r C2R_X1 c2s C2S_X1 acp2 ACP2_X1} $name]
    return [::harc::describe::load [file join $cases $file.tcl]]
}

proc ::arcs_test::function {name expression ports} {
    set text "cell ${name}_X1 {test}\n"
    foreach port $ports {
        append text "port $port input\n"
    }
    append text "port Q output\nport VDD power\nport VSS ground\nnet X\nstorage X Q\n"
    append text "nextstate Q {$expression}\n"
    append text "device mn nmos X [lindex $ports 0] VSS 0.5 0.13\ncolumn mn\n"
    return [::harc::describe::parse $text $name]
}

proc ::arcs_test::kinds {cell pin} {
    lmap edge {1 0} {
        if {[::harc::walk::outputEdge $cell $pin $edge] eq ""} {
            list $edge none
        } else {
            set kind [::harc::walk::arcKind $cell $pin $edge]
            list $edge [dict get $kind output] [dict get $kind sense] [dict get $kind type]
        }
    }
}

# senses and timing types

test arcs-sense-1 {the inverted output falls on the last input to rise} -body {
    ::arcs_test::kinds [::arcs_test::cell c2n] A
} -result {{1 0 negative_unate combinational} {0 1 negative_unate combinational}}

test arcs-sense-2 {RESET_B falling clears and rising releases} -body {
    ::arcs_test::kinds [::arcs_test::cell c2r] RESET_B
} -result {{1 1 positive_unate combinational} {0 0 positive_unate clear}}

test arcs-sense-3 {SET_B falling presets and rising releases} -body {
    ::arcs_test::kinds [::arcs_test::cell c2s] SET_B
} -result {{1 0 negative_unate combinational} {0 1 negative_unate preset}}

test arcs-sense-4 {B of the asymmetric cell only raises Q} -body {
    list [::arcs_test::kinds [::arcs_test::cell acp2] B] [::arcs_test::kinds [::arcs_test::cell acp2] A]
} -result {{{1 1 positive_unate combinational} {0 none}} {{1 1 positive_unate combinational} {0 0 positive_unate combinational}}}

test arcs-sense-5 {a pin that moves the output both ways fails} -body {
    ::harc::walk::outputEdge [::arcs_test::function XOR {A ^ B} {A B}] A 1
} -returnCodes error -result {walk: XOR_X1: A moving to 1 moves the output both ways, and non-unate pins are not handled}

test arcs-sense-6 {a RESET_B whose low level does not force 0 fails} -body {
    ::harc::walk::control [::arcs_test::function BAD {!RESET_B | (A & Q)} {A RESET_B}] RESET_B
} -returnCodes error -match glob -result {walk: BAD_X1: RESET_B low does not force the output to 0 at *}

test arcs-sense-7 {a SET_B that forces 1 only for some inputs fails} -body {
    ::harc::walk::control [::arcs_test::function BAD {(!SET_B & A) | (SET_B & A & Q)} {A SET_B}] SET_B
} -returnCodes error -match glob -result {walk: BAD_X1: SET_B low does not force the output to 1 at 00*}

test arcs-sense-8 {a data pin named otherwise is no control} -body {
    ::harc::walk::control [::arcs_test::cell c2r] A
} -result {}

# cases

test arcs-cases-1 {each pin has one main case, and the further side states their own} -body {
    lmap case [::harc::walk::cases [::arcs_test::cell c2r]] {
        list [dict get $case pin] [dict get $case main]
    }
} -result {{A 1} {B 1} {RESET_B 1} {RESET_B 0} {RESET_B 0}}

test arcs-cases-2 {the clear arc covers every side state that holds a 1} -body {
    lmap case [::harc::walk::cases [::arcs_test::cell c2r]] {
        if {[dict get $case pin] ne "RESET_B"} continue
        lindex [dict get $case path] end-1
    }
} -result {{{0 1 1} 1} {{1 0 1} 1} {{1 1 1} 1}}

test arcs-cases-3 {a pin that moves the output one way is moved back} -body {
    set case [lindex [::harc::walk::cases [::arcs_test::cell acp2]] end]
    list [dict get $case pin] [lmap move [dict get $case moves] {
        list [dict get $move pin] [dict get $move edge] [dict get $move output] [dict get $move measured]
    }]
} -result {B {{A 1 {} 0} {B 1 1 1} {B 0 {} 0}}}

test arcs-cases-4 {the preset is measured from the spacer with SET_B released first} -body {
    set case [lindex [::harc::walk::cases [::arcs_test::cell c2s]] 2]
    list [dict get $case path] [dict get $case when]
} -result {{{{0 0 0} 1} {{0 0 1} 0} {{0 0 0} 1}} {1 !A&!B 0 (!A&!B)|(!A&B)|(A&!B)}}

test arcs-cases-5 {a pin that never moves the output fails} -body {
    ::harc::walk::cases [::arcs_test::function IDLE {A & Q | A} {A B}]
} -returnCodes error -result {walk: IDLE_X1: B never moves the output}

# walks

proc ::arcs_test::steps {walk} {
    lmap move [dict get $walk moves] {
        list [dict get $move pin] [dict get $move edge] [dict get $move output] [dict get $move measured] [dict get $move case]
    }
}

test arcs-walk-1 {C2_X1 walks B up, A up, B down, A down, then A up, B up, A down, B down} -body {
    set walk [::harc::walk::walk [::harc::describe::load [file join $::arcs_test::root cells C2_X1.tcl]]]
    list [lindex [dict get $walk path] 0] [::arcs_test::steps $walk]
} -result {{{0 0} 0} {{B 1 {} 0 0} {A 1 1 1 0} {B 0 {} 0 0} {A 0 0 1 0} {A 1 {} 0 1} {B 1 1 1 1} {A 0 {} 0 1} {B 0 0 1 1}}}

test arcs-walk-2 {every move of a walk changes one input and follows the function} -body {
    set bad {}
    foreach name {c2n c2r c2s acp2} {
        set cell [::arcs_test::cell $name]
        set walk [::harc::walk::walk $cell]
        set path [dict get $walk path]
        foreach move [dict get $walk moves] before [lrange $path 0 end-1] after [lrange $path 1 end] {
            lassign $before old stored
            lassign $after new next
            set changed [lmap a $old b $new {expr {$a != $b}}]
            set at [lsearch -exact [::harc::describe::inputs $cell] [dict get $move pin]]
            if {[tcl::mathop::+ {*}$changed] != 1 || [lindex $changed $at] != 1
                    || $next ne [::harc::walk::following $cell $new $stored]} {
                lappend bad [list $name $before $after]
            }
        }
    }
    set bad
} -result {}

# C2R_X1's walk opens with its RESET_B cases, each starting at 110 with
# RESET_B low. One move joins each of them to the next (A rises, then B
# rises), and A falls, B falls and RESET_B rises lead to 001, where the
# cases of A and B start. The output stays 0 on every one of them.
test arcs-walk-3 {a joining route belongs to no case and is never measured} -body {
    set walk [::harc::walk::walk [::arcs_test::cell c2r]]
    list [lindex [dict get $walk path] 0] [lmap step [::arcs_test::steps $walk] {
        expr {[lindex $step 4] eq "" ? $step : [continue]}
    }]
} -result {{{1 1 0} 0} {{A 1 {} 0 {}} {B 1 {} 0 {}} {A 0 {} 0 {}} {B 0 {} 0 {}} {RESET_B 1 {} 0 {}}}}

test arcs-walk-4 {the walk measures each arc at every side state, with the when of its arc} -body {
    set walk [::harc::walk::walk [::arcs_test::cell c2r]]
    set found {}
    foreach move [dict get $walk moves] {
        if {[dict get $move measured]} {
            dict lappend found "[dict get $move pin] [dict get $move edge]" [list [dict get $move side] [dict get $move main]]
        }
    }
    list [dict get $found {RESET_B 0}] [dict keys $found] \
        [lsort -unique [lmap move [dict get $walk moves] {expr {[dict get $move measured] && [dict get $move pin] eq "RESET_B" && ![dict get $move edge] ? [dict get $move when] : [continue]}}]]
} -result {{{!A&B 1} {A&!B 0} {A&B 0}} {{RESET_B 1} {RESET_B 0} {A 1} {A 0} {B 1} {B 0}} (!A&B)|(A&!B)|(A&B)}

test arcs-walk-5 {the arcs of a walk group the side states of each pin, output edge and when} -body {
    set cell [::arcs_test::cell acp2]
    ::harc::characterise::arcs $cell [::harc::walk::walk $cell]
} -result {{A 1 B} {0 4} {A 0 !B} 2 {A 0 B} 5 {B 1 A} 8}

test arcs-walk-6 {an arc in every state of the other inputs has a when for each state} -body {
    set found {}
    foreach name {c2n c2r c2s acp2} {
        set cell [::arcs_test::cell $name]
        foreach arc [dict keys [::harc::characterise::arcs $cell [::harc::walk::walk $cell]]] {
            if {[lindex $arc 2] eq "1"} {
                lappend found [list $name $arc]
            }
        }
    }
    set cell [::arcs_test::function ACP3 {A & (B | C | Q)} {A B C}]
    set arcs [::harc::characterise::arcs $cell [::harc::walk::walk $cell]]
    list $found [lmap arc [dict keys $arcs] {expr {[lrange $arc 0 1] eq {A 0} ? [lindex $arc 2] : [continue]}}]
} -result {{} {!B&!C !B&C B&!C B&C}}

# grid and planned runs

test arcs-grid-1 {the checked midpoints are the last slew and the first load interval} -body {
    list [::harc::characterise::checkedMiddle {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074} slew] \
        [::harc::characterise::checkedMiddle {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3} load]
} -result {1.8852 0.0122}

test arcs-grid-2 {a main case has the checked midpoints, a further case the grid alone} -body {
    set slews {0.0186 0.0966 0.174}
    set loads {0.001 0.0234 0.039}
    list [llength [::harc::characterise::grid $slews $loads 1]] [llength [::harc::characterise::grid $slews $loads 0]] \
        [lrange [::harc::characterise::grid $slews $loads 1] 9 end]
} -result {15 9 {{0.1353 0.001} {0.1353 0.0234} {0.1353 0.039} {0.0186 0.0122} {0.0966 0.0122} {0.174 0.0122}}}

test arcs-grid-3 {an index with no interval fails} -body {
    ::harc::characterise::checkedMiddle {0.0186} slew
} -returnCodes error -match glob -result {characterise: the slew index 0.0186 has no interval *}

# Each cell walks once at each of at most 8 by 8 points at a corner (the 7
# by 7 grid, the checked midpoints and their crossing), and has one leakage
# run: 65 at a corner, 195 at three, whatever its count of cases.
test arcs-planned-1 {planned runs from the kit's index, one walk a point} -body {
    set given [dict create C2R_X1 [dict create cell [::arcs_test::cell c2r] netlist none]]
    list [::harc::characterise::planned C2_X1 typ_1p20V_25C] [::harc::characterise::planned C2_X1] \
        [::harc::characterise::planned C2R_X1 typ_1p20V_25C $given]
} -result {65 195 65}

test arcs-planned-2 {an unknown corner fails} -body {
    ::harc::characterise::planned C2_X1 nokit
} -returnCodes error -match glob -result {*unknown corner 'nokit'*}

test arcs-planned-3 {a missing description fails} -body {
    ::harc::characterise::planned NO_SUCH_X1 typ_1p20V_25C
} -returnCodes error -match glob -result {*NO_SUCH_X1.tcl cannot be read}

# leakage deck

test arcs-leakage-1 {the inverted cell holds its state on QN and X} -body {
    set netlist [file join $::arcs_test::work c2n.spice]
    ::harc::write $netlist ".subckt C2N_X1 A B QN VDD VSS\n.ends\n"
    set deck [::harc::arcdeck::leakage [::arcs_test::cell c2n] typ_1p20V_25C {process tt vdd 1.2 temp 25} $netlist]
    lsearch -all -inline -regexp [split [dict get $deck text] \n] {^\.nodeset}
} -result {{.nodeset v(xs0.x)=0.0 v(qn_0)=1.2} {.nodeset v(xs1.x)=1.2 v(qn_1)=0.0} {.nodeset v(xs2.x)=0.0 v(qn_2)=1.2} {.nodeset v(xs3.x)=1.2 v(qn_3)=0.0} {.nodeset v(xs4.x)=0.0 v(qn_4)=1.2} {.nodeset v(xs5.x)=1.2 v(qn_5)=0.0}}

test arcs-leakage-2 {an output that is neither storage nor complement fails} -body {
    set text {
        cell ODD_X1 {test}
        port A input
        port Q output
        port VDD power
        port VSS ground
        net X Y
        storage X Y
        nextstate Q {A | Q}
        device mn nmos X A VSS 0.5 0.13
        column mn
    }
    ::harc::arcdeck::leakage [::harc::describe::parse $text odd] typ_1p20V_25C {process tt vdd 1.2 temp 25} none.spice
} -returnCodes error -result {arcdeck: ODD_X1 stores on X and Y, and the output is neither}

# measures follow the input edge to trigger and the output edge to target

test arcs-measures-1 {a rising input that makes the output fall} -body {
    set kit [::harc::kit::conventions [::harc::kit::library typ_1p20V_25C]]
    set walk [::harc::walk::walk [::arcs_test::cell c2n]]
    set lines [::harc::arcdeck::measures [dict get $walk moves] $kit qn {vdd a b}]
    lsearch -all -inline -regexp $lines {^\.meas tran (delay|slew)1 }
} -result {{.meas tran delay1 TRIG v(a) VAL={vdd*0.5} TD={t1} RISE=1 TARG v(qn) VAL={vdd*0.5} TD={t1} FALL=1} {.meas tran slew1 TRIG v(qn) VAL={vdd*0.8} TD={t1} FALL=1 TARG v(qn) VAL={vdd*0.2} TD={t1} FALL=1}}

test arcs-measures-2 {each move takes its charges over its own window} -body {
    set kit [::harc::kit::conventions [::harc::kit::library typ_1p20V_25C]]
    set walk [::harc::walk::walk [::arcs_test::cell c2n]]
    set lines [::harc::arcdeck::measures [dict get $walk moves] $kit qn vdd]
    lsearch -all -inline -regexp $lines {^\.meas tran (supply|charge)7 }
} -result {{.meas tran supply7 INTEG i(vvdd) FROM={t7} TO={t8}} {.meas tran charge7 INTEG i(vb) FROM={t7} TO={t8}}}

test arcs-opens-1 {a case after the first waits a further settle before it opens} -body {
    set cell [::arcs_test::cell c2n]
    set kit [::harc::kit::conventions [::harc::kit::library typ_1p20V_25C]]
    set netlist [file join $::arcs_test::work c2n.spice]
    ::harc::write $netlist ".subckt C2N_X1 A B QN VDD VSS\n.ends\n"
    set deck [::harc::arcdeck::walk $cell [::harc::walk::walk $cell] typ_1p20V_25C {process tt vdd 1.2 temp 25} $kit $netlist]
    lsearch -all -inline -regexp [split $deck \n] {^\.param t[3-5]=}
} -result {{.param t3={t2+ramp+quiet}} {.param t4={t3+ramp+settle+settle}} {.param t5={t4+ramp+quiet}}}

# Liberty and Verilog of such arcs

test arcs-liberty-1 {the timing group carries the arc's sense and type} -body {
    set arc [dict create pin RESET_B edge 0 when {A|B} sense positive_unate type clear \
        slews {0.0186 0.0966} loads {0.001 0.0234} delay {{1 2} {3 4}} slew {{1 2} {3 4}} energy {{0 0} {0 0}}]
    set cell [dict create name T_X1 output Q inputs RESET_B area 1 leakage {{0 0 1 1}} \
        statetable {{L L}} arcs [list $arc] \
        pins [dict create RESET_B [dict create capacitance 0.002 rise 0.002 fall 0.002 hidden {}]]]
    set conventions [dict create delay {template d slews {0.0186 0.0966} loads {0.001 0.0234}} \
        power {template p slews {0.0186 0.0966} loads {0.001 0.0234}} \
        passive {template q slews {0.0186 0.0966}} leakage_power_unit 1pW]
    set text [::harc::liberty::cell $cell $conventions]
    regexp -all -inline {timing_(?:sense|type) : \w+} $text
} -result {{timing_sense : positive_unate} {timing_type : clear}}

test arcs-verilog-1 {a pin that only raises the output gets an edge-sensitive path} -body {
    set text [::harc::verilog::module [::arcs_test::cell acp2] harc_ACP2_X1_state \
        {{A Q rise} 0.172 {A Q fall} 0.155 {B Q rise} 0.165}]
    lsearch -all -inline -regexp [split $text \n] {=>}
} -result {{        (A => Q) = (0.172, 0.155);} {        (posedge B => (Q : 1'b1)) = (0.165, 0.165);}}

test arcs-verilog-2 {a falling input that raises the output takes negedge} -body {
    set text [::harc::verilog::module [::arcs_test::cell c2s] harc_C2S_X1_state \
        {{A Q rise} 0.1 {A Q fall} 0.1 {B Q rise} 0.1 {B Q fall} 0.1 {SET_B Q rise} 0.2}]
    lsearch -all -inline -regexp [split $text \n] {SET_B =>}
} -result {{        (negedge SET_B => (Q : 1'b1)) = (0.200, 0.200);}}

test arcs-verilog-3 {a pin with no delay fails} -body {
    ::harc::verilog::module [::arcs_test::cell acp2] harc_ACP2_X1_state {{A Q rise} 0.172 {A Q fall} 0.155}
} -returnCodes error -result {verilog: the Liberty of ACP2_X1 has no delay from B to Q}

# Two characterisations at once (make -j runs lib and baseline together)
# must not share a worker folder; each child runs the pool on the
# inverter deck and prints its folder and the count of its results.
test arcs-folder-1 {two characterising processes at the same time} -body {
    set script {
        foreach part {util describe spice characterise} {
            source [file join $root tcl harc $part.tcl]
        }
        set task [dict create deck [file join $root tests cases spice inverter.cir] \
            runs {{vdd 1.2} {vdd 1.1} {vdd 1.0}} require {tphl vmin}]
        set results [::harc::pool::run [list $task $task] [::harc::characterise::folder] 2]
        puts [list [::harc::characterise::folder] [llength [lindex $results 0]] [llength [lindex $results 1]]]
    }
    set saved [expr {[info exists ::env(PDK)] ? [list $::env(PDK)] : {}}]
    set ::env(PDK) ihp-sg13g2
    set channels {}
    foreach copy {1 2} {
        lappend channels [open |[list [info nameofexecutable] << \
            "set root [list $::arcs_test::root]\n$script" 2>@1] r]
    }
    set outputs [lmap channel $channels {
        set text [read $channel]
        close $channel
        string trim $text
    }]
    if {[llength $saved]} {set ::env(PDK) [lindex $saved 0]} else {unset ::env(PDK)}
    list [expr {[lindex $outputs 0 0] ne [lindex $outputs 1 0]}] [lrange [lindex $outputs 0] 1 2] \
        [lrange [lindex $outputs 1] 1 2]
} -result {1 {3 3} {3 3}}

file delete -force $::arcs_test::work
cleanupTests
