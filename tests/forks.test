package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::forks_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases forks]
    variable fixture [file join $root tests fixtures forks harc_demo_routed.v]
    variable work [file join $root build tests forks-[pid]]
    variable sources [lmap name {and_dims and_dimxs wchb_ring harc_demo} {file join $root block $name.v}]
    variable libraries [list [file join $root views lib typ_1p20V_25C harc_typ_1p20V_25C.lib] \
        [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]]
}

foreach part {liberty dims forks} {
    source [file join $::forks_test::root tcl harc $part.tcl]
}
file delete -force $::forks_test::work
file mkdir $::forks_test::work

# the fixture with one case patch applied, in a folder of its own
proc ::forks_test::patched {name} {
    variable work
    variable fixture
    variable cases
    set copy [file join $work $name]
    file delete -force $copy
    file mkdir $copy
    file copy $fixture $copy
    exec patch -d $copy -p1 -s < [file join $cases $name.patch]
    return [file join $copy harc_demo_routed.v]
}

proc ::forks_test::check {routed {sources ""}} {
    variable libraries
    if {$sources eq ""} {set sources $::forks_test::sources}
    return [::harc::forks::check $sources $routed $libraries]
}

proc ::forks_test::case {name} {
    variable cases
    return [file join $cases $name]
}

proc ::forks_test::fork {result net} {
    foreach fork [dict get $result forks] {
        if {[lindex $fork 0] eq $net} {return $fork}
    }
    return ""
}

