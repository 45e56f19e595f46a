package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl harc util.tcl]
source [file join $root tcl harc describe.tcl]
set cases [file join $root tests cases describe]

set c2 [::harc::describe::load [file join $root cells C2_X1.tcl]]

test describe-1 {C2_X1 ports in order} -body {
    dict get $c2 ports
} -result {A input B input Q output VDD power VSS ground}

test describe-2 {C2_X1 keeper NMOS is long} -body {
    list [dict get $c2 devices mnk l] [dict get $c2 devices mnk w] [dict get $c2 devices mnk drain]
} -result {1.6 0.15 X}

test describe-3 {C2_X1 next state is a C-element} -body {
    set table {}
    foreach a {0 1} {
        foreach b {0 1} {
            foreach q {0 1} {
                lappend table [::harc::describe::next $c2 [dict create A $a B $b Q $q]]
            }
        }
    }
    set table
} -result {0 0 0 1 0 1 1 1}

test describe-3a {C2N_X1 next state is the complement of a C-element} -body {
    set c2n [::harc::describe::load [file join $root cells C2N_X1.tcl]]
    set table {}
    foreach a {0 1} {
        foreach b {0 1} {
            foreach qn {0 1} {
                lappend table [::harc::describe::next $c2n [dict create A $a B $b QN $qn]]
            }
        }
    }
    list [dict get $c2n storage] $table
} -result {{QN X} {1 1 0 1 0 1 0 0}}

test describe-3b {ACP2_X1 rises with A and B and falls with A} -body {
    set acp2 [::harc::describe::load [file join $root cells ACP2_X1.tcl]]
    set table {}
    foreach a {0 1} {
        foreach b {0 1} {
            foreach q {0 1} {
                lappend table [::harc::describe::next $acp2 [dict create A $a B $b Q $q]]
            }
        }
    }
    list [dict get $acp2 storage] $table
} -result {{X Q} {0 0 0 0 0 1 1 1}}

test describe-4 {storage node and complement} -body {
    dict get $c2 storage
} -result {X Q}

test describe-5 {unknown net fails} -body {
    ::harc::describe::load [file join $cases unknown_net.tcl]
} -returnCodes error -match glob -result {*device mn: net 'VSSS' is neither a port nor a declared net*}

test describe-6 {device left out of every column fails} -body {
    ::harc::describe::load [file join $cases no_column.tcl]
} -returnCodes error -match glob -result {*device mn is in no column*}

test describe-7 {cut-short device line fails} -body {
    ::harc::describe::load [file join $cases garbled.tcl]
} -returnCodes error -match glob -result {*garbled.tcl: wrong # args*}

test describe-8 {missing description fails} -body {
    ::harc::describe::load [file join $cases nothing_here.tcl]
} -returnCodes error -match glob -result {*cannot be read*}

test describe-9 {a description cannot reach the file system} -body {
    ::harc::describe::parse {cell FS_X1 {x}; open /etc/passwd} inline
} -returnCodes error -match glob -result {*invalid command name "open"*}

test describe-10 {bad size fails} -body {
    ::harc::describe::parse {
        cell S_X1 {x}
        port A input; port Q output; port VDD power; port VSS ground
        device mn nmos Q A VSS 0 0.13
    } inline
} -returnCodes error -match glob -result {*size '0' is not a positive length*}

test describe-11 {next state naming an unknown signal fails} -body {
    ::harc::describe::next $c2 [dict create A 1 Q 0]
} -returnCodes error -match glob -result {*names an unknown signal*}

cleanupTests
