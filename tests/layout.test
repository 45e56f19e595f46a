package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl harc util.tcl]
source [file join $root tcl harc describe.tcl]
source [file join $root tcl harc layout.tcl]
source [file join $root tcl harc access.tcl]
::harc::load_rules
set cases [file join $root tests cases describe]

set c2 [::harc::describe::load [file join $root cells C2_X1.tcl]]
set plan [::harc::layout::plan $c2]

test layout-1 {row bands from the template} -body {
    ::harc::layout::bands
} -result {nmos {0.48 1.44} pmos {2.06 3.3}}

test layout-2 {stack shares the storage node contact with the keeper} -body {
    list [dict get $plan mpb right_x] [dict get $plan mpk left_x] [dict get $plan mnb right_x] \
        [dict get $plan mnk left_x] [dict get $plan mpb right] [dict get $plan mnk left]
} -result {1.495 1.495 1.495 1.495 X X}

test layout-3 {output inverter on its own column of supply contacts} -body {
    list [dict get $plan mpo left] [dict get $plan mno left] [dict get $plan mpo left_x] [dict get $plan mno left_x]
} -result {VDD VSS 3.535 3.535}

test layout-4 {an nmos as wide as the band fits} -body {
    set cell [::harc::describe::load [file join $cases fits.tcl]]
    dict get [::harc::layout::plan $cell] mn w
} -result 0.96

test layout-5 {a device wider than its band fails} -body {
    ::harc::layout::plan [::harc::describe::load [file join $cases too_wide.tcl]]
} -returnCodes error -match glob -result {*device mn W 1.2 um does not fit the nmos band of the row (0.96 um from 0.48 to 1.44)*}

test layout-6 {gates that cannot be bridged fail} -body {
    ::harc::layout::plan [::harc::describe::load [file join $cases misaligned.tcl]]
} -returnCodes error -match glob -result {*gates of column mn mp overlap by 0.1 um*}

test layout-7 {track edge lands via centres on every phase} -body {
    list [::harc::layout::track_edge 0.58] [::harc::layout::track_edge 0.615] [::harc::layout::track_edge 0.616]
} -result {0.615 0.615 0.675}

# every signal pin of the built cell through all phases and flips
test layout-8 {C2_X1 pins reach two access points everywhere} -body {
    set lef [::harc::access::read_lef [file join $root build lef C2_X1.lef]]
    ::harc::access::check $lef C2_X1
} -result {}

test layout-9 {committed LEF pins reach two access points everywhere} -body {
    set lef [::harc::access::read_lef [file join $root views lef C2_X1.lef]]
    ::harc::access::check $lef C2_X1
} -result {}

test layout-10 {C2N_X1 pins reach two access points everywhere} -body {
    set lef [::harc::access::read_lef [file join $root build lef C2N_X1.lef]]
    ::harc::access::check $lef C2N_X1
} -result {}

test layout-11 {committed C2N_X1 LEF pins reach two access points everywhere} -body {
    set lef [::harc::access::read_lef [file join $root views lef C2N_X1.lef]]
    ::harc::access::check $lef C2N_X1
} -result {}

test layout-12 {ACP2_X1 pins reach two access points everywhere} -body {
    set lef [::harc::access::read_lef [file join $root build lef ACP2_X1.lef]]
    ::harc::access::check $lef ACP2_X1
} -result {}

test layout-13 {committed ACP2_X1 LEF pins reach two access points everywhere} -body {
    set lef [::harc::access::read_lef [file join $root views lef ACP2_X1.lef]]
    ::harc::access::check $lef ACP2_X1
} -result {}

# gate extensions, with the painting recorded instead of drawn
set acp2 [::harc::describe::load [file join $root cells ACP2_X1.tcl]]
proc record_rects {body} {
    rename ::harc::layout::rect ::harc::layout::rect_drawn
    proc ::harc::layout::rect {layer x1 y1 x2 y2} {
        lappend ::drawn [list $layer $x1 $y1 $x2 $y2]
    }
    set ::drawn {}
    set ::harc::layout::place [::harc::layout::plan $::acp2]
    catch {uplevel 1 $body} result options
    rename ::harc::layout::rect {}
    rename ::harc::layout::rect_drawn ::harc::layout::rect
    return -options $options $result
}

test layout-14 {a gate is carried up from the top of its diffusion} -body {
    record_rects {::harc::layout::gate_extend mnb 1.59}
    lmap value [lindex $::drawn 0] {expr {[string is double $value] ? [::harc::fmt $value] : $value}}
} -result {poly 1.175 1.22 1.305 1.59}

test layout-15 {a gate is carried down from the bottom of its diffusion} -body {
    record_rects {::harc::layout::gate_extend mnb 0.3}
    lmap value [lindex $::drawn 0] {expr {[string is double $value] ? [::harc::fmt $value] : $value}}
} -result {poly 1.175 0.3 1.305 0.48}

test layout-16 {an extension 5 nm past the diffusion is drawn} -body {
    record_rects {::harc::layout::gate_extend mnb 1.225}
    lmap value [lindex $::drawn 0] {expr {[string is double $value] ? [::harc::fmt $value] : $value}}
} -result {poly 1.175 1.22 1.305 1.225}

test layout-17 {an extension that ends at the diffusion edge fails} -body {
    record_rects {::harc::layout::gate_extend mnb 1.22}
} -returnCodes error -result {harc: gate_extend mnb: y 1.22 lies on the diffusion}

test layout-18 {an extension of an unknown device fails} -body {
    record_rects {::harc::layout::gate_extend mnz 1.59}
} -returnCodes error -result {harc: gate_extend: unknown device 'mnz'}


set c2r [::harc::describe::load [file join $root cells C2R_X1.tcl]]
set c2r_plan [::harc::layout::plan $c2r]

test layout-c2r-1 {reset pmos shares X with the stack and VDD with the keeper} -body {
    list [dict get $c2r_plan mpb right_x] [dict get $c2r_plan mpr left_x] [dict get $c2r_plan mpr left] \
        [dict get $c2r_plan mpr right_x] [dict get $c2r_plan mpk left_x] [dict get $c2r_plan mpk left] \
        [dict get $c2r_plan mnr right_x] [dict get $c2r_plan mnk left_x] [dict get $c2r_plan mnr right]
} -result {1.495 1.495 X 2.005 2.005 VDD 2.005 2.005 X}

test layout-c2r-2 {C2R_X1 pins reach two access points everywhere} -body {
    set lef [::harc::access::read_lef [file join $root build lef C2R_X1.lef]]
    ::harc::access::check $lef C2R_X1
} -result {}

test layout-c2r-3 {committed C2R_X1 LEF pins reach two access points everywhere} -body {
    set lef [::harc::access::read_lef [file join $root views lef C2R_X1.lef]]
    ::harc::access::check $lef C2R_X1
} -result {}

cleanupTests