proc ::forks_test::script {args} {
    variable root
    set status [catch {exec tclsh [file join $root scripts check_forks.tcl] {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output "" output
    return [list [expr {$status ? [lindex $::errorCode 2] : 0}] $output]
}

# the routed block against its source

test forks-real-1 {the routed block has every instance and net of its source} -body {
    set result [::forks_test::check $::forks_test::fixture]
    list [::harc::forks::passed $result] [dict get $result instances] [dict get $result nets] \
        [llength [dict get $result forks]] [dict get $result physical] [dict get $result unused]
} -result {1 32 39 26 {} {}}

test forks-real-2 {stems and branches of a ring fork and an input fork} -body {
    set result [::forks_test::check $::forks_test::fixture]
    list [::forks_test::fork $result ring_t] [::forks_test::fork $result a_t]
} -result {{ring_t ring/s1_t/Q {ring/full_1/A ring/s2_t/A {port ring_t}}} {a_t {port a_t} {cross_a_t/A dims/c_10/A dims/c_11/A}}}

test forks-real-3 {a net with one load is no fork, two loads make one} -body {
    set result [::forks_test::check $::forks_test::fixture]
    list [::forks_test::fork $result run] [::forks_test::fork $result ring/free2] [::forks_test::fork $result ring/en1]
} -result {{} {} {ring/en1 ring/gate_1/Q {ring/s1_f/B ring/s1_t/B}}}

test forks-real-4 {one load and two loads in a small netlist} -body {
    set file [::forks_test::case one_load.v]
    dict get [::forks_test::check $file [list $file]] forks
} -result {{m second/Y {fourth/A third/A}}}

test forks-real-5 {hierarchy with open and unlisted child ports} -body {
    set result [::forks_test::check [::forks_test::case hierarchy_routed.v] [list [::forks_test::case hierarchy.v]]]
    list [::harc::forks::passed $result] [dict get $result instances] [dict get $result nets] [dict get $result forks]
} -result {1 6 7 {{left/inner left/first/Y {left/second/A left/third/A}} {right/inner right/first/Y {right/second/A right/third/A}}}}

# planted changes, each a patch of the fixture

test forks-buffer-1 {a buffer on a fork adds an instance and splits the net} -body {
    set result [::forks_test::check [::forks_test::patched buffer_on_fork]]
    list [::harc::forks::passed $result] {*}[dict get $result differences]
} -result {0 {instance fork_buffer (sg13g2_buf_1) is added in the routed netlist} {net ring/r2_t differs: source ring/cross_t/A ring/free_2/A ring/s2_t/Q; routed ring/r2_t fork_buffer/A ring/free_2/A ring/s2_t/Q; routed ring/r2_t_buffered fork_buffer/X ring/cross_t/A}}

test forks-resized-1 {a resized cell is a difference} -body {
    set result [::forks_test::check [::forks_test::patched resized]]
    list [::harc::forks::passed $result] {*}[dict get $result differences]
} -result {0 {instance cross_a_t is sg13g2_inv_1 in the source and sg13g2_inv_2 when routed}}

test forks-missing-1 {a missing instance and the endpoints it held} -body {
    set result [::forks_test::check [::forks_test::patched missing_instance]]
    list [::harc::forks::passed $result] {*}[dict get $result differences]
} -result {0 {instance ring/free_2 (sg13g2_nor2_1) is missing from the routed netlist} {net ring/r2_t differs: source ring/cross_t/A ring/free_2/A ring/s2_t/Q; routed ring/r2_t ring/cross_t/A ring/s2_t/Q; no routed net holds ring/free_2/A} {net ring/r2_f differs: source ring/cross_f/A ring/free_2/B ring/s2_f/Q; routed ring/r2_f ring/cross_f/A ring/s2_f/Q; no routed net holds ring/free_2/B} {net ring/free2 differs: source ring/free_2/Y ring/gate_1/A; routed ring/free2 ring/gate_1/A; no routed net holds ring/free_2/Y}}

test forks-extra-1 {an added logic instance and the nets it touches} -body {
    set result [::forks_test::check [::forks_test::patched extra_instance]]
    list [::harc::forks::passed $result] {*}[dict get $result differences]
} -result {0 {instance spare (sg13g2_inv_1) is added in the routed netlist} {net run differs: source ring/gate_1/B port run; routed run ring/gate_1/B spare/A port run} {routed net spare spare/Y has no equal in the source}}

test forks-moved-1 {a pin moved to another net changes both nets} -body {
    set result [::forks_test::check [::forks_test::patched pin_moved]]
    list [::harc::forks::passed $result] {*}[dict get $result differences]
} -result {0 {net ring_t differs: source ring/full_1/A ring/s1_t/Q ring/s2_t/A port ring_t; routed ring_f ring/full_1/B ring/s1_f/Q ring/s2_f/A ring/s2_t/A port ring_f; routed ring_t ring/full_1/A ring/s1_t/Q port ring_t} {net ring_f differs: source ring/full_1/B ring/s1_f/Q ring/s2_f/A port ring_f; routed ring_f ring/full_1/B ring/s1_f/Q ring/s2_f/A ring/s2_t/A port ring_f}}

test forks-physical-1 {fill, decap and an antenna diode are listed, not compared} -body {
    set result [::forks_test::check [::forks_test::patched physical]]
    list [::harc::forks::passed $result] [dict get $result physical] [dict get $result instances]
} -result {1 {{ANTENNA_1 sg13g2_antennanp A=ring/en1} {FILLER_0_0 sg13g2_fill_1 {}} {FILLER_1_4 sg13g2_decap_8 {}}} 32}

test forks-physical-2 {the report names the physical cells} -body {
    set text [::harc::forks::report [::forks_test::check [::forks_test::patched physical]]]
    lrange [split $text \n] end-4 end
} -result {{physical-only cells} {ANTENNA_1 sg13g2_antennanp A=ring/en1} {FILLER_0_0 sg13g2_fill_1} {FILLER_1_4 sg13g2_decap_8} {}}

# escaped names

test forks-escape-1 {escaped plain names, ended by a space or a line end} -body {
    set result [::forks_test::check [::forks_test::patched escape_plain]]
    list [::harc::forks::passed $result] [dict get $result instances] [dict get $result nets]
} -result {1 32 39}

test forks-escape-2 {an escaped name with no space before the parenthesis takes it in} -body {
    ::forks_test::check [::forks_test::patched escape_no_space]
} -returnCodes error -match glob -result {*harc_demo_routed.v:70: ")" is due, found "C2_X1"}

test forks-escape-3 {escaped names read as their letters} -body {
    lmap token [::harc::forks::tokens "\\ring/s1_t  (.A(\\a_f\n), .Q(\\x ))" test] {lrange $token 0 1}
} -result {{name ring/s1_t} {punctuation (} {punctuation .} {name A} {punctuation (} {name a_f} {punctuation )} {punctuation ,} {punctuation .} {name Q} {punctuation (} {name x} {punctuation )} {punctuation )}}

# what the reader does not take

test forks-assign-1 {an assign statement is an error} -body {
    ::forks_test::check [::forks_test::patched assign]
} -returnCodes error -match glob -result {*harc_demo_routed.v:36: "assign" is not read in a structural netlist}

test forks-garbled-1 {a lost comma is an error} -body {
    ::forks_test::check [::forks_test::patched garbled]
} -returnCodes error -match glob -result {*harc_demo_routed.v:68: "," or ")" is due in dims/c_00, found "."}

test forks-garbled-2 {a bus is an error} -body {
    ::forks_test::check [::forks_test::case bus.v] [list [::forks_test::case bus.v]]
} -returnCodes error -match glob -result {*bus.v:4: a name is due, found "\["}

test forks-garbled-3 {a connection by position is an error} -body {
    ::forks_test::check [::forks_test::case positional.v] [list [::forks_test::case positional.v]]
} -returnCodes error -match glob -result {*positional.v:5: first has a connection by position, "y"}

test forks-garbled-4 {an undeclared net is an error} -body {
    ::forks_test::check [::forks_test::case undeclared.v] [list [::forks_test::case undeclared.v]]
} -returnCodes error -match glob -result {*undeclared.v:5: net n of first is not declared in undeclared}

test forks-garbled-5 {ports declared in the header are an error} -body {
    ::forks_test::check [::forks_test::case ansi.v] [list [::forks_test::case ansi.v]]
} -returnCodes error -match glob -result {*ansi.v:1: module ansi declares its ports in its header, which is not read}

test forks-garbled-6 {an unclosed comment is an error} -body {
    ::forks_test::check [::forks_test::case unclosed_comment.v] [list [::forks_test::case unclosed_comment.v]]
} -returnCodes error -match glob -result {*unclosed_comment.v:4: unexpected "/" in module unclosed_comment}

test forks-garbled-7 {a routed netlist of two modules is not flat} -body {
    ::forks_test::check [::forks_test::case two_modules.v]
} -returnCodes error -result "[::forks_test::case two_modules.v] holds 2 modules, where one flat module is due"

test forks-garbled-8 {a truncated routed netlist is an error} -body {
    set copy [file join $::forks_test::work truncated.v]
    set channel [open $::forks_test::fixture]
    set text [read $channel]
    close $channel
    set channel [open $copy w]
    puts -nonewline $channel [string range $text 0 [string first " C2_X1 \\dims/c_11 " $text]]
    close $channel
    ::forks_test::check $copy
} -returnCodes error -result "[file join $::forks_test::work truncated.v]: ends too early"

test forks-garbled-10 {an escaped name that meets a flattened one is an error} -body {
    ::harc::forks::flatten [::harc::forks::read_modules [list [::forks_test::case name_clash.v]]] name_clash
} -returnCodes error -result {two nets are called child/n once flattened}

test forks-garbled-9 {a cell with no Liberty is an error} -body {
    ::forks_test::check [::forks_test::case unknown_cell.v] [list [::forks_test::case unknown_cell.v]]
} -returnCodes error -result {no Liberty gives the pins of nokit_inv (first)}

test forks-missing-file-1 {a missing routed netlist is an error} -body {
    ::forks_test::check [file join $::forks_test::work no_such.v]
} -returnCodes error -result "cannot read [file join $::forks_test::work no_such.v]"

test forks-missing-file-2 {a missing source is an error} -body {
    ::forks_test::check $::forks_test::fixture [lreplace $::forks_test::sources 0 0 [file join $::forks_test::work no_such.v]]
} -returnCodes error -result "cannot read [file join $::forks_test::work no_such.v]"

test forks-missing-file-3 {a source without the top module is an error} -body {
    ::forks_test::check $::forks_test::fixture [lrange $::forks_test::sources 0 2]
} -returnCodes error -result {no module harc_demo}

test forks-missing-file-4 {a missing Liberty is an error} -body {
    ::harc::forks::check $::forks_test::sources $::forks_test::fixture [list [file join $::forks_test::work no_such.lib]]
} -returnCodes error -match glob -result {liberty: cannot read *no_such.lib}

# drivers

test forks-drivers-1 {a fork with no driver fails} -body {
    set file [::forks_test::case undriven.v]
    set result [::forks_test::check $file [list $file]]
    list [::harc::forks::passed $result] [dict get $result differences] [dict get $result problems] [dict get $result unused]
} -result {0 {} {{net n has 0 drivers for 2 loads}} {}}

test forks-drivers-2 {a net with two drivers fails} -body {
    set file [::forks_test::case two_drivers.v]
    set result [::forks_test::check $file [list $file]]
    list [::harc::forks::passed $result] [dict get $result problems]
} -result {0 {{net n has 2 drivers for 1 loads: first/Y second/Y}}}

# the script

test forks-script-1 {the real pair exits 0 and writes the table} -body {
    set report [file join $::forks_test::work forks.txt]
    lassign [::forks_test::script -report $report {*}$::forks_test::sources $::forks_test::fixture] status output
    set channel [open $report]
    set text [read $channel]
    close $channel
    list $status $output [lindex [split $text \n] 7] [llength [split [string trim $text] \n]]
} -result [list 0 "fork check of harc_demo: no difference
instances compared 32, nets compared 39, forks 26
physical-only cells in the routed netlist 0, unconnected nets 0
fork table in [file join $::forks_test::work forks.txt]" {fork       stem               branches} 34]

test forks-script-2 {a difference exits 1 and is printed} -body {
    lassign [::forks_test::script {*}$::forks_test::sources [::forks_test::patched resized]] status output
    list $status [lindex [split $output \n] 0] [lindex [split $output \n] end]
} -result {1 {fork check of harc_demo: FAILED} {difference: instance cross_a_t is sg13g2_inv_1 in the source and sg13g2_inv_2 when routed}}

test forks-script-3 {a missing file exits 1} -body {
    ::forks_test::script {*}$::forks_test::sources [file join $::forks_test::work no_such.v]
} -result [list 1 "check_forks: cannot read [file join $::forks_test::work no_such.v]"]

test forks-script-4 {too few arguments exit 2} -body {
    lindex [::forks_test::script $::forks_test::fixture] 0
} -result 2

file delete -force $::forks_test::work
cleanupTests
namespace delete ::forks_test
