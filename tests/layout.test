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

test layout-c2s-10 {C2S_X1 pins reach two access points everywhere} -body {
    set lef [::harc::access::read_lef [file join $root build lef C2S_X1.lef]]
    ::harc::access::check $lef C2S_X1
} -result {}

test layout-c2s-11 {committed C2S_X1 LEF pins reach two access points everywhere} -body {
    set lef [::harc::access::read_lef [file join $root views lef C2S_X1.lef]]
    ::harc::access::check $lef C2S_X1
} -result {}

# gate ties, with Magic's box and paint recorded instead of drawn
set c2s [::harc::describe::load [file join $root cells C2S_X1.tcl]]
set work [file join $root build tests layout-[pid]]
file delete -force $work
file mkdir [file join $work cells]
file copy [file join $root cells C2S_X1.tcl] [file join $work cells]
exec patch -d $work -p1 -s < [file join $root tests faults c2s_reset_inverted.patch]
set c2s_fault [::harc::describe::load [file join $work cells C2S_X1.tcl]]

proc painted {cell script} {
    set ::painted {}
    proc ::box {args} {set ::box_now [lmap value $args {string map {um ""} $value}]}
    proc ::paint {layer} {lappend ::painted [list $layer {*}$::box_now]}
    set ::harc::layout::cell $cell
    set ::harc::layout::place [::harc::layout::plan $cell]
    set ::harc::layout::ports {}
    try {
        namespace eval ::harc::layout $script
    } finally {
        rename ::box {}
        rename ::paint {}
    }
    return $::painted
}

test layout-c2s-12 {tie runs poly from the gate to the port of its net} -body {
    lindex [painted $c2s {
        polyport S 0.92 1.36
        polyport SET_B 0.71 1.85
        tie mps
    }] end
} -result {poly 0.77 1.295 1.72 1.425}

test layout-c2s-13 {a gate on another net is tied to that net's port} -body {
    lindex [painted $c2s_fault {
        polyport S 0.92 1.36
        polyport SET_B 0.71 1.85
        tie mps
    }] end
} -result {poly 0.56 1.785 1.72 1.915}

test layout-c2s-14 {tie to a net without a port fails} -body {
    painted $c2s {
        polyport SET_B 0.71 1.85
        tie mps
    }
} -returnCodes error -result {harc: tie mps: gate net S has no polyport}

test layout-c2s-15 {a port just below the channel fails, at its edge it passes} -body {
    list [llength [painted $c2s {polyport S 0.92 1.355; tie mps}]] [catch {
        painted $c2s {polyport S 0.92 1.35; tie mps}
    } message] $message
} -result {4 1 {harc: tie mps: port of S at y 1.35 is outside the channel of its column}}

test layout-c2s-16 {a port just above the channel fails, at its edge it passes} -body {
    list [llength [painted $c2s {polyport S 0.92 1.925; tie mps}]] [catch {
        painted $c2s {polyport S 0.92 1.93; tie mps}
    } message] $message
} -result {4 1 {harc: tie mps: port of S at y 1.93 is outside the channel of its column}}

test layout-c2s-17 {a gate of a one-device column cannot be tied} -body {
    set cell [::harc::describe::parse {
        cell ONE_X1 {single}
        port A input
        port Y output
        port VDD power
        port VSS ground
        storage Y A
        device mp pmos Y A VDD 1.0 0.13
        device mn nmos Y A VSS 0.6 0.13
        column mp
        column mn
    }]
    painted $cell {polyport A 1.0 1.8; tie mp}
} -returnCodes error -result {harc: tie mp: only the gate of a two-device column reaches the channel}

test layout-c2s-18 {a net gets one port} -body {
    painted $c2s {polyport S 0.92 1.36; polyport S 0.92 1.70}
} -returnCodes error -result {harc: polyport S: the net has a port already}

# Magic's count list holds one cell and count per entry
proc drc_counted {counts} {
    proc ::drc {args} [list if {$args eq {listall count}} [list return $counts]]
    proc ::select {args} {}
    try {
        return [::harc::layout::drc_count]
    } finally {
        rename ::drc {}
        rename ::select {}
    }
}

test layout-c2s-19 {DRC counts add up over the cells Magic lists} -body {
    list [drc_counted {}] [drc_counted {{C2S_X1 1}}] [drc_counted {{C2S_X1 2} {C2S_X1_devices 3}}]
} -result {0 1 5}

# planted set fault
test layout-fault-1 {the set fault moves only the set gates, not the next state} -body {
    set changed {}
    dict for {device item} [dict get $c2s devices] {
        dict for {key value} $item {
            if {[dict get $c2s_fault devices $device $key] ne $value} {
                lappend changed $device $key $value [dict get $c2s_fault devices $device $key]
            }
        }
    }
    list $changed [expr {[dict get $c2s nextstate] eq [dict get $c2s_fault nextstate]}]
} -result {{mps gate S SET_B mns gate S SET_B} 1}

test layout-fault-2 {the set fault is marked as a deliberate test bug} -body {
    set channel [open [file join $root tests faults c2s_reset_inverted.patch]]
    set first [gets $channel]
    close $channel
    string match "deliberate test bug*" $first
} -result 1

test layout-fault-3 {the set fault leaves every device where it was} -body {
    expr {[::harc::layout::plan $c2s] eq [::harc::layout::plan $c2s_fault]}
} -result 1

file delete -force $work

cleanupTests
