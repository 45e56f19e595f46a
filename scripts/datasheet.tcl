set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {util describe characterise liberty budget datasheet hardening} {
    source [file join $root tcl harc $part.tcl]
}
source [file join $root scripts baseline.tcl]
::harc::load_rules

set corners {typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C}
set reference views/baseline/harc_baseline_typ_1p20V_25C.lib
set uncommitted 0
if {[lindex $argv 0] eq "--uncommitted"} {
    set uncommitted 1
    set argv [lrange $argv 1 end]
}
if {![llength $argv] || [string match -* [lindex $argv 0]]} {
    puts stderr "usage: tclsh scripts/datasheet.tcl ?--uncommitted? CELL ..."
    exit 2
}

if {[catch {
    set commit [::harc::datasheet::commit $root $uncommitted]
    set baseline_library [::harc::liberty::read [file join $root $reference]]
    set config [::harc::budget::readConfig [file join $root signoff harc.toml]]
    set values [::harc::datasheet::spec_values [file join $root build signoff harc spec values.csv]]
    set options [expr {$uncommitted ? "--uncommitted " : ""}]
    set hardening [::harc::hardening::load $root $argv " at commit $commit"]
    foreach name $argv {
        set cell [::harc::describe::load [file join $root cells $name.tcl]]
        set libraries {}
        foreach corner $corners {
            set library [::harc::liberty::read [file join $root build lib $corner harc_$corner.lib]]
            dict set libraries $corner [::harc::datasheet::figures $library $name]
        }
        set baseline [::harc::datasheet::figures $baseline_library ${name}_BASE]
        set equivalent [dict create \
            function [dict get [::harc::baseline::equivalent $name] function] \
            gates [::harc::baseline::gateNames $name]]
        set spec [::harc::datasheet::specRows $config $values $name]
        set sources [dict create \
            datasheet "tclsh scripts/datasheet.tcl $options[join $argv] (make datasheet) at commit $commit" \
            lib "the Liberty files that make datasheet rebuilds at commit $commit" \
            spec "signoff run signoff/harc.toml on the build at commit $commit" \
            baseline "the committed reference $reference, written by tclsh scripts/baseline.tcl (make baseline)"]
        set plot ${name}_glitch.svg
        ::harc::write [file join $root doc datasheets $plot] \
            [::harc::hardening::plot [dict get $hardening studies] $name [dict get $sources datasheet]]
        set section [::harc::hardening::section $hardening $name $plot]
        set path [file join $root doc datasheets $name.md]
        ::harc::write $path \
            [::harc::datasheet::text $cell $corners $libraries $baseline $equivalent $spec $sources $section]
        puts "wrote doc/datasheets/$name.md at commit $commit"
    }
} message]} {
    puts stderr $message
    exit 1
}
