package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {util describe characterise liberty datasheet} {
    source [file join $root tcl harc $part.tcl]
}
set cases [file join $root tests cases datasheet]

test datasheet-1 {spec values by row and corner} -body {
    ::harc::datasheet::spec_values [file join $cases values.csv]
} -result {keeper_ratio {typ_1p20V_25C 6.7 fs_1p08V_m40C 4.1}}

test datasheet-2 {a garbled value fails} -body {
    ::harc::datasheet::spec_values [file join $cases garbled.csv]
} -returnCodes error -match glob -result {*cannot read 'keeper_ratio,typ_1p20V_25C,six,,layout'}

test datasheet-3 {another header fails} -body {
    ::harc::datasheet::spec_values [file join $cases header.csv]
} -returnCodes error -match glob -result {*does not start with the sign-off values header}

test datasheet-4 {missing values fail} -body {
    ::harc::datasheet::spec_values [file join $cases none.csv]
} -returnCodes error -match glob -result {*run signoff first}

test datasheet-5 {the slower of two conditions, either order} -body {
    set first [::harc::datasheet::worse [dict create delay {{A rise} 0.2}] delay {A rise} 0.3]
    set second [::harc::datasheet::worse [dict create delay {{A rise} 0.3}] delay {A rise} 0.2]
    list $first $second
} -result {0.3 0.3}

test datasheet-6 {C2_X1 nominal figures from the committed typical Liberty} -body {
    set library [::harc::liberty::read [file join $root views lib typ_1p20V_25C harc_typ_1p20V_25C.lib]]
    set figures [::harc::datasheet::figures $library C2_X1]
    list [expr {[dict get $figures delay {A fall}] > [dict get $figures delay {A rise}]}] \
        [format %.4f [dict get $figures area]] [lsort [dict keys [dict get $figures capacitance]]]
} -result {1 16.3296 {A B}}

cleanupTests
