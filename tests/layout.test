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
} -result {VDD VSS 3.235 3.235}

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
