set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {util describe budget characterise datasheet hardening} {
    source [file join $root tcl harc $part.tcl]
}

set usage "usage: tclsh scripts/hardening_report.tcl ?--uncommitted? ?--print? CELL ..."
set uncommitted 0
set print 0
set names {}
foreach word $argv {
    switch -- $word {
        --uncommitted {set uncommitted 1}
        --print {set print 1}
        default {
            if {[string match -* $word]} {
                puts stderr "hardening: unknown option $word\n$usage"
                exit 2
            }
            lappend names $word
        }
    }
}
if {![llength $names]} {
    puts stderr $usage
    exit 2
}

if {[catch {
    set commit [expr {$print ? "" : [::harc::datasheet::commit $root $uncommitted]}]
    set at [expr {$print ? "" : " at commit $commit"}]
    set data [::harc::hardening::load $root $names $at]
    dict set data sources report "tclsh scripts/hardening_report.tcl[expr {$uncommitted ? " --uncommitted" : ""}] [join $names] (make hardening-report)$at"
    set text [::harc::hardening::text $data]
    if {$print} {
        puts $text
    } else {
        ::harc::write [file join $root doc hardening.md] $text
        puts "wrote doc/hardening.md$at"
    }
} message]} {
    puts stderr $message
    exit 1
}
