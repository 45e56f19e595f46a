set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {util describe characterise liberty datasheet} {
    source [file join $root tcl harc $part.tcl]
}
::harc::load_rules

set corners {typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C}
if {![llength $argv]} {
    puts stderr "usage: tclsh scripts/datasheet.tcl CELL ..."
    exit 2
}

if {[catch {
    set commit [exec git -C $root rev-parse --short HEAD]
    if {[exec git -C $root status --porcelain --untracked-files=no] ne ""} {
        append commit " with uncommitted changes"
    }
    set baseline_library [::harc::liberty::read [file join $root build baseline harc_baseline_typ_1p20V_25C.lib]]
    set baseline [::harc::datasheet::figures $baseline_library C2_BASE]
    set spec [::harc::datasheet::spec_values [file join $root build signoff harc spec values.csv]]
    foreach name $argv {
        set cell [::harc::describe::load [file join $root cells $name.tcl]]
        set libraries {}
        foreach corner $corners {
            set library [::harc::liberty::read [file join $root build lib $corner harc_$corner.lib]]
            dict set libraries $corner [::harc::datasheet::figures $library $name]
        }
        set sources [dict create \
            datasheet "tclsh scripts/datasheet.tcl [join $argv] (make datasheet) at commit $commit" \
            lib "the Liberty files of tclsh scripts/characterise.tcl (make lib) at commit $commit" \
            spec "signoff run signoff/harc.toml at commit $commit" \
            baseline "tclsh scripts/baseline.tcl (make baseline) at commit $commit"]
        set path [file join $root doc datasheets $name.md]
        ::harc::characterise::write $path \
            [::harc::datasheet::text $cell $corners $libraries $baseline $spec $sources]
        puts "wrote doc/datasheets/$name.md"
    }
} message]} {
    puts stderr $message
    exit 1
}
